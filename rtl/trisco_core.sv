// Trisco loop logic core

module trisco_core (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic [2:0]  lead,
  input  logic [2:0]  lag,
  input  logic        div_clk,
  input  logic [3:0]  div_state,

  input  logic        enable,
  input  logic        search_en,
  input  logic        recentre_en,
  input  logic        relock,
  input  logic [3:0]  band_cfg,
  input  logic [5:0]  acq_cfg,
  input  logic [7:0]  integ_cfg,
  input  logic [5:0]  ratio_cfg,
  input  logic [2:0]  acq_alpha_shift,
  input  logic [1:0]  acq_beta_shift,
  input  logic [2:0]  step_a,
  input  logic [3:0]  alpha_shift_a,
  input  logic [3:0]  alpha_shift_b,
  input  logic [3:0]  alpha_shift_c,
  input  logic [3:0]  alpha_shift_t,
  input  logic [3:0]  units,
  input  logic [7:0]  reversals_a,
  input  logic [7:0]  reversals_b,
  input  logic [7:0]  reversals_c,
  input  logic [7:0]  dwell_a,
  input  logic [7:0]  dwell_b,
  input  logic [7:0]  dwell_c,
  input  logic [8:0]  lock_hold,
  input  logic [5:0]  lock_run,
  input  logic [6:0]  loss_run,

  output logic [3:0]  band,
  output logic [5:0]  acq,
  output logic [1:0]  gear,
  output logic [3:0]  beta,
  output logic [3:0]  dac,
  output logic [15:0] trim,
  output logic        lock,
  output logic        lock_rise,
  output logic        lock_fall,
  output logic [2:0]  state,
  output logic        integ_rail,
  output logic        dsm_clamped,
  output logic [17:0] integ_word,
  output logic        ref_lost,
  output logic        dco_dead,
  output logic        band_fail,
  output logic [2:0]  fail_cause,
  output logic        timeout,
  output logic [1:0]  timeout_gear,
  output logic [1:0]  timeouts,
  output logic        recentring
);

  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] GEAR_A  = 3'd2;
  localparam logic [2:0] GEAR_B  = 3'd3;
  localparam logic [2:0] GEAR_C  = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] SEARCH  = 3'd6;

  logic               rst;
  logic [1:0]         hold_sync;
  logic               ref_hold;
  logic [2:0]         ref_count;
  logic [2:0]         ref_gray;
  logic [3:0]         div_gray;
  logic [4:0]         div_step;
  logic [2:0]         div_index;
  logic               div_moved;
  logic               div_dead;
  logic signed [2:0]  code;
  logic               code_both;
  logic               in_range;
  logic [5:0]         word_q;
  logic               word_moved;
  logic               load;
  logic               preset;
  logic               entry;
  logic               decision_valid;
  logic               decision_early;
  logic [2:0]         next_state;
  logic signed [3:0]  acq_step;
  logic [7:0]         fraction;
  logic [17:0]        integ;
  logic [5:0]         acq_word;
  logic [5:0]         acq_held;
  logic [3:0]         dac_code;
  logic               dac_wait;
  logic [3:0]         band_q;
  logic               search_start;
  logic [3:0]         search_band;
  logic               search_done;
  logic               search_fail;
  logic [2:0]         search_cause;
  logic [6:0]         run;
  logic               locked;
  logic               loss;
  logic               lock_q;
  logic [4:0]         trim_units;
  logic signed [1:0]  nudge;
  logic signed [1:0]  carry;
  logic               sweep;
  logic signed [13:0] adjust;

  // Assert reset at once, release it on the second reference edge
  reset_sync u_reset (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .rst   (rst)
  );

  // Count reference edges in Gray code for the watchdog
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 3'd1;
      ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
    end
  end

  // Divided-clock domain
  edge_counter u_edges (
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .gray    (div_gray)
  );

  ref_watchdog u_watchdog (
    .div_clk  (div_clk),
    .rst_n    (rst_n),
    .ref_gray (ref_gray),
    .ref_lost (ref_lost)
  );

  // Hold the loop from the moment the reference is lost
  // ref_lost sets the hold without a reference edge, so lock falls at once;
  // the hold clears two reference edges after the watchdog has seen the
  // reference again, which restarts the loop from acquisition. The loop's
  // reset leaves the hold alone, because ref_lost is low in reset and two
  // edges in reset clear it.
  always_ff @(posedge ref_clk or posedge ref_lost) begin
    if (ref_lost)
      hold_sync <= 2'b11;
    else
      hold_sync <= {hold_sync[0], 1'b0};
  end

  assign ref_hold = hold_sync[1];

  div_sampler u_div (
    .clk     (ref_clk),
    .rst     (rst),
    .gray    (div_gray),
    .johnson (div_state),
    .step    (div_step),
    .index   (div_index),
    .moved   (div_moved),
    .dead    (div_dead)
  );

  // Decode the TDC and the sampler without a register
  // Both settle within a few nanoseconds of the reference edge and are read
  // at the next one, which is the single cycle of delay in H1 and H2. Their
  // clock-to-output delay after that next edge is the hold margin.
  tdc_decode u_decode (
    .lead (lead),
    .lag  (lag),
    .code (code),
    .both (code_both)
  );

  tdc_range u_range (
    .clk      (ref_clk),
    .rst      (rst),
    .clear    (load),
    .code     (code),
    .both     (code_both),
    .index    (div_index),
    .in_range (in_range)
  );

  sequencer u_sequencer (
    .clk            (ref_clk),
    .rst            (rst),
    .enable         (enable),
    .relock         (relock),
    .search_en      (search_en),
    .code           (code),
    .code_both      (code_both),
    .in_range       (in_range),
    .div_index      (div_index),
    .decision_valid (decision_valid),
    .decision_early (decision_early),
    .reversals_a    (reversals_a),
    .reversals_b    (reversals_b),
    .reversals_c    (reversals_c),
    .dwell_a        (dwell_a),
    .dwell_b        (dwell_b),
    .dwell_c        (dwell_c),
    .div_moved      (div_moved),
    .div_dead       (div_dead),
    .ref_hold       (ref_hold),
    .search_done    (search_done),
    .search_fail    (search_fail),
    .search_cause   (search_cause),
    .loss           (loss),
    .locked         (locked),
    .lock_hold      (lock_hold),
    .state          (state),
    .next_state     (next_state),
    .load           (load),
    .preset         (preset),
    .entry          (entry),
    .search_start   (search_start),
    .run            (run),
    .dco_dead       (dco_dead),
    .band_fail      (band_fail),
    .fail_cause     (fail_cause),
    .timeout        (timeout),
    .timeout_gear   (timeout_gear),
    .timeouts       (timeouts),
    .sweep          (sweep)
  );

  band_search u_search (
    .clk   (ref_clk),
    .rst   (rst),
    .start (search_start),
    .abort (state != SEARCH),
    .step  (div_step),
    .band  (search_band),
    .done  (search_done),
    .fail  (search_fail),
    .cause (search_cause)
  );

  acq_filter u_acq (
    .clk         (ref_clk),
    .rst         (rst),
    .load        (load),
    .load_word   (acq_cfg),
    .run         (state >= ACQUIRE && state <= TRACK),
    .gears       (state > ACQUIRE && state <= TRACK),
    .fine        (state > GEAR_A && state <= TRACK),
    .code        (code),
    .offset      (acq_step),
    .nudge       (sweep ? 2'sd1 : state == GEAR_A ? carry : nudge),
    .alpha_shift (acq_alpha_shift),
    .beta_shift  (acq_beta_shift),
    .word        (acq_word),
    .held        (acq_held),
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
    .entry          (entry),
    .adjust         (adjust),
    .integ_cfg      (integ_cfg),
    .ratio          (ratio_cfg),
    .fraction       (fraction),
    .step_a         (step_a),
    .held           (acq_held),
    .alpha_shift_a  (alpha_shift_a),
    .alpha_shift_b  (alpha_shift_b),
    .alpha_shift_c  (alpha_shift_c),
    .alpha_shift_t  (alpha_shift_t),
    .acq_step       (acq_step),
    .carry          (carry),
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

  // Watch the acquisition word for the lock window
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst)
      word_q <= '0;
    else
      word_q <= acq_word;
  end

  assign word_moved = acq_word != word_q;

  lock_detect u_lock (
    .clk        (ref_clk),
    .rst        (rst),
    .tracking   (state == TRACK),
    .ref_hold   (ref_hold),
    .code       (code),
    .in_range   (in_range),
    .word_moved (word_moved),
    .run        (run),
    .rail       (integ_rail || dsm_clamped),
    .lock_hold  (lock_hold),
    .lock_run   (lock_run),
    .loss_run   (loss_run),
    .locked     (locked),
    .loss       (loss)
  );

  recentre u_recentre (
    .clk    (ref_clk),
    .rst    (rst),
    .enable (recentre_en && locked && state == TRACK),
    .integ  (integ),
    .ratio  (ratio_cfg),
    .word   (acq_word),
    .units  (trim_units),
    .nudge  (nudge),
    .adjust (adjust),
    .busy   (recentring)
  );

  // Drop lock without waiting for a reference edge
  // The state term drops lock at the edge where the core leaves tracking, when
  // the codes change, rather than one edge later with the detector.
  assign lock = locked && !ref_hold && state == TRACK;

  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst)
      lock_q <= 1'b0;
    else
      lock_q <= lock;
  end

  assign lock_rise = lock && !lock_q;
  assign lock_fall = !lock && lock_q;

  // Keep the band from configuration or from the search
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst)
      band_q <= '0;
    else if (load)
      band_q <= band_cfg;
    else if (state == SEARCH && search_done)
      band_q <= search_band;
  end

  // Hold the DCO at the configured codes while the loop is in Start
  // The oscillator keeps running through a reset, so a fast relock starts
  // from settled bank and DAC voltages rather than from code zero. The search
  // drives the bank for as long as the state is SEARCH, the cycle that ends it
  // included, because band_q takes its result only at the next edge.
  assign band = load ? band_cfg : state == SEARCH ? search_band : band_q;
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

  // Drive the trim bank as a thermometer
  always_comb begin
    for (int i = 0; i < 16; i++)
      trim[i] = trim_units > 5'(i);
  end

  // Enable the analog proportional paths by gear
  // The enables follow the next state, so that a gear's latch-driven varactor
  // acts in the gear's first cycle. Registered from the state, they lagged one
  // reference cycle, and the first decision of every gear went unanswered.
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      gear <= '0;
      beta <= '0;
    end else begin
      gear <= {next_state == GEAR_C, next_state == GEAR_B};
      beta <= (next_state == TRACK) ? units : 4'd0;
    end
  end

  assign integ_word = integ;

endmodule
