// DAC and its RC filter

`timescale 1ns / 1fs

// Each code step starts an exponential towards dac_mid + dac_lsb * (code - 8)
// with time constant tau_dac. The segment before the latest is kept, because
// the DCO may integrate from an instant just before a step.
module dac_model (
  input logic [3:0] code
);

  import model_params::*;

  real start_value = 0.0;
  real target = 0.0;
  real step_time = 0.0;
  real previous_start = 0.0;
  real previous_target = 0.0;
  real previous_time = 0.0;
  bit  ready = 0;

  function automatic real target_of(logic [3:0] c);
    return dac_mid + dac_lsb * (real'(c) - 8.0);
  endfunction

  function automatic real segment_value(real v0, real v1, real t0, real t);
    return v1 + (v0 - v1) * $exp(-(t - t0) / tau_dac);
  endfunction

  function automatic real segment_integral(real v0, real v1, real t0, real ta, real tb);
    return v1 * (tb - ta)
         + (v0 - v1) * tau_dac * ($exp(-(ta - t0) / tau_dac) - $exp(-(tb - t0) / tau_dac));
  endfunction

  function automatic real value(real t);
    if (t < step_time)
      return segment_value(previous_start, previous_target, previous_time, t);
    return segment_value(start_value, target, step_time, t);
  endfunction

  // Integrate vfine over t0 to t1, across the latest step if needed
  function automatic real integral(real t0, real t1);
    assert (t0 >= previous_time)
      else $error("DAC history does not reach back to %g s", t0);
    if (t0 >= step_time)
      return segment_integral(start_value, target, step_time, t0, t1);
    if (t1 <= step_time)
      return segment_integral(previous_start, previous_target, previous_time, t0, t1);
    return segment_integral(previous_start, previous_target, previous_time, t0, step_time)
         + segment_integral(start_value, target, step_time, step_time, t1);
  endfunction

  // Start settled at the first code, once the parameters are read at time 0
  initial begin
    #0.5;
    start_value = target_of(code);
    target = start_value;
    previous_start = start_value;
    previous_target = start_value;
    previous_time = 0.0;
    step_time = 0.0;
    ready = 1;
  end

  // Start each step from the voltage reached at that instant
  always @(code) begin
    if (ready) begin
      real now;
      now = now_seconds();
      previous_start = start_value;
      previous_target = target;
      previous_time = step_time;
      start_value = value(now);
      target = target_of(code);
      step_time = now;
    end
  end

endmodule
