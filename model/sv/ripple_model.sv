// Supply ripple

`timescale 1ns / 1fs

// vdd(t) - 1.2 V = amplitude * sin(2 pi frequency t). A path's response to it
// is its gain times value(t, phase), with the phase the path's lead in degrees.
module ripple_model (
  input real amplitude,
  input real frequency
);

  function automatic real value(real t, real phase);
    return amplitude * $sin(2.0 * 3.141592653589793 * frequency * t + phase * 3.141592653589793 / 180.0);
  endfunction

  // Integrate in closed form, so that the DCO needs no time step
  function automatic real integral(real t0, real t1, real phase);
    real w;
    real p;
    if (amplitude == 0.0 || frequency == 0.0)
      return 0.0;
    w = 2.0 * 3.141592653589793 * frequency;
    p = phase * 3.141592653589793 / 180.0;
    return amplitude / w * ($cos(w * t0 + p) - $cos(w * t1 + p));
  endfunction

endmodule
