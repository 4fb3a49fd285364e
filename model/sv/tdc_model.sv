// Mid-tread TDC

`timescale 1ns / 1fs

// Two delay lines of flip-flops that sample levels, with thresholds at
// (k - 1/2) tdc_step for k = 1 to 3:
//   lead[k] = div, delayed by (k - 1/2) tdc_step, is high at the reference edge
//   lag[k]  = div is still low at the reference edge delayed by (k - 1/2) tdc_step
// With a divider edge dt after the reference this gives the mid-tread code
// sign(dt) min(3, floor(|dt| / tdc_step + 1/2)). Because levels are sampled,
// a divider edge more than half a period minus a threshold ahead sets both
// lines, as the circuit does. The outputs change once the last tap has
// sampled and hold until the next reference cycle.
module tdc_model (
  input  logic       ref_clk,
  input  logic       div_clk,
  output logic [2:0] lead,
  output logic [2:0] lag,
  output int         code
);

  import model_params::*;

  real edge_times[$];
  bit  edge_levels[$];

  function automatic real threshold(int k);
    return (real'(k) + 0.5) * tdc_step;
  endfunction

  // Level of div at a past instant
  function automatic bit level_at(real t);
    bit level;
    level = 1'b0;
    foreach (edge_times[i])
      if (edge_times[i] <= t)
        level = edge_levels[i];
    return level;
  endfunction

  function automatic int decode(logic [2:0] lead_bits, logic [2:0] lag_bits);
    int lead_count;
    int lag_count;
    lead_count = $countones(lead_bits);
    lag_count = $countones(lag_bits);
    if (lag_count != 0 && lead_count == 0)
      return lag_count;
    if (lead_count != 0 && lag_count == 0)
      return -lead_count;
    return 0;
  endfunction

  initial begin
    lead = '0;
    lag = '0;
    code = 0;
  end

  always @(div_clk) begin
    edge_times.push_back(now_seconds());
    edge_levels.push_back(div_clk);
  end

  // Sample both lines once the last reference tap has passed
  always @(posedge ref_clk) begin
    real reference;
    logic [2:0] lead_next;
    logic [2:0] lag_next;
    reference = now_seconds();
    #((threshold(2) + tdc_step) * 1e9);
    for (int k = 0; k < 3; k++) begin
      lead_next[k] = level_at(reference - threshold(k));
      lag_next[k] = !level_at(reference + threshold(k));
    end
    lead = lead_next;
    lag = lag_next;
    code = decode(lead_next, lag_next);

    // Keep the transitions that the next sampling can still need
    while (edge_times.size() > 2 && edge_times[1] < reference + 0.5 / f_ref - 4.0 * tdc_step) begin
      void'(edge_times.pop_front());
      void'(edge_levels.pop_front());
    end
  end

endmodule
