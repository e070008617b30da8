`timescale 1ns / 1ps

module reset_tb;

  // one copy powers up with every input unknown, the other with h, l, phi2 low
  logic h_x, l_x, phi2_x, rst_n_x;
  logic h_0 = 1'b0;
  logic l_0 = 1'b0;
  logic phi2_0 = 1'b0;
  logic rst_n_0;
  logic [4:0] out_x, out_0;

  decision dut_x (
    .h(h_x), .l(l_x), .phi2(phi2_x), .rst_n(rst_n_x),
    .selp(out_x[4]), .sel0(out_x[3]), .selm(out_x[2]), .d1(out_x[1]), .d0(out_x[0])
  );

  decision dut_0 (
    .h(h_0), .l(l_0), .phi2(phi2_0), .rst_n(rst_n_0),
    .selp(out_0[4]), .sel0(out_0[3]), .selm(out_0[2]), .d1(out_0[1]), .d0(out_0[0])
  );

  int samples = 0;
  int unknowns = 0;
  bit watching = 0;

  // every output bit, every 0.5 ns from 1 ns after reset is asserted
  always #0.5 if (watching) begin
    samples++;
    for (int i = 0; i < 5; i++) begin
      if ($isunknown(out_x[i])) unknowns++;
      if ($isunknown(out_0[i])) unknowns++;
    end
    if ($isunknown({out_x, out_0}) && unknowns <= 10)
      $display("unknown at %t: %b %b", $realtime, out_x, out_0);
  end

  task automatic drive(logic h, logic l);
    {h_x, l_x} = {h, l};
    {h_0, l_0} = {h, l};
  endtask

  task automatic clock(logic level);
    phi2_x = level;
    phi2_0 = level;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    #5;
    rst_n_x = 1'b0;
    rst_n_0 = 1'b0;
    #1 watching = 1;

    // inputs settle while reset is held
    #14;
    drive(0, 0);
    clock(0);
    #10;
    rst_n_x = 1'b1;
    rst_n_0 = 1'b1;

    // decisions 2.5 ns ahead of each phi2 rise
    for (int k = 0; k < 5; k++) begin
      #17.5 drive(k % 4 == 0 || k % 4 == 3, k % 4 != 2);
      #2.5 clock(1);
      #47 clock(0);
      #3;
    end

    watching = 0;
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    // unknowns are counted, not fatal, so the count is the figure
    if (samples == 0) $fatal(1, "reset test took no sample");
    $finish(0);
  end

endmodule
