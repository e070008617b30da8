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
  string phases_file = "";
  string levels_file = "";

  real inp, inn, vin_now, next_level = 0.0;
  logic phi1 = 1'b0, phi2 = 1'b0;
  real residue;
  logic d1, d0;
  int code;

  pulsett_stage stage (.inp, .inn, .next_level, .phi1, .phi2, .residue, .d1, .d0);
  ideal_backend backend (.residue, .d1, .d0, .sample(phi1), .code);

  // one period, called 1 ns after phi1 rises: phi1 0 to 47 ns, phi2 from 50 ns for amplify ns
  // (47 by default), phi1 again 3 ns after phi2 falls
  task automatic convert(input real vin, input bit forced = 1'b0, input int decision = 0,
                         input real amplify = 47.0, input bit given_level = 1'b0, input real level = 0.0);
    inp = vcm + vin / 2;
    inn = vcm - vin / 2;

    // the next stage's bottom plates hold its own reference, chosen on the previous residue
    next_level = given_level ? level : next_decision(residue) * stage.vref;
    #46 phi1 = 1'b0;

    // a given decision replaces the comparators' before the encoder is read
    #1 if (forced) begin
      stage.high = decision > 0;
      stage.low = decision >= 0;
    end
    #2 phi2 = 1'b1;
    #(amplify) phi2 = 1'b0;
    #3 phi1 = 1'b1;
    #1;
  endtask

  function automatic real next_decision(input real held);
    return (held > stage.vref / 4) ? 1.0 : ((held < -stage.vref / 4) ? -1.0 : 0.0);
  endfunction

  int codes, inputs, residues, decisions, phases, levels, index, decision;
  real vin, amplify, level;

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
    void'($value$plusargs("phases=%s", phases_file));
    void'($value$plusargs("levels=%s", levels_file));

    phi1 = 1'b1;
    #1;

    // the next stage's level of each conversion, where given
    if (levels_file != "") begin
      levels = $fopen(levels_file, "r");
      if (levels == 0) $fatal(1, "cannot read %s", levels_file);
    end

    if (inputs_file != "") begin
      inputs = $fopen(inputs_file, "r");
      if (inputs == 0) $fatal(1, "cannot read %s", inputs_file);
      residues = $fopen(residues_file, "w");
      if (residues == 0) $fatal(1, "cannot write %s", residues_file);
      if (decisions_file != "") begin
        decisions = $fopen(decisions_file, "r");
        if (decisions == 0) $fatal(1, "cannot read %s", decisions_file);
      end
      if (phases_file != "") begin
        phases = $fopen(phases_file, "r");
        if (phases == 0) $fatal(1, "cannot read %s", phases_file);
      end
      index = 0;
      while ($fscanf(inputs, "%f", vin) == 1) begin
        amplify = 47.0;
        level = 0.0;
        if (levels_file != "")
          if ($fscanf(levels, "%f", level) != 1)
            $fatal(1, "%s: no level of the next stage for input %0d", levels_file, index);
        if (phases_file != "")
          if ($fscanf(phases, "%f", amplify) != 1 || amplify < 5.0 || amplify > 200.0)
            $fatal(1, "%s: no phi2 width in ns for input %0d", phases_file, index);
        if (decisions_file != "") begin
          if ($fscanf(decisions, "%d", decision) != 1 || decision < -1 || decision > 1)
            $fatal(1, "%s: no decision for input %0d", decisions_file, index);
          convert(vin, 1'b1, decision, amplify, levels_file != "", level);
        end else
          convert(vin, 1'b0, 0, amplify, levels_file != "", level);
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
        if (levels_file != "") begin
          if ($fscanf(levels, "%f", level) != 1)
            $fatal(1, "%s: no level of the next stage for conversion %0d", levels_file, index);
          convert(vin, 1'b0, 0, 47.0, 1'b1, level);
        end else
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
