// Reference clock

`timescale 1ns / 1fs

// Edge n is at n / f_ref + phase_amplitude * sin(2 pi phase_frequency n / f_ref).
// While stopped, the clock stays low and the edge count runs on.
module reference_model (
  input  real  phase_amplitude,
  input  real  phase_frequency,
  input  logic stopped,
  output logic ref_clk,
  output real  edge_time,
  output int   edge_count
);

  import model_params::*;

  function automatic real modulation(int n);
    return phase_amplitude * $sin(2.0 * 3.141592653589793 * phase_frequency * n / f_ref);
  endfunction

  initial begin
    real next;
    ref_clk = 1'b0;
    edge_time = 0.0;
    edge_count = 0;
    #1;
    forever begin
      edge_count++;
      next = edge_count / f_ref + modulation(edge_count);
      assert (next * 1e9 > $realtime)
        else $fatal(1, "reference modulation of %g s is too deep", phase_amplitude);
      #(next * 1e9 - $realtime);
      edge_time = next;
      if (!stopped)
        ref_clk = 1'b1;
      #(0.5e9 / f_ref);
      ref_clk = 1'b0;
    end
  end

endmodule
