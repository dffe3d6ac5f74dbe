// Real-number model of the cistemp analog core: bias units, pnp site, CDS PGA and the ADC's sample.
`timescale 1ns / 1ps

module cistemp_model (
  input  logic [7:0] en,
  input  logic       rst,
  input  logic       off,
  input  logic       gain,
  input  logic       sample,
  input  logic [3:0] sel,
  output real        out,
  output real        adc
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;
  localparam real PI        = 3.141592653589793;
  localparam int  FLICKER_POLES = 19;  // two a decade, 0.01 Hz to 10 MHz

  // PARAMETERS FROM THE BLOCK BENCHES
  real temperature_c;
  real pnp_is, pnp_n, pnp_re, pnp_ikf;        // saturation current, ideality, emitter resistance, knee
  real unit_current [8];                      // each unit alone, at the one-unit emitter level
  real unit_level;                            // emitter level of those currents
  real unit_slope;                            // relative current change per volt on the force line
  real c1, c2_fixed, c2_switched, c_offset, c_vg, c_vg_zoom;
  real ota_gain;
  real residue [2];                           // relative settling and sampling residue at the hold, per mode
  real sense_residue;                         // sense line's unsettled part of the phase-B step at its hold
  real injection [2];                         // charge injection between the holds, as output volts, per mode
  real reset_level [2];                       // OUT when the reset opens, per mode
  real offset_level;                          // COFF's drive at the phase-B hold
  real leakage_a, leakage_b;                  // virtual-ground leakage in each phase
  real noise_white;                           // rms of each ADC sample
  real noise_flicker;                         // K of the output's K/f spectrum, V^2
  integer seed;
  logic   zoom_measured;                      // the zoomed range's terms came from their bench
  logic   noise_measured;                     // the noise terms came from their spectra

  // STATE
  real    emitter;
  real    sense_open;
  real    leak_charge;
  real    time_last;
  logic   rst_last;
  logic   phase_a_last;
  real    pole_state [FLICKER_POLES];
  real    pole_time;
  logic   noisy;
  logic   sampling;
  logic   ready = 1'b0;

  // PNP
  // V_BE = n Vt ln(I / Is) + n Vt ln(q_b) + I r_e, with q_b = (1 + sqrt(1 + 4 I / I_KF)) / 2.
  function automatic real thermal_voltage();
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE;
  endfunction

  function automatic real base_emitter(input real current);
    real vt, knee;
    vt = pnp_n * thermal_voltage();
    knee = (pnp_ikf > 0.0) ? (1.0 + $sqrt(1.0 + 4.0 * current / pnp_ikf)) / 2.0 : 1.0;
    return vt * $ln(current / pnp_is) + vt * $ln(knee) + current * pnp_re;
  endfunction

  // UNIT CURRENTS
  // Each enabled unit falls off with the force line's level through its cascoded output conductance.
  function automatic real force_current(input logic [7:0] enabled, input real level);
    real total;
    total = 0.0;
    for (int unit = 0; unit < 8; unit++)
      if (enabled[unit] === 1'b1) total += unit_current[unit] * (1.0 - unit_slope * (level - unit_level));
    return total;
  endfunction

  function automatic real emitter_level(input logic [7:0] enabled);
    real level;
    level = unit_level;
    if (force_current(enabled, level) <= 0.0) return 0.0;
    repeat (8) level = base_emitter(force_current(enabled, level));
    return level;
  endfunction

  // PGA
  // Closed-loop gain C1 / C2 with the OTA's finite gain across the whole virtual-ground capacitance,
  // which loses the floating VG load at gain 48.
  function automatic real feedback(input logic zoomed);
    return zoomed ? c2_fixed : c2_fixed + c2_switched;
  endfunction

  function automatic real loop_factor(input logic zoomed);
    return 1.0 / (1.0 + (zoomed ? c_vg_zoom : c_vg) / (ota_gain * feedback(zoomed)));
  endfunction

  // In phase B the sense line still lies a part of the step above the emitter's settled level.
  function automatic real output_level();
    real sensed, step, level;
    sensed = (en == 8'hff) ? sense_open - emitter : (1.0 - sense_residue) * (sense_open - emitter);
    step  = (c1 / feedback(gain)) * loop_factor(gain) * (1.0 + residue[gain]) * sensed;
    level = reset_level[gain] + step + leak_charge / feedback(gain);
    if (off) level += injection[gain] - (c_offset / feedback(gain)) * loop_factor(gain) * offset_level;
    else if (en != 8'hff) level += injection[gain];
    return level;
  endfunction

  // NOISE
  // White noise a sample, and flicker from first-order poles two a decade, each of variance K ln(sqrt(10)),
  // whose sum has a K/f spectrum.
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real sample_noise(input real now);
    real total, interval, pole, decay, sigma;
    total = noise_white * gaussian();
    interval = (now - pole_time) * 1e-9;
    for (int index = 0; index < FLICKER_POLES; index++) begin
      pole  = 0.01 * 10.0 ** (index / 2.0);
      decay = $exp(-2.0 * PI * pole * interval);
      sigma = $sqrt(noise_flicker * $ln(10.0) / 2.0);
      pole_state[index] = pole_state[index] * decay + sigma * $sqrt(1.0 - decay * decay) * gaussian();
      total += pole_state[index];
    end
    pole_time = now;
    return total;
  endfunction

  // PARAMETER FILE
  // One "name value" a line, in this order, from +params=FILE; lines starting with # are skipped.
  // The zoomed range's terms and the noise terms may read "unmeasured" where their benches did not run;
  // the model then refuses the zoomed range or the noise. +noise=1 adds the noise sources, +seed=N seeds
  // them.
  integer parameter_file;

  task automatic take_term(input string expected, output real value, output logic measured);
    string line, name, text;
    integer count;
    line = "#";
    while (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") begin
      if ($fgets(line, parameter_file) == 0) $fatal(1, "cistemp_model: parameter %s is missing", expected);
    end
    count = $sscanf(line, "%s %s", name, text);
    if (count != 2 || name != expected)
      $fatal(1, "cistemp_model: expected parameter %s, found '%s'", expected, line);
    measured = (text != "unmeasured");
    value = 0.0;
    if (measured && $sscanf(line, "%s %f", name, value) != 2)
      $fatal(1, "cistemp_model: parameter %s is not a number in '%s'", expected, line);
  endtask

  task automatic take(input string expected, output real value);
    logic measured;
    take_term(expected, value, measured);
    if (!measured) $fatal(1, "cistemp_model: parameter %s must be measured", expected);
  endtask

  task automatic take_optional(input string expected, output real value, inout logic measured);
    logic this_one;
    take_term(expected, value, this_one);
    measured &= this_one;
  endtask

  task automatic read_parameters();
    string path, rest;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cistemp_model: no +params=FILE");
    parameter_file = $fopen(path, "r");
    if (parameter_file == 0) $fatal(1, "cistemp_model: cannot open %s", path);
    take("temperature_c",   temperature_c);
    take("pnp_is",          pnp_is);
    take("pnp_n",           pnp_n);
    take("pnp_re",          pnp_re);
    take("pnp_ikf",         pnp_ikf);
    take("unit_current_0",  unit_current[0]);
    take("unit_current_1",  unit_current[1]);
    take("unit_current_2",  unit_current[2]);
    take("unit_current_3",  unit_current[3]);
    take("unit_current_4",  unit_current[4]);
    take("unit_current_5",  unit_current[5]);
    take("unit_current_6",  unit_current[6]);
    take("unit_current_7",  unit_current[7]);
    take("unit_level",      unit_level);
    take("unit_slope",      unit_slope);
    take("c1",              c1);
    take("c2_fixed",        c2_fixed);
    take("c2_switched",     c2_switched);
    take("c_offset",        c_offset);
    take("c_vg",            c_vg);
    take("c_vg_zoom",       c_vg_zoom);
    take("ota_gain",        ota_gain);
    take("residue_wide",    residue[0]);
    zoom_measured  = 1'b1;
    noise_measured = 1'b1;
    take_optional("residue_zoom", residue[1], zoom_measured);
    take("sense_residue",   sense_residue);
    take("injection_wide",  injection[0]);
    take_optional("injection_zoom", injection[1], zoom_measured);
    take("reset_wide",      reset_level[0]);
    take_optional("reset_zoom", reset_level[1], zoom_measured);
    take_optional("offset_level", offset_level, zoom_measured);
    take("leakage_a",       leakage_a);
    take("leakage_b",       leakage_b);
    take_optional("noise_white", noise_white, noise_measured);
    take_optional("noise_flicker", noise_flicker, noise_measured);
    while ($fgets(rest, parameter_file) != 0)
      if (rest.len() > 1 && rest.substr(0, 0) != "#") $fatal(1, "cistemp_model: %s has more than its parameters", path);
    $fclose(parameter_file);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  endtask

  // BEHAVIOUR
  initial begin
    read_parameters();
    noisy = $test$plusargs("noise=1");
    if (noisy && !noise_measured) $fatal(1, "cistemp_model: +noise=1 with noise terms that were not measured");
    for (int index = 0; index < FLICKER_POLES; index++)
      pole_state[index] = noisy ? $sqrt(noise_flicker * $ln(10.0) / 2.0) * gaussian() : 0.0;
    pole_time   = 0.0;
    leak_charge = 0.0;
    time_last   = 0.0;
    rst_last    = rst;
    phase_a_last = (en == 8'hff);
    emitter     = emitter_level(en);
    sense_open  = emitter;
    out         = reset_level[gain];
    adc         = out;
    sampling    = sample;
    ready       = 1'b1;
  end

  // Leakage charges the feedback capacitance from the reset's opening, at each phase's own rate. The
  // interval since the last event is taken in the reset and phase that held over it.
  task automatic advance();
    real now;
    now = $realtime;
    if (!rst_last) leak_charge += (phase_a_last ? leakage_a : leakage_b) * (now - time_last) * 1e-9;
    time_last    = now;
    rst_last     = rst;
    phase_a_last = (en == 8'hff);
  endtask

  // The ADC tracks OUT while SAMPLE is high and holds it, with the noise of that instant, when it falls.
  always @(en or rst or off or gain or sel or sample) if (ready) begin
    if (gain === 1'b1 && !zoom_measured) $fatal(1, "cistemp_model: the zoomed range with terms that were not measured");
    advance();
    emitter = emitter_level(en);
    if (rst) begin
      leak_charge = 0.0;
      sense_open  = emitter;
    end
    out = rst ? reset_level[gain] : output_level();
    if (sample) adc = out;
    else if (sampling) adc = out + (noisy ? sample_noise($realtime) : 0.0);
    sampling = sample;
  end

endmodule
