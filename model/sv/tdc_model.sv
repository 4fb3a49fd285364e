// Mid-tread TDC

`timescale 1ns / 1fs

// code = sign(dt) * min(3, floor(|dt| / tdc_step + 1/2)), where dt is the time
// from a reference edge to the nearest divider edge (positive when the divider
// lags). The code is thermometer-coded on lag for positive and lead for
// negative values, and updated half a reference period after the edge.
module tdc_model (
  input  logic       ref_clk,
  input  logic       div_clk,
  output logic [2:0] lead,
  output logic [2:0] lag,
  output int         code
);

  import model_params::*;

  real div_edges[$];
  real ref_edge;

  function automatic int quantise(real dt);
    int magnitude;
    magnitude = int'($floor(((dt < 0.0) ? -dt : dt) / tdc_step + 0.5));
    if (magnitude > 3)
      magnitude = 3;
    return (dt < 0.0) ? -magnitude : magnitude;
  endfunction

  function automatic logic [2:0] thermometer(int steps);
    return 3'((1 << steps) - 1);
  endfunction

  initial begin
    lead = '0;
    lag = '0;
    code = 0;
  end

  always @(posedge div_clk)
    div_edges.push_back(now_seconds());

  // Pair the edge with the nearest divider edge within half a period
  // With no divider edge in the window the divider is late by more than the
  // range, so the code saturates on the lag side.
  always @(posedge ref_clk) begin
    real nearest;
    bit found;
    ref_edge = now_seconds();
    #(0.5e9 / f_ref);
    found = 0;
    nearest = 0.0;
    while (div_edges.size() > 0) begin
      real edge_time;
      edge_time = div_edges.pop_front();
      if (edge_time > ref_edge - 0.5 / f_ref)
        if (!found || ((edge_time - ref_edge) ** 2 < (nearest - ref_edge) ** 2)) begin
          nearest = edge_time;
          found = 1;
        end
    end
    code = found ? quantise(nearest - ref_edge) : 3;
    lead = (code < 0) ? thermometer(-code) : 3'b000;
    lag = (code > 0) ? thermometer(code) : 3'b000;
  end

endmodule
