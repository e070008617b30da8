`timescale 1ns / 1ps

// Settings are plusargs (+cycles=1993). With +inputs=FILE the bench converts the listed
// inputs and writes their held residues; without it, it converts a coherent sine.
module model_tb;

  localparam real PI = 3.14159265358979323846;

  real vcm = 0.9;
  real amplitude = 0.566;
  real phase = 0.3;
  int samples = 4096;
  int cycles = 1993;
  string codes_file = "codes.txt";
  string inputs_file = "";
  string residues_file = "residues.txt";
  string decisions_file = "";

  real inp, inn, vin_now;
  logic phi1 = 1'b0, phi2 = 1'b0;
  real residue;
  logic d1, d0;
  int code;

  pulsett_stage stage (.inp, .inn, .phi1, .phi2, .residue, .d1, .d0);
  ideal_backend backend (.residue, .d1, .d0, .sample(phi1), .code);

  // one period, called 1 ns after phi1 rises: phi1 0 to 47 ns, phi2 50 to 97 ns
  task automatic convert(input real vin, input bit forced = 1'b0, input int decision = 0);
    inp = vcm + vin / 2;
    inn = vcm - vin / 2;
    #46 phi1 = 1'b0;

    // a given decision replaces the comparators' before the encoder is read
    #1 if (forced) begin
      stage.high = decision > 0;
      stage.low = decision >= 0;
    end
    #2 phi2 = 1'b1;
    #47 phi2 = 1'b0;
    #3 phi1 = 1'b1;
    #1;
  endtask

  int codes, inputs, residues, decisions, index, decision;
  real vin;

  // the tone moves on in steps of tone_step ns through both phases, and conversion k samples
  // the phase 2 pi cycles k / samples + phase where phi1 falls, 47 ns into its period; the steps
  // fall half a step off the clock edges, so no step races an edge
  real tone_step = 0.1;
  bit tone_on = 1'b0;

  initial begin
    void'($value$plusargs("tone_step=%f", tone_step));
    wait (tone_on);
    #(tone_step / 2);
    forever begin
      vin_now = amplitude * $sin(2 * PI * cycles * ($realtime - 47.0) / (100.0 * samples) + phase);
      inp = vcm + vin_now / 2;
      inn = vcm - vin_now / 2;
      #(tone_step);
    end
  end

  initial begin
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("codes=%s", codes_file));
    void'($value$plusargs("inputs=%s", inputs_file));
    void'($value$plusargs("residues=%s", residues_file));
    void'($value$plusargs("decisions=%s", decisions_file));

    phi1 = 1'b1;
    #1;

    if (inputs_file != "") begin
      inputs = $fopen(inputs_file, "r");
      if (inputs == 0) $fatal(1, "cannot read %s", inputs_file);
      residues = $fopen(residues_file, "w");
      if (residues == 0) $fatal(1, "cannot write %s", residues_file);
      if (decisions_file != "") begin
        decisions = $fopen(decisions_file, "r");
        if (decisions == 0) $fatal(1, "cannot read %s", decisions_file);
      end
      index = 0;
      while ($fscanf(inputs, "%f", vin) == 1) begin
        if (decisions_file != "") begin
          if ($fscanf(decisions, "%d", decision) != 1 || decision < -1 || decision > 1)
            $fatal(1, "%s: no decision for input %0d", decisions_file, index);
          convert(vin, 1'b1, decision);
        end else
          convert(vin);
        $fdisplay(residues, "%0d %.9e %.9e %0d", index, vin, residue, d1 ? 1 : (d0 ? 0 : -1));
        index += 1;
      end
      if (!$feof(inputs)) $fatal(1, "%s: not a number after %0d inputs", inputs_file, index);
      if (index == 0) $fatal(1, "%s holds no input", inputs_file);
      $fclose(residues);
    end else begin
      codes = $fopen(codes_file, "w");
      if (codes == 0) $fatal(1, "cannot write %s", codes_file);
      residues = $fopen(residues_file, "w");
      if (residues == 0) $fatal(1, "cannot write %s", residues_file);
      tone_on = 1'b1;
      for (index = 0; index < samples; index += 1) begin
        vin = amplitude * $sin(2 * PI * cycles * index / samples + phase);
        convert(vin);
        $fdisplay(codes, "%0d", code);
        $fdisplay(residues, "%0d %.9e %.9e %0d", index, vin, residue, d1 ? 1 : (d0 ? 0 : -1));
      end
      $fclose(codes);
      $fclose(residues);
    end
    $finish;
  end

endmodule
