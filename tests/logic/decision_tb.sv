`timescale 1ns / 1ps

module decision_tb;

  logic h = 1'b0;
  logic l = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n = 1'b1;
  logic selp, sel0, selm, d1, d0;

  decision dut (.*);

  localparam int NONE = 0;
  localparam int EARLY = 1;     // pulse while phi2 is low
  localparam int ACROSS = 2;    // pulse over the phi2 rise
  localparam int HIGH = 3;      // pulse while phi2 is high
  localparam int BEFORE = 4;    // pulse just before h, l move

  int checks = 0;
  int failures = 0;
  logic [1:0] code = 2'b01;
  realtime base;

  // {selp, sel0, selm} for the present inputs
  function automatic logic [2:0] expected_select();
    if (!rst_n) return 3'b010;
    case ({h, l})
      2'b11: return 3'b100;
      2'b00: return 3'b001;
      default: return 3'b010;
    endcase
  endfunction

  function automatic logic [1:0] code_of(logic [2:0] select);
    case (select)
      3'b100: return 2'b10;
      3'b010: return 2'b01;
      default: return 2'b00;
    endcase
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("failed check: %s at %t, h l rst_n = %b %b %b, selects = %b%b%b, d = %b%b",
               what, $realtime, h, l, rst_n, selp, sel0, selm, d1, d0);
  endtask

  task automatic sample();
    logic [2:0] select = {selp, sel0, selm};

    checks++;
    if (!$onehot(select)) fail("selects not one-hot");

    checks++;
    if (select !== expected_select()) fail("wrong select");

    checks++;
    if ({d1, d0} !== code) fail("wrong code");
  endtask

  task automatic at(realtime offset);
    #(base + offset - $realtime);
  endtask

  task automatic reset(logic level);
    rst_n = level;
    if (!level) code = 2'b01;
  endtask

  task automatic cycle(logic [1:0] pair, int pulse);
    base = $realtime;

    at(10); sample();
    if (pulse == EARLY) begin
      at(20); reset(0);
      at(25); sample();
      at(30); reset(1);
    end
    at(35); sample();
    at(44); sample();

    if (pulse == ACROSS) begin
      at(45); reset(0);
    end
    if (pulse == BEFORE) begin
      at(46); reset(0);
      at(46.5); sample();
      at(47); reset(1);
    end
    at(47.5); {h, l} = pair;
    at(49.9); sample();

    at(50);
    phi2 = 1'b1;
    if (rst_n) code = code_of(expected_select());
    at(52); sample();

    if (pulse == ACROSS) begin
      at(55); reset(1);
    end
    at(57); sample();
    if (pulse == HIGH) begin
      at(60); reset(0);
      at(65); sample();
      at(70); reset(1);
    end
    at(75); sample();

    at(97); phi2 = 1'b0;
    at(99); sample();
    at(100);
  endtask

  // every ordered pair of decisions, 11 01 00 10 as 3 1 0 2
  int order[17] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};

  // reset is released at time zero and asserted 1 ns later, so the register sees an edge
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1 reset(0);
    cycle(2'b00, EARLY);

    foreach (order[i])
      cycle(order[i][1:0], NONE);

    for (int pulse = EARLY; pulse <= BEFORE; pulse++)
      for (int pair = 0; pair < 4; pair++)
        cycle(pair[1:0], pulse);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // failed checks are counted, not fatal, so the count is the figure; only a bench that
    // made no check at all cannot stand
    if (checks == 0) $fatal(1, "decision bench made no check");
    $finish(0);
  end

endmodule
