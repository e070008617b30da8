`timescale 1ns / 1ps

// Ideal later stages: the residue is quantised to BITS bits over +/- vref and joined to the
// stage's D with the 1.5-bit redundancy, code = (D + 1) * 2^(BITS-1) + backend.
module ideal_backend #(
  parameter int BITS = 9
) (
  input  real  residue,
  input  logic d1,
  input  logic d0,
  input  logic sample,
  output int   code
);

  localparam int LEVELS = 2 ** BITS;
  localparam int CODES = 2 * LEVELS;

  real vref = 0.6;
  string histogram_file = "histogram.txt";
  int counts[CODES];
  int backend, stage_code, histogram;

  initial begin
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("histogram=%s", histogram_file));
    foreach (counts[index]) counts[index] = 0;
    code = -1;
  end

  // quantise and correct
  always @(posedge sample) begin
    if ((d1 ^ d0) !== 1'bx) begin
      stage_code = d1 ? 1 : (d0 ? 0 : -1);
      backend = $rtoi($floor((residue + vref) / (2 * vref) * LEVELS));
      if (backend < 0) backend = 0;
      if (backend > LEVELS - 1) backend = LEVELS - 1;
      code = (stage_code + 1) * LEVELS / 2 + backend;
      counts[code] += 1;
    end
  end

  // code histogram
  final begin
    histogram = $fopen(histogram_file, "w");
    foreach (counts[index]) $fdisplay(histogram, "%0d %0d", index, counts[index]);
    $fclose(histogram);
  end

endmodule
