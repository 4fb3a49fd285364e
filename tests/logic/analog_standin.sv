// Stand-in analog side for the logic testbenches

// A frequency model only: the DCO follows its codes, the divider steps its
// Johnson state every four DCO cycles, and the sampler and TDC read the
// phase of the last step at each reference edge.
`timescale 1ns / 1ps

module analog_standin (
  input  logic       bias_en,
  input  logic [3:0] band,
  input  logic [5:0] acq,
  input  logic [3:0] trim,
  input  logic [1:0] gear,
  input  logic [3:0] beta,
  input  logic [3:0] dac,
  output logic       ref_clk,
  output logic       div_clk,
  output logic [3:0] div_state,
  output logic       early,
  output logic       late,
  output logic [2:0] lead,
  output logic [2:0] lag
);

  // Bench controls
  bit  ref_on = 1'b1;
  bit  dco_on = 1'b1;
  real f_shift = 0.0;

  real freq;
  real step_ns;
  real last_step;
  real last_rise;
  real offset;
  int  code;

  initial begin
    ref_clk   = 1'b0;
    div_state = 4'b0000;
    early     = 1'b0;
    late      = 1'b0;
    lead      = 3'b000;
    lag       = 3'b000;
    last_step = 0.0;
    last_rise = 0.0;
  end

  assign div_clk = div_state[3];

  // Reference through the buffer, which needs the bias
  always begin
    #5;
    if (bias_en && ref_on)
      ref_clk = !ref_clk;
    else
      ref_clk = 1'b0;
  end

  // DCO frequency from the codes
  function automatic real frequency();
    return 3.6e9 - 31.0e6 * band + 3.8e6 * (acq - 32.0) + 1.5e6 * (dac - 8.0) + f_shift;
  endfunction

  // Step the Johnson counter every four DCO cycles
  always begin
    if (bias_en && dco_on) begin
      freq    = frequency();
      step_ns = 4.0e9 / freq;
      #(step_ns);
      div_state = {div_state[2:0], !div_state[3]};
      last_step = $realtime;
      if (div_state == 4'b1111)
        last_rise = $realtime;
    end else
      #1;
  end

  // Sample the phase at each reference edge
  always @(posedge ref_clk) begin
    offset = $realtime - last_rise;
    early  <= ($realtime - last_step) * freq * 1.0e-9 < 2.0 ? 1'b1 : 1'b0;
    late   <= ($realtime - last_step) * freq * 1.0e-9 < 2.0 ? 1'b0 : 1'b1;
    if (offset > 160.0e9 / freq) begin
      code = $rtoi((320.0e9 / freq - offset) / 0.5 + 0.5);
      if (code > 3) code = 3;
      lead <= 3'((1 << code) - 1);
      lag  <= 3'b000;
    end else begin
      code = $rtoi(offset / 0.5 + 0.5);
      if (code > 3) code = 3;
      lead <= 3'b000;
      lag  <= 3'((1 << code) - 1);
    end
  end

endmodule
