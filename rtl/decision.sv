module decision (
  input  logic h,
  input  logic l,
  input  logic phi2,
  input  logic rst_n,
  output logic selp,
  output logic sel0,
  output logic selm,
  output logic d1,
  output logic d0
);

  // encoder
  // h = 1 with l = 0 is a comparator fault and falls to D = 0, which the
  // redundancy corrects. Reset also forces D = 0.
  always_comb begin
    selp = rst_n & h & l;
    selm = rst_n & ~h & ~l;
    sel0 = ~(selp | selm);
  end

  // decision register
  always_ff @(posedge phi2 or negedge rst_n) begin
    if (!rst_n) begin
      d1 <= 1'b0;
      d0 <= 1'b1;
    end else begin
      d1 <= selp;
      d0 <= sel0;
    end
  end

endmodule
