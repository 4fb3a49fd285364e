// Trisco logic top

module trisco_logic (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic [3:0]  div_state,
  input  logic        early,
  input  logic        late,
  input  logic [2:0]  lead,
  input  logic [2:0]  lag,

  output logic [3:0]  band,
  output logic [5:0]  acq,
  output logic [15:0] trim,
  output logic [1:0]  gear,
  output logic [3:0]  beta,
  output logic [3:0]  dac,
  output logic        bias_en,
  output logic        lock,
  output logic        irq
);

  localparam int CONFIG_BITS = 4 + 4 + 17 + 31 + 24 + 24 + 22;
  localparam int EVENT_BITS  = 11;
  localparam int WARM_CYCLES = 16;

  // Reset values of the loop settings, the shipped configuration
  // The path is from the repository's root, so every tool is run from there
  // or given it as an include folder.
  /* verilator lint_off UNUSEDPARAM */
  `include "rtl/trisco_defaults.svh"
  /* verilator lint_on UNUSEDPARAM */

  // Pack the settings that the core uses, leaving reserved bits out
  function automatic logic [CONFIG_BITS-1:0] pack(
      input logic [4:0] ctrl_word, input logic [3:0] band_word, input logic [21:0] acq_word,
      input logic [31:0] bb_word, input logic [23:0] gears_word, input logic [23:0] reversals_word,
      input logic [30:0] lock_word);
    logic unused_bits;
    unused_bits = &{1'b0, ctrl_word[1], acq_word[15:14], acq_word[11], acq_word[7:6], bb_word[23],
                    lock_word[23:22], lock_word[15:9]};
    return {ctrl_word[4:2], ctrl_word[0], band_word, acq_word[21:16], acq_word[13:12], acq_word[10:8],
            acq_word[5:0], bb_word[31:24], bb_word[22:0], gears_word, reversals_word, lock_word[30:24],
            lock_word[21:16], lock_word[8:0]};
  endfunction

  // The reference domain starts from the same values, so the banks sit at the
  // configured codes from reset, before the first word has crossed. The top
  // bit numbers the words, so that the core can report which one it acts on.
  localparam logic [CONFIG_BITS:0] CONFIG_RESET = {1'b0, pack(CTRL_RESET, BAND_RESET, ACQ_COEF_RESET,
                                                              BB_COEF_RESET, GEARS_RESET, REVERSALS_RESET,
                                                              LOCK_CFG_RESET)};

  logic                   rst_pclk;
  logic                   rst_ref;
  logic                   rst_warm;
  logic                   rst_pclk_n;
  logic                   rst_ref_n;
  logic                   rst_warm_n;

  logic [4:0]             ctrl;
  logic [3:0]             band_reg;
  logic [21:0]            acq_coef;
  logic [31:0]            bb_coef;
  logic [23:0]            gears;
  logic [23:0]            reversals;
  logic [30:0]            lock_cfg;
  logic                   config_send;
  logic                   config_busy;
  logic                   config_taken;
  logic                   config_number;
  logic [CONFIG_BITS:0]   config_pclk;
  logic [CONFIG_BITS:0]   config_ref;
  logic                   number_ref;
  logic                   number_seen;
  logic                   number_acted;

  logic                   enable_cfg;
  logic                   search_en;
  logic                   relock;
  logic                   recentre_en;
  logic [3:0]             band_cfg;
  logic [5:0]             acq_cfg;
  logic [2:0]             acq_alpha_shift;
  logic [1:0]             acq_beta_shift;
  logic [5:0]             ratio_cfg;
  logic [15:0]            alpha_shifts;
  logic [3:0]             units;
  logic [2:0]             step_a;
  logic [7:0]             integ_cfg;
  logic [23:0]            dwells;
  logic [23:0]            reversals_ref;
  logic [8:0]             lock_hold;
  logic [5:0]             lock_run;
  logic [6:0]             loss_run;

  logic [4:0]             warm_count;
  logic                   warm;
  logic                   enable;

  logic                   ref_lost;
  logic                   dco_dead;
  logic                   band_fail;
  logic [2:0]             fail_cause;
  logic                   timeout;
  logic [1:0]             timeout_gear;
  logic [1:0]             timeouts;
  logic [17:0]            integ_word;
  logic [2:0]             state;
  logic                   recentring;
  logic                   core_lock;
  logic                   lock_rise;
  logic                   lock_fall;
  logic                   integ_rail;
  logic                   dsm_clamped;
  logic                   unused;
  logic [4:0]             trim_units;
  logic                   status_clear;
  logic                   lock_ref;
  logic                   enable_ref;

  logic [3:0]             status_ref;
  logic [3:0]             status_pclk;
  logic [EVENT_BITS-1:0]  events_ref;
  logic [EVENT_BITS-1:0]  events_sent;
  logic                   events_send;
  logic                   events_busy;
  logic [EVENT_BITS-1:0]  events_pclk;
  logic [1:0]             timeouts_q;
  logic                   config_pending;

  logic [48:0]            codes_ref;
  logic [48:0]            codes_pclk;
  logic                   snap_start;
  logic                   snap_done;
  logic                   snap_timed_out;

  // Reset each domain
  // The warm-up reset follows bias_en, so the loop waits for the reference
  // buffer again whenever the bias has been off.
  reset_sync u_reset_pclk (.clk(pclk),    .rst_n(presetn), .rst(rst_pclk));
  reset_sync u_reset_ref  (.clk(ref_clk), .rst_n(presetn), .rst(rst_ref));
  reset_sync u_reset_warm (.clk(ref_clk), .rst_n(bias_en), .rst(rst_warm));

  assign rst_pclk_n = !rst_pclk;
  assign rst_ref_n  = !rst_ref;
  assign rst_warm_n = !rst_warm;

  apb_regs #(
    .CTRL_RESET      (CTRL_RESET),
    .BAND_RESET      (BAND_RESET),
    .ACQ_COEF_RESET  (ACQ_COEF_RESET),
    .BB_COEF_RESET   (BB_COEF_RESET),
    .GEARS_RESET     (GEARS_RESET),
    .REVERSALS_RESET (REVERSALS_RESET),
    .LOCK_CFG_RESET  (LOCK_CFG_RESET)
  ) u_regs (
    .pclk           (pclk),
    .rst_n          (rst_pclk_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .ctrl           (ctrl),
    .band           (band_reg),
    .acq_coef       (acq_coef),
    .bb_coef        (bb_coef),
    .gears          (gears),
    .reversals      (reversals),
    .lock_cfg       (lock_cfg),
    .config_send    (config_send),
    .config_busy    (config_busy),
    .config_pending (config_pending),
    .lock           (status_pclk[0]),
    .ref_lost       (status_pclk[1]),
    .running        (status_pclk[2]),
    .recentring     (status_pclk[3]),
    .band_fail      (events_pclk[9]),
    .fail_cause     (events_pclk[8:6]),
    .dco_dead       (events_pclk[5]),
    .timeout        (events_pclk[4]),
    .timeout_gear   (events_pclk[3:2]),
    .timeout_event  (events_pclk[1:0] != timeouts_q),
    .snap_start     (snap_start),
    .snap_done      (snap_done),
    .snap_timed_out (snap_timed_out),
    .snap_data      (codes_pclk),
    .bias_en        (bias_en),
    .irq            (irq)
  );

  // Post the configuration to the reference domain
  // Each word carries the number it will have once taken, alternately 0 and 1.
  assign config_taken = config_send && !config_busy;
  assign config_pclk  = {config_number ^ config_taken, pack(ctrl, band_reg, acq_coef, bb_coef, gears, reversals,
                                                              lock_cfg)};

  always_ff @(posedge pclk or negedge rst_pclk_n) begin
    if (!rst_pclk_n)
      config_number <= 1'b0;
    else if (config_taken)
      config_number <= !config_number;
  end

  toggle_sync #(.WIDTH(CONFIG_BITS + 1), .RESET(CONFIG_RESET)) u_config (
    .src_clk    (pclk),
    .src_rst_n  (rst_pclk_n),
    .send       (config_send),
    .src_data   (config_pclk),
    .busy       (config_busy),
    .dst_clk    (ref_clk),
    .dst_rst_n  (rst_ref_n),
    .dst_data   (config_ref)
  );

  assign {number_ref, recentre_en, relock, search_en, enable_cfg, band_cfg, ratio_cfg, acq_beta_shift,
          acq_alpha_shift, acq_cfg, integ_cfg, step_a, units, alpha_shifts, dwells, reversals_ref, loss_run,
          lock_run, lock_hold} = config_ref;

  // Wait for the reference buffer to settle
  // Its AC coupling moves the edge for about 100 ns after the reference
  // appears, so the loop starts only after 16 reference cycles.
  always_ff @(posedge ref_clk or negedge rst_warm_n) begin
    if (!rst_warm_n)
      warm_count <= '0;
    else if (!warm_count[4])
      warm_count <= warm_count + 5'd1;
  end

  assign warm   = warm_count == 5'(WARM_CYCLES);
  assign enable = enable_cfg && warm;

  trisco_core u_core (
    .ref_clk         (ref_clk),
    .rst_n           (presetn),
    .early           (early),
    .late            (late),
    .lead            (lead),
    .lag             (lag),
    .div_clk         (div_clk),
    .div_state       (div_state),
    .enable          (enable),
    .search_en       (search_en),
    .recentre_en     (recentre_en),
    .relock          (relock),
    .band_cfg        (band_cfg),
    .acq_cfg         (acq_cfg),
    .integ_cfg       (integ_cfg),
    .ratio_cfg       (ratio_cfg),
    .acq_alpha_shift (acq_alpha_shift),
    .acq_beta_shift  (acq_beta_shift),
    .step_a          (step_a),
    .alpha_shift_a   (alpha_shifts[3:0]),
    .alpha_shift_b   (alpha_shifts[7:4]),
    .alpha_shift_c   (alpha_shifts[11:8]),
    .alpha_shift_t   (alpha_shifts[15:12]),
    .units           (units),
    .reversals_a     (reversals_ref[7:0]),
    .reversals_b     (reversals_ref[15:8]),
    .reversals_c     (reversals_ref[23:16]),
    .dwell_a         (dwells[7:0]),
    .dwell_b         (dwells[15:8]),
    .dwell_c         (dwells[23:16]),
    .lock_hold       (lock_hold),
    .lock_run        (lock_run),
    .loss_run        (loss_run),
    .band            (band),
    .acq             (acq),
    .gear            (gear),
    .beta            (beta),
    .dac             (dac),
    .trim            (trim),
    .lock            (core_lock),
    .lock_rise       (lock_rise),
    .lock_fall       (lock_fall),
    .state           (state),
    .integ_rail      (integ_rail),
    .dsm_clamped     (dsm_clamped),
    .integ_word      (integ_word),
    .ref_lost        (ref_lost),
    .dco_dead        (dco_dead),
    .band_fail       (band_fail),
    .fail_cause      (fail_cause),
    .timeout         (timeout),
    .timeout_gear    (timeout_gear),
    .timeouts        (timeouts),
    .recentring      (recentring)
  );

  // Drop lock as soon as the loop is disabled or the bias goes off
  // With the bias off the reference and the DCO stop together, so the core's
  // own watchdog, clocked by the divided DCO, cannot see the reference go.
  // On a disable the core puts its start codes on the banks one edge before
  // its own flag falls.
  assign lock = core_lock && enable;

  // Register lock and enable before their synchronisers
  // Both are gates of several flops, which can glitch. Without a reference
  // or bias there is no edge to drop lock, so its clear acts at once. The
  // clear releases with lock already low, because the core holds the loop for
  // two reference edges after ref_lost falls.
  assign status_clear = rst_warm || ref_lost;

  always_ff @(posedge ref_clk or posedge status_clear) begin
    if (status_clear)
      lock_ref <= 1'b0;
    else
      lock_ref <= lock;
  end

  always_ff @(posedge ref_clk or posedge rst_warm) begin
    if (rst_warm)
      enable_ref <= 1'b0;
    else
      enable_ref <= enable;
  end

  // Synchronise the status bits to pclk
  assign status_ref = {recentring, enable_ref, ref_lost, lock_ref};

  sync2 #(.WIDTH(4)) u_status (
    .clk   (pclk),
    .rst_n (rst_pclk_n),
    .d     (status_ref),
    .q     (status_pclk)
  );

  // Report the word that the core has acted on
  // The sequencer clears the last run's flags one edge after enable reaches
  // it, and no earlier than the warm-up allows, so the number is passed on
  // two edges after the word lands.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      number_seen  <= 1'b0;
      number_acted <= 1'b0;
    end else begin
      number_seen <= number_ref;
      if (!enable_cfg || warm)
        number_acted <= number_seen;
    end
  end

  // Send the failures and time-outs with their causes as one word
  // A handshake keeps each cause with its flag. timeouts counts every
  // time-out, so that one after another still raises an interrupt.
  assign events_ref  = {number_acted, band_fail, fail_cause, dco_dead, timeout, timeout_gear, timeouts};
  assign events_send = events_ref != events_sent;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      events_sent <= '0;
    else if (events_send && !events_busy)
      events_sent <= events_ref;
  end

  toggle_sync #(.WIDTH(EVENT_BITS)) u_events (
    .src_clk   (ref_clk),
    .src_rst_n (rst_ref_n),
    .send      (events_send),
    .src_data  (events_ref),
    .busy      (events_busy),
    .dst_clk   (pclk),
    .dst_rst_n (rst_pclk_n),
    .dst_data  (events_pclk)
  );

  always_ff @(posedge pclk or negedge rst_pclk_n) begin
    if (!rst_pclk_n)
      timeouts_q <= '0;
    else
      timeouts_q <= events_pclk[1:0];
  end

  // Keep PENDING until the core reports the last word taken
  assign config_pending = events_pclk[10] != config_number;

  // Leave the spare core flags unconnected
  assign unused = &{1'b0, lock_rise, lock_fall, integ_rail, dsm_clamped};

  // Snapshot the codes for CODES and INTEG
  // Count the trim bank's thermometer units
  always_comb begin
    trim_units = '0;
    for (int i = 0; i < 16; i++)
      trim_units = trim_units + 5'(trim[i]);
  end

  assign codes_ref = {integ_word, 3'd0, state, beta, gear, trim_units, dac, acq, band};

  snapshot #(.WIDTH(49), .TIMEOUT(64)) u_snapshot (
    .src_clk   (ref_clk),
    .src_rst_n (rst_ref_n),
    .src_data  (codes_ref),
    .dst_clk   (pclk),
    .dst_rst_n (rst_pclk_n),
    .start     (snap_start),
    .done      (snap_done),
    .timed_out (snap_timed_out),
    .dst_data  (codes_pclk)
  );

endmodule
