// Supply ripple

`timescale 1ns / 1fs

// vdd(t) - 1.2 V = amplitude * sin(2 pi frequency t)
module ripple_model (
  input real amplitude,
  input real frequency
);

  function automatic real value(real t);
    return amplitude * $sin(2.0 * 3.141592653589793 * frequency * t);
  endfunction

  // Integrate in closed form, so that the DCO needs no time step
  function automatic real integral(real t0, real t1);
    real w;
    if (amplitude == 0.0 || frequency == 0.0)
      return 0.0;
    w = 2.0 * 3.141592653589793 * frequency;
    return amplitude / w * ($cos(w * t0) - $cos(w * t1));
  endfunction

endmodule
