// StrongArm sampler

`timescale 1ns / 1fs

// The reference edge samples the tank at
//   t + ref_path_sens * ripple(t, ref_path_phase) + sampler_offset + sampler_noise * n,
// with n a unit Gaussian from a fixed seed, and decides early when the DCO has
// passed its rising zero crossing by less than half a cycle. The SR latch
// shows the decision sampler_delay after the edge and holds it. The DCO
// (u_dco) and the ripple (u_ripple) are found by name in the enclosing harness.
module sampler_model (
  input  logic    ref_clk,
  input  longint  seed,
  input  bit      noisy,
  output logic    early,
  output logic    late
);

  import model_params::*;

  longint unsigned state;

  // Draw from xorshift64*, which gives the same sequence in every simulator
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  function automatic bit decide(real phase);
    return (phase - $floor(phase)) < 0.5;
  endfunction

  initial begin
    early = 1'b0;
    late = 1'b0;
    #0.5;
    state = (seed == 0) ? 64'd88172645463325252 : seed;
  end

  always @(posedge ref_clk) begin
    real now;
    real shift;
    bit decision;
    now = now_seconds();
    shift = ref_path_sens * u_ripple.value(now, ref_path_phase) + sampler_offset;
    if (noisy)
      shift += sampler_noise * gaussian();
    decision = decide(u_dco.phase_at(now) + u_dco.frequency_at(now) * shift);
    #(sampler_delay * 1e9);
    early = decision;
    late = !decision;
  end

endmodule
