// LC DCO

`timescale 1ns / 1fs

// f = f_band[band] + k_acq (acq - 32) + k_trim trim + drift
//     + (centre_gear_b -/+ k_gear_b / 2) gear_b + (centre_gear_c -/+ k_gear_c / 2) gear_c
//     + (centre_track -/+ k_track / 2) units                      (early / late)
//     + k_vfine (vfine - dac_mid) + push_ripple ripple(push_phase)
// f_band is measured with every gear and tracking unit off. Each of their
// varactors then rests at half its capacitance, so the gear-off frequency is
// the middle of the early and late ones, and a gear steps -/+ k/2 about the
// frequency that the loop held before it. The centre terms carry what the
// circuit's runs measure of the middle less the gear-off frequency: about 0
// with the half-capacitance rest, -k/2 for a varactor that moves on early
// decisions only. The phase in DCO cycles is integrated in closed form from
// one event to the next: a reference edge, a decision or a code change.
// initial_phase is the phase at time 0 against the ideal 32 f_ref. The DAC
// (u_dac) and the ripple (u_ripple) are found by name in the enclosing harness.
module dco_model (
  input logic       ref_clk,
  input logic [3:0] band,
  input logic [5:0] acq,
  input int         trim,
  input int         trim_max,
  input logic       early,
  input logic [1:0] gear,
  input logic [3:0] units,
  input real        drift,
  input real        initial_phase
);

  import model_params::*;

  real phase = 0.0;
  real last_time = 0.0;
  real static_frequency = 0.0;
  bit  ready = 0;

  // Sum the enabled gear and tracking varactors
  function automatic real proportional_part();
    real half;
    half = early ? -0.5 : 0.5;
    return (centre_gear_b + half * k_gear_b) * real'(gear[0])
         + (centre_gear_c + half * k_gear_c) * real'(gear[1])
         + (centre_track + half * k_track) * real'(units);
  endfunction

  // Find the largest swing they can give
  function automatic real proportional_reach();
    return (magnitude(centre_gear_b) + 0.5 * k_gear_b) * real'(gear[0])
         + (magnitude(centre_gear_c) + 0.5 * k_gear_c) * real'(gear[1])
         + (magnitude(centre_track) + 0.5 * k_track) * real'(units);
  endfunction

  function automatic real static_part();
    return f_band[band] + k_acq * (real'(acq) - 32.0) + k_trim * real'(trim) + drift
         + proportional_part();
  endfunction

  function automatic real frequency_at(real t);
    return static_frequency + k_vfine * (u_dac.value(t) - dac_mid)
         + push_ripple * u_ripple.value(t, push_phase);
  endfunction

  function automatic real phase_at(real t);
    real span;
    span = t - last_time;
    return phase + static_frequency * span
         + k_vfine * (u_dac.integral(last_time, t) - dac_mid * span)
         + push_ripple * u_ripple.integral(last_time, t, push_phase);
  endfunction

  // Integrate up to now, then take the new codes
  function automatic void commit();
    real now;
    now = now_seconds();
    phase = phase_at(now);
    last_time = now;
    static_frequency = static_part();
    check();
  endfunction

  // Move the phase at once, for steps and placement
  function automatic void shift_phase(real cycles);
    phase += cycles;
  endfunction

  // Assumptions of the fitted model
  // The fitted span is the coarse bands with the whole acquisition bank on
  // either side; the DAC's own range bounds vfine.
  function automatic void check();
    real low;
    real high;
    low = f_band[0] - 32.0 * k_acq - proportional_reach();
    high = f_band[15] + 31.0 * k_acq + proportional_reach();
    assert (static_frequency >= low && static_frequency <= high)
      else $error("DCO at %.6f GHz, outside the fitted span %.6f to %.6f GHz",
                  static_frequency * 1e-9, low * 1e-9, high * 1e-9);
    assert (trim >= -trim_max && trim <= trim_max)
      else $error("trim code %0d outside its bank of +-%0d", trim, trim_max);
  endfunction

  initial begin
    #0.5;
    last_time = now_seconds();
    phase = initial_phase + f_dco() * last_time;
    static_frequency = static_part();
    ready = 1;
  end

  // Commit on every reference edge too, so that the DAC's history is enough
  always @(posedge ref_clk)
    if (ready) commit();

  always @(band, acq, trim, early, gear, units, drift)
    if (ready) commit();

endmodule
