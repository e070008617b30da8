`timescale 1ns / 1ps

// The decision logic behind the real-number model's comparators. Each period converts one input;
// the selects and the registered code are checked against that input and the thresholds of the
// model's comparators, and rst_n is asserted at four places in the period.
module decision_tb;

  real inp, inn, next_level = 0.0;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n = 1'b1;
  real residue;
  logic model_d1, model_d0;
  logic h = 1'b0;
  logic l = 1'b1;
  logic selp, sel0, selm, d1, d0;

  pulsett_stage stage (.inp, .inn, .next_level, .phi1, .phi2, .residue, .d1(model_d1), .d0(model_d0));
  decision dut (.h, .l, .phi2, .rst_n, .selp, .sel0, .selm, .d1, .d0);

  // the comparators' outputs reach the logic 0.5 ns after they decide on the fall of phi1
  always @(stage.high or stage.low) begin
    #0.5;
    h = stage.high;
    l = stage.low;
  end

  localparam int NONE = 0;
  localparam int EARLY = 1;     // pulse while phi1 is high
  localparam int ACROSS = 2;    // pulse over the phi2 rise
  localparam int HIGH = 3;      // pulse while phi2 is high
  localparam int BEFORE = 4;    // pulse as the comparators decide

  int checks = 0;
  int failures = 0;
  int decided = 0;
  logic [1:0] code = 2'b01;
  logic [2:0] select = 3'b010;
  real vin = 0.0;
  realtime base;

  // {selp, sel0, selm} that the input asks for, with the model's comparator thresholds
  function automatic logic [2:0] select_of(real level);
    logic over_high, over_low;
    over_high = level > stage.vref / 4 + stage.offset_high;
    over_low = level > -stage.vref / 4 + stage.offset_low;
    if (over_high && over_low) return 3'b100;
    if (!over_high && !over_low) return 3'b001;
    return 3'b010;
  endfunction

  function automatic logic [1:0] code_of(logic [2:0] chosen);
    case (chosen)
      3'b100: return 2'b10;
      3'b010: return 2'b01;
      default: return 2'b00;
    endcase
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("failed check: %s at %t, vin = %.4f V, h l rst_n = %b %b %b, selects = %b%b%b, d = %b%b",
               what, $realtime, vin, h, l, rst_n, selp, sel0, selm, d1, d0);
  endtask

  task automatic sample();
    logic [2:0] present = {selp, sel0, selm};

    checks++;
    if (!$onehot(present)) fail("selects not one-hot");

    checks++;
    if (present !== (rst_n ? select : 3'b010)) fail("wrong select");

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

  // one period: phi1 from 0 to 47 ns, phi2 from 50 to 97 ns; the input settles 1 ns after phi1
  // rises and the comparators decide as phi1 falls
  task automatic convert(real level, int pulse);
    base = $realtime;
    phi1 = 1'b1;
    at(1);
    vin = level;
    inp = 0.9 + vin / 2;
    inn = 0.9 - vin / 2;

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
      at(46.8); reset(0);
      at(47.2); sample();
      at(47.6); reset(1);
    end
    at(47); phi1 = 1'b0;
    select = select_of(vin);
    decided++;
    at(49.9); sample();

    at(50);
    phi2 = 1'b1;
    if (rst_n) code = code_of(select);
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

  // inputs for D = -1, 0, +1, as 0, 1, 2
  real typical[3] = '{-0.4, 0.05, 0.45};

  // every ordered pair of decisions
  int order[10] = '{1, 1, 2, 2, 0, 0, 2, 1, 0, 1};

  real level;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // comparators with offsets of their own and no sampling noise, so the input alone decides
    stage.ktc_noise = 0.0;
    stage.offset_high = 4e-3;
    stage.offset_low = -3e-3;

    // reset is released at time zero and asserted 1 ns later, so the register sees an edge
    #1 reset(0);
    #1 reset(1);
    #8;

    foreach (order[i])
      convert(typical[order[i]], NONE);

    // a coherent sine over the whole range
    for (int i = 0; i < 64; i++)
      convert(0.59 * $sin(2.0 * 3.14159265358979 * 29 * i / 64 + 0.3), NONE);

    // either side of each threshold, where the model's comparator offsets decide
    foreach (typical[i]) begin
      level = stage.vref / 4 + stage.offset_high + (i - 1) * 0.5e-3;
      convert(level, NONE);
      level = -stage.vref / 4 + stage.offset_low + (i - 1) * 0.5e-3;
      convert(level, NONE);
    end

    // rst_n asserted at each place in the period, for each decision
    for (int pulse = EARLY; pulse <= BEFORE; pulse++)
      foreach (typical[i])
        convert(typical[i], pulse);

    // comparator thresholds crossed past each other: high trips below low, and h = 1 with l = 0
    // must fall back to D = 0
    stage.offset_high = -0.2;
    stage.offset_low = 0.2;
    convert(0.0, NONE);
    convert(0.0, HIGH);

    $display("decisions = %0d", decided);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // failed checks are counted, not fatal, so the count is the figure; only a bench that
    // made no check at all cannot stand
    if (checks == 0) $fatal(1, "decision bench made no check");
    $finish(0);
  end

endmodule
