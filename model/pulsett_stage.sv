`timescale 1ns / 1ps

// unit normal draw; $dist_normal returns integers
`define NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1e-6)

// Real-number model of the Pulsett stage. Every setting is read from a plusarg of the same
// name (+tau=1.8e-9), in volts, seconds and volts per second.
module pulsett_stage (
  input  real  inp,
  input  real  inn,
  input  logic phi1,
  input  logic phi2,
  output real  residue,
  output logic d1,
  output logic d0
);

  localparam real PI = 3.14159265358979323846;

  real vref = 0.6;
  localparam int TRACK_POINTS = 32;
  real track_step = 0.05;
  real track_taus[TRACK_POINTS];
  int track_points = 0;
  real track_value;
  real ktc_noise = 111e-6;
  real offset_high = 0.0;
  real offset_low = 0.0;
  real cap_sigma = 0.0;
  real dc_gain_db = 85.0;
  real beta = 0.43;
  real tau = 1.8e-9;
  real ring_frequency = 0.0;
  real ring_sine = 0.0;
  real linear_error = 0.27;
  real doublet_share = 1e-3;
  real doublet_tau = 5e-9;
  real slew_rate = 150e6;
  real dead_time = 1e-9;
  real hold_delay = 0.8e-9;
  real freeze_gain_error = 0.0;
  real amp_noise = 298e-6;
  real hold_noise = 157e-6;
  integer ktc_seed = 11;
  integer cap_seed = 12;
  integer amp_seed = 13;
  integer hold_seed = 14;

  real ratio_error_p, ratio_error_n;
  real held_input = 0.0, tracked = 0.0, last_change = 0.0;
  real sampled, amplify_start, amplify_time;
  logic high, low, selp, sel0, selm;

  initial begin
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("track_step=%f", track_step));
    for (int index = 0; index < TRACK_POINTS; index += 1)
      if (track_points == index && $value$plusargs($sformatf("track_tau_%0d=%%f", index), track_value)) begin
        track_taus[index] = track_value;
        track_points = index + 1;
      end
    void'($value$plusargs("ktc_noise=%f", ktc_noise));
    void'($value$plusargs("offset_high=%f", offset_high));
    void'($value$plusargs("offset_low=%f", offset_low));
    void'($value$plusargs("cap_sigma=%f", cap_sigma));
    void'($value$plusargs("dc_gain_db=%f", dc_gain_db));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("tau=%f", tau));
    void'($value$plusargs("ring_frequency=%f", ring_frequency));
    void'($value$plusargs("ring_sine=%f", ring_sine));
    void'($value$plusargs("linear_error=%f", linear_error));
    void'($value$plusargs("doublet_share=%f", doublet_share));
    void'($value$plusargs("doublet_tau=%f", doublet_tau));
    void'($value$plusargs("slew_rate=%f", slew_rate));
    void'($value$plusargs("dead_time=%f", dead_time));
    void'($value$plusargs("hold_delay=%f", hold_delay));
    void'($value$plusargs("freeze_gain_error=%f", freeze_gain_error));
    void'($value$plusargs("amp_noise=%f", amp_noise));
    void'($value$plusargs("hold_noise=%f", hold_noise));
    void'($value$plusargs("ktc_seed=%d", ktc_seed));
    void'($value$plusargs("cap_seed=%d", cap_seed));
    void'($value$plusargs("amp_seed=%d", amp_seed));
    void'($value$plusargs("hold_seed=%d", hold_seed));

    // capacitor ratio errors
    ratio_error_p = cap_sigma * `NORMAL(cap_seed);
    ratio_error_n = cap_sigma * `NORMAL(cap_seed);
    $display("ratio_error_p = %.6e", ratio_error_p);
    $display("ratio_error_n = %.6e", ratio_error_n);

    residue = 0.0;
  end

  // input tracking
  // The bottom plates follow the input v through the source, the switches and their loads as
  //   d(tracked)/dt = (v - tracked) / tau(v),
  // where tau(v) is interpolated between track_tau_K, the time constant at |v| = K track_step, and
  // held beyond the last one. The input is taken as held between its changes, so the steps of a
  // moving input add half a step of delay at every level.
  function automatic real track_constant(input real level);
    real position;
    int index;
    if (track_points == 0)
      return 0.0;
    position = (level < 0.0 ? -level : level) / track_step;
    index = $rtoi(position);
    if (index >= track_points - 1)
      return track_taus[track_points - 1];
    return track_taus[index] + (position - index) * (track_taus[index + 1] - track_taus[index]);
  endfunction

  task automatic advance;
    real span, constant;
    span = ($realtime - last_change) * 1e-9;
    constant = track_constant(held_input);
    tracked = (constant > 0.0) ? held_input + (tracked - held_input) * $exp(-span / constant) : held_input;
    last_change = $realtime;
  endtask

  always @(inp, inn) begin
    advance();
    held_input = inp - inn;
  end

  // sampling with kT/C noise, frozen on the fall of phi1
  always @(negedge phi1) begin
    advance();
    sampled = tracked + ktc_noise * `NORMAL(ktc_seed);

    // comparators
    high = sampled > vref / 4 + offset_high;
    low = sampled > -vref / 4 + offset_low;
  end

  // encoder and decision register
  always_comb begin
    selp = high & low;
    selm = ~high & ~low;
    sel0 = ~(selp | selm);
  end

  always @(posedge phi2) begin
    d1 <= selp;
    d0 <= sel0;
    amplify_start = $realtime;
  end

  // amplification, held as the next stage freezes its charge after phi2 falls
  always @(negedge phi2) begin : amplify
    real code, ratio_p, ratio_n, target, slow, fast, size, slew_time, start, ring, remaining, output_level;

    code = selp ? 1.0 : (sel0 ? 0.0 : -1.0);
    amplify_time = ($realtime - amplify_start) * 1e-9 + hold_delay - dead_time;
    if (amplify_time < 0.0)
      amplify_time = 0.0;

    // charge transfer with capacitor mismatch
    ratio_p = 1.0 + ratio_error_p;
    ratio_n = 1.0 + ratio_error_n;
    target = (1.0 + ratio_p) * sampled / 2 - ratio_p * code * vref / 2
           + (1.0 + ratio_n) * sampled / 2 - ratio_n * code * vref / 2;

    // finite dc gain
    target = target / (1.0 + 1.0 / (10.0 ** (dc_gain_db / 20) * beta));

    // pole-zero doublet
    slow = doublet_share * target;
    fast = target - slow;

    // slew down to linear_error
    size = (fast < 0.0) ? -fast : fast;
    slew_time = (size > linear_error) ? (size - linear_error) / slew_rate : 0.0;
    start = (size > linear_error) ? linear_error : size;

    // damped ringing after the slew
    if (amplify_time < slew_time)
      remaining = size - slew_rate * amplify_time;
    else begin
      ring = 2.0 * PI * ring_frequency * (amplify_time - slew_time);
      remaining = start * $exp(-(amplify_time - slew_time) / tau) * ($cos(ring) + ring_sine * $sin(ring));
    end
    output_level = target - (fast < 0.0 ? -remaining : remaining) - slow * $exp(-amplify_time / doublet_tau);

    // charge freeze in the next stage, with its own noise and the amplifier's
    residue = (1.0 + freeze_gain_error) * output_level
            + amp_noise * `NORMAL(amp_seed) + hold_noise * `NORMAL(hold_seed);
  end

endmodule
