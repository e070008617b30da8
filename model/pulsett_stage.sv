`timescale 1ns / 1ps

// unit normal draw; $dist_normal returns integers
`define NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1e-6)

// Real-number model of the Pulsett stage. Every setting is read from a plusarg of the same
// name (+dc_gain_db=85), in volts, seconds and volts per second; the settling rows are read from
// the file named by +settling, one row a line in the order of the row arrays below.
module pulsett_stage (
  input  real  inp,
  input  real  inn,
  input  real  next_level,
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
  real cap_ratio = 1.0;
  real slew_rate = 150e6;
  real kick_load = 0.0;
  real kick_ref = 0.0;
  real hold_delay = 0.0;
  real freeze_gain_error = 0.0;
  real amp_noise = 298e-6;
  real hold_noise = 157e-6;
  integer ktc_seed = 11;
  integer cap_seed = 12;
  integer amp_seed = 13;
  integer hold_seed = 14;
  string settling_file = "";

  // settling rows, by travel
  localparam int MAX_ROWS = 8;
  int rows = 0;
  int reference[MAX_ROWS];
  real travel[MAX_ROWS], dead_time[MAX_ROWS], row_slew[MAX_ROWS], linear_error[MAX_ROWS], tau[MAX_ROWS];
  real ring_frequency[MAX_ROWS], ring_sine[MAX_ROWS], doublet_share[MAX_ROWS], doublet_tau[MAX_ROWS];
  real even_amplitude[MAX_ROWS], even_tau[MAX_ROWS];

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
    void'($value$plusargs("cap_ratio=%f", cap_ratio));
    void'($value$plusargs("slew_rate=%f", slew_rate));
    void'($value$plusargs("kick_load=%f", kick_load));
    void'($value$plusargs("kick_ref=%f", kick_ref));
    void'($value$plusargs("hold_delay=%f", hold_delay));
    void'($value$plusargs("freeze_gain_error=%f", freeze_gain_error));
    void'($value$plusargs("amp_noise=%f", amp_noise));
    void'($value$plusargs("hold_noise=%f", hold_noise));
    void'($value$plusargs("ktc_seed=%d", ktc_seed));
    void'($value$plusargs("cap_seed=%d", cap_seed));
    void'($value$plusargs("amp_seed=%d", amp_seed));
    void'($value$plusargs("hold_seed=%d", hold_seed));
    void'($value$plusargs("settling=%s", settling_file));
    read_rows();

    // capacitor ratio errors
    ratio_error_p = cap_sigma * `NORMAL(cap_seed);
    ratio_error_n = cap_sigma * `NORMAL(cap_seed);
    $display("ratio_error_p = %.6e", ratio_error_p);
    $display("ratio_error_n = %.6e", ratio_error_n);

    residue = 0.0;
  end

  task automatic read_rows;
    int file, count;
    if (settling_file == "") $fatal(1, "no settling rows: give +settling=FILE");
    file = $fopen(settling_file, "r");
    if (file == 0) $fatal(1, "cannot read %s", settling_file);
    while (rows < MAX_ROWS) begin
      count = $fscanf(file, "%d %f %f %f %f %f %f %f %f %f %f %f", reference[rows], travel[rows], dead_time[rows],
                      row_slew[rows], linear_error[rows], tau[rows], ring_frequency[rows], ring_sine[rows],
                      doublet_share[rows], doublet_tau[rows], even_amplitude[rows], even_tau[rows]);
      if (count <= 0) break;
      if (count != 12) $fatal(1, "%s: row %0d has %0d of its 12 numbers", settling_file, rows, count);
      if (rows > 0 && (reference[rows] < reference[rows - 1]
                       || (reference[rows] == reference[rows - 1] && travel[rows] <= travel[rows - 1])))
        $fatal(1, "%s: rows out of order", settling_file);
      rows += 1;
    end
    $fclose(file);
    if (rows == 0) $fatal(1, "%s holds no settling row", settling_file);
  endtask

  // error that row k's step leaves at time t after phi2 rises: slew, then damped ringing, and
  // the doublet's slow part throughout; a rising step lags a falling one by the even part
  function automatic real row_error(int k, real t, bit rising);
    real age, slow, fast, slew_time, remaining, ring;
    age = t - dead_time[k];
    slow = doublet_share[k] * travel[k];
    fast = travel[k] - slow;
    slew_time = (fast > linear_error[k]) ? (fast - linear_error[k]) / row_slew[k] : 0.0;
    if (age < 0.0)
      remaining = fast;
    else if (age < slew_time)
      remaining = fast - row_slew[k] * age;
    else begin
      ring = 2.0 * PI * ring_frequency[k] * (age - slew_time);
      remaining = ((fast < linear_error[k]) ? fast : linear_error[k]) * $exp(-(age - slew_time) / tau[k])
                * ($cos(ring) + ring_sine[k] * $sin(ring));
    end
    return remaining + slow * $exp(-((age > 0.0) ? age : 0.0) / doublet_tau[k])
         + (rising ? 1.0 : -1.0) * even_amplitude[k] * $exp(-((t > 0.0) ? t : 0.0) / even_tau[k]);
  endfunction

  // between the two rows of the step's reference that bracket its travel, each slid along by the
  // slew time of the difference in travel and weighted by distance; linear below the first row
  function automatic real settling_error(int ref_kind, real size, real t, bit rising);
    int first, last, k;
    real weight;
    first = 0;
    while (first < rows && reference[first] != ref_kind) first += 1;
    if (first == rows) $fatal(1, "no settling row for reference %0d", ref_kind);
    last = first;
    while (last + 1 < rows && reference[last + 1] == ref_kind) last += 1;
    if (size <= travel[first]) return size / travel[first] * row_error(first, t, rising);
    if (size >= travel[last]) return row_error(last, t - (size - travel[last]) / slew_rate, rising);
    k = first + 1;
    while (travel[k] < size) k += 1;
    weight = (size - travel[k - 1]) / (travel[k] - travel[k - 1]);
    return (1.0 - weight) * row_error(k - 1, t - (size - travel[k - 1]) / slew_rate, rising)
         + weight * row_error(k, t + (travel[k] - size) / slew_rate, rising);
  endfunction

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

  // amplification, held as the next stage freezes its charge: the switches' charge sharing with
  // the next stage and the references starts the output away from zero, and it settles from there
  always @(negedge phi2) begin : amplify
    real code, ratio_p, ratio_n, target, start_level, travel_now, error, output_level;

    code = selp ? 1.0 : (sel0 ? 0.0 : -1.0);
    amplify_time = ($realtime - amplify_start) * 1e-9 + hold_delay;

    // charge transfer with capacitor mismatch
    ratio_p = cap_ratio * (1.0 + ratio_error_p);
    ratio_n = cap_ratio * (1.0 + ratio_error_n);
    target = (1.0 + ratio_p) * sampled / 2 - ratio_p * code * vref / 2
           + (1.0 + ratio_n) * sampled / 2 - ratio_n * code * vref / 2;

    // finite dc gain
    target = target / (1.0 + 1.0 / (10.0 ** (dc_gain_db / 20) * beta));

    // settling from the kicked start
    start_level = kick_load * next_level + kick_ref * code * vref;
    travel_now = target - start_level;
    error = settling_error(code != 0.0, (travel_now < 0.0) ? -travel_now : travel_now, amplify_time,
                           travel_now > 0.0);
    output_level = target - ((travel_now < 0.0) ? -error : error);

    // charge freeze in the next stage, with its own noise and the amplifier's
    residue = (1.0 + freeze_gain_error) * output_level
            + amp_noise * `NORMAL(amp_seed) + hold_noise * `NORMAL(hold_seed);
  end

endmodule
