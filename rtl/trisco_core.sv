// Trisco loop logic core

module trisco_core (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic [2:0] lead,
  input  logic [2:0] lag,

  input  logic       relock,
  input  logic [3:0] band_cfg,
  input  logic [5:0] acq_cfg,
  input  logic [7:0] integ_cfg,
  input  logic [5:0] ratio_cfg,
  input  logic [2:0] acq_alpha_shift,
  input  logic [1:0] acq_beta_shift,
  input  logic [1:0] step_a,
  input  logic [3:0] alpha_shift_a,
  input  logic [3:0] alpha_shift_b,
  input  logic [3:0] alpha_shift_c,
  input  logic [3:0] alpha_shift_t,
  input  logic [3:0] units,
  input  logic [7:0] dwell_a,
  input  logic [7:0] dwell_b,
  input  logic [7:0] dwell_c,

  output logic [3:0] band,
  output logic [5:0] acq,
  output logic [1:0] gear,
  output logic [3:0] beta,
  output logic [3:0] dac,
  output logic       lock,
  output logic [2:0] state,
  output logic       integ_rail,
  output logic       dsm_clamped
);

  localparam logic [2:0] GEAR_B = 3'd3;
  localparam logic [2:0] GEAR_C = 3'd4;
  localparam logic [2:0] TRACK  = 3'd5;

  logic [1:0]        sync;
  logic              rst;
  logic signed [2:0] code;
  logic              load;
  logic              preset;
  logic              decision_valid;
  logic              decision_early;
  logic signed [2:0] acq_step;
  logic [7:0]        fraction;
  logic [17:0]       integ;
  logic [3:0]        band_q;
  logic [5:0]        acq_word;
  logic [3:0]        dac_code;
  logic              dac_wait;

  // Assert reset at once, release it on the second reference edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      sync <= '0;
    else
      sync <= {sync[0], 1'b1};
  end

  assign rst = !sync[1];

  // Decode the TDC and the sampler without a register
  // Both settle within a few nanoseconds of the reference edge and are read
  // at the next one, which is the single cycle of delay in H1 and H2. Their
  // clock-to-output delay after that next edge is the hold margin.
  tdc_decode u_decode (
    .lead (lead),
    .lag  (lag),
    .code (code)
  );

  sequencer u_sequencer (
    .clk            (ref_clk),
    .rst            (rst),
    .relock         (relock),
    .code           (code),
    .decision_valid (decision_valid),
    .decision_early (decision_early),
    .dwell_a        (dwell_a),
    .dwell_b        (dwell_b),
    .dwell_c        (dwell_c),
    .state          (state),
    .load           (load),
    .preset         (preset),
    .lock           (lock)
  );

  acq_filter u_acq (
    .clk         (ref_clk),
    .rst         (rst),
    .load        (load),
    .load_word   (acq_cfg),
    .run         (state != 3'd0),
    .gears       (state > 3'd1),
    .code        (code),
    .offset      (acq_step),
    .alpha_shift (acq_alpha_shift),
    .beta_shift  (acq_beta_shift),
    .word        (acq_word),
    .fraction    (fraction)
  );

  bb_filter u_bb (
    .clk            (ref_clk),
    .rst            (rst),
    .early          (early),
    .late           (late),
    .state          (state),
    .load           (load),
    .preset         (preset),
    .integ_cfg      (integ_cfg),
    .ratio          (ratio_cfg),
    .fraction       (fraction),
    .step_a         (step_a),
    .alpha_shift_a  (alpha_shift_a),
    .alpha_shift_b  (alpha_shift_b),
    .alpha_shift_c  (alpha_shift_c),
    .alpha_shift_t  (alpha_shift_t),
    .acq_step       (acq_step),
    .decision_valid (decision_valid),
    .decision_early (decision_early),
    .integ          (integ),
    .rail           (integ_rail)
  );

  dsm2 u_dsm (
    .clk     (ref_clk),
    .rst     (rst),
    .value   (integ),
    .dac     (dac_code),
    .clamped (dsm_clamped)
  );

  // Latch the band at start
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst)
      band_q <= '0;
    else if (load)
      band_q <= band_cfg;
  end

  // Hold the DCO at the configured codes while the loop is in reset
  // The oscillator keeps running through a reset, so a fast relock starts
  // from settled bank and DAC voltages rather than from code zero.
  assign band = load ? band_cfg : band_q;
  assign acq  = load ? acq_cfg : acq_word;
  assign dac  = (load || dac_wait) ? integ_cfg[7:4] : dac_code;

  // Hold the DAC one cycle longer, because the modulator's output register
  // follows the integrator that load has just set
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst)
      dac_wait <= 1'b1;
    else
      dac_wait <= load;
  end

  // Enable the analog proportional paths by gear
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      gear <= '0;
      beta <= '0;
    end else begin
      gear <= {state == GEAR_C, state == GEAR_B};
      beta <= (state == TRACK) ? units : 4'd0;
    end
  end

endmodule
