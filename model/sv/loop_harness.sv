// Loop model around the logic core

`timescale 1ns / 1fs

module loop_harness;

  import model_params::*;

  // Run settings
  string  params_file;
  string  trace_file;
  int     cycles = 3000;
  int     reset_cycles = 3;
  int     after_lock = -1;
  longint seed = 1;
  int     noisy = 1;
  real    initial_phase = 0.0;
  real    drift_offset = 0.0;
  int     drift_state = 0;
  real    ramp_rate = 0.0;
  int     ramp_start = 0;
  int     ramp_cycles = 0;
  real    ripple_amplitude = 0.0;
  real    ripple_frequency = 10e6;
  real    modulation_amplitude = 0.0;
  real    modulation_frequencies[16];
  int     modulation_start = 0;
  int     modulation_cycles = 0;
  int     modulation_count = 0;
  real    phase_step = 0.0;
  int     phase_step_cycle = -1;
  real    div_delay_extra = 0.0;
  real    lock_bound = 0.25;
  int     ripple_paths = 3;
  int     hold_state = 0;
  int     hold_cycles = 0;
  int     through_logic = 0;
  real    pclk_period = 10.0;
  real    pclk_phase = 0.0;
  real    release_time = 25.0;

  // Core configuration
  int enable = 1;
  int search_en = 0;
  int recentre_en = 0;
  int relock = 0;
  int band_cfg = 8;
  int acq_cfg = 32;
  int integ_cfg = 128;
  int ratio_cfg = 43;
  int acq_alpha_shift = 3;
  int acq_beta_shift = 2;
  int step_a = 3;
  int alpha_a = 3;
  int alpha_b = 5;
  int alpha_c = 8;
  int alpha_t = 9;
  int units_cfg = 8;
  int reversals_a = 16;
  int reversals_b = 16;
  int reversals_c = 16;
  int dwell_a = 200;
  int dwell_b = 200;
  int dwell_c = 200;
  int lock_hold = 336;
  int lock_run = 32;
  int loss_run = 64;
  int ref_stop = -1;
  int ref_stop_cycles = 0;

  // Signals between the blocks
  logic       ref_clk;
  logic       rst_n = 1'b0;
  logic       early;
  logic       late;
  logic [2:0] lead;
  logic [2:0] lag;
  logic       div_clk;
  logic [3:0] div_state;
  logic       div_clk_model;
  logic [3:0] div_state_model;
  logic       early_model;
  logic       late_model;
  logic [3:0] band;
  logic [5:0] acq;
  logic [1:0] gear;
  logic [3:0] units;
  logic [3:0] dac;
  logic [15:0] trim;
  logic       lock;
  logic       lock_rise;
  logic       lock_fall;
  logic [2:0] state;
  logic       integ_rail;
  logic       dsm_clamped;
  logic [17:0] integ_word;
  logic       ref_lost;
  logic       dco_dead;
  logic       band_fail;
  logic [2:0] fail_cause;
  logic       timeout;
  logic [1:0] timeout_gear;
  logic [1:0] timeouts;
  logic       recentring;
  logic [3:0] core_band;
  logic [5:0] core_acq;
  logic [1:0] core_gear;
  logic [3:0] core_units;
  logic [3:0] core_dac;
  logic [15:0] core_trim;
  logic       core_lock;
  logic [2:0] core_state;
  logic       core_dsm_clamped;
  logic       core_timeout;
  logic       core_band_fail;
  int         tdc_code;
  real        ref_edge;
  int         ref_count;
  real        drift = 0.0;
  real        ripple_on_amplitude = 0.0;
  real        modulation_on = 0.0;
  real        modulation_frequency = 0.0;
  logic       ref_stopped = 1'b0;
  int         held_cycles = 0;
  logic       holding;
  logic [7:0] reversals_a_in;
  logic [7:0] reversals_b_in;
  logic [7:0] reversals_c_in;

  // Read the plusargs and parameters before any model starts
  initial begin
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "no +params=FILE given");
    load(params_file);
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    void'($value$plusargs("after_lock=%d", after_lock));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noisy=%d", noisy));
    void'($value$plusargs("initial_phase=%f", initial_phase));
    void'($value$plusargs("drift=%f", drift_offset));
    void'($value$plusargs("drift_state=%d", drift_state));
    void'($value$plusargs("ramp_rate=%f", ramp_rate));
    void'($value$plusargs("ramp_start=%d", ramp_start));
    void'($value$plusargs("ramp_cycles=%d", ramp_cycles));
    void'($value$plusargs("ripple=%f", ripple_amplitude));
    void'($value$plusargs("ripple_frequency=%f", ripple_frequency));
    void'($value$plusargs("modulation=%f", modulation_amplitude));
    void'($value$plusargs("modulation_start=%d", modulation_start));
    void'($value$plusargs("modulation_cycles=%d", modulation_cycles));
    for (int i = 0; i < 16; i++)
      if ($value$plusargs($sformatf("modulation_frequency%0d=%%f", i), modulation_frequencies[i]))
        modulation_count = i + 1;
    void'($value$plusargs("phase_step=%f", phase_step));
    void'($value$plusargs("phase_step_cycle=%d", phase_step_cycle));
    void'($value$plusargs("div_delay_extra=%f", div_delay_extra));
    void'($value$plusargs("lock_bound=%f", lock_bound));
    void'($value$plusargs("ripple_paths=%d", ripple_paths));
    void'($value$plusargs("hold_state=%d", hold_state));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("through_logic=%d", through_logic));
    void'($value$plusargs("pclk_period=%f", pclk_period));
    void'($value$plusargs("pclk_phase=%f", pclk_phase));
    void'($value$plusargs("release=%f", release_time));

    void'($value$plusargs("enable=%d", enable));
    void'($value$plusargs("search_en=%d", search_en));
    void'($value$plusargs("recentre_en=%d", recentre_en));
    void'($value$plusargs("relock=%d", relock));
    void'($value$plusargs("band=%d", band_cfg));
    void'($value$plusargs("acq=%d", acq_cfg));
    void'($value$plusargs("integ=%d", integ_cfg));
    void'($value$plusargs("ratio=%d", ratio_cfg));
    void'($value$plusargs("acq_alpha_shift=%d", acq_alpha_shift));
    void'($value$plusargs("acq_beta_shift=%d", acq_beta_shift));
    void'($value$plusargs("step_a=%d", step_a));
    void'($value$plusargs("alpha_a=%d", alpha_a));
    void'($value$plusargs("alpha_b=%d", alpha_b));
    void'($value$plusargs("alpha_c=%d", alpha_c));
    void'($value$plusargs("alpha_t=%d", alpha_t));
    void'($value$plusargs("units=%d", units_cfg));
    void'($value$plusargs("reversals_a=%d", reversals_a));
    void'($value$plusargs("reversals_b=%d", reversals_b));
    void'($value$plusargs("reversals_c=%d", reversals_c));
    void'($value$plusargs("dwell_a=%d", dwell_a));
    void'($value$plusargs("dwell_b=%d", dwell_b));
    void'($value$plusargs("dwell_c=%d", dwell_c));
    void'($value$plusargs("lock_hold=%d", lock_hold));
    void'($value$plusargs("lock_run=%d", lock_run));
    void'($value$plusargs("loss_run=%d", loss_run));
    void'($value$plusargs("ref_stop=%d", ref_stop));
    void'($value$plusargs("ref_stop_cycles=%d", ref_stop_cycles));

    // Widen the divider delay for placement cases
    div_delay = div_delay + div_delay_extra;

    // Keep only the ripple paths asked for: 1 the DCO's pushing, 2 the reference path
    if ((ripple_paths & 1) == 0)
      push_ripple = 0.0;
    if ((ripple_paths & 2) == 0)
      ref_path_sens = 0.0;
    ripple_on_amplitude = ripple_amplitude;
    if (drift_state == 0)
      drift = drift_offset;
  end

  // Hold a gear for its first cycles by asking the most reversals the count can reach
  assign holding = hold_state != 0 && held_cycles < hold_cycles;

  always_comb begin
    reversals_a_in = (holding && hold_state == 2) ? 8'd255 : 8'(reversals_a);
    reversals_b_in = (holding && hold_state == 3) ? 8'd255 : 8'(reversals_b);
    reversals_c_in = (holding && hold_state == 4) ? 8'd255 : 8'(reversals_c);
  end

  reference_model u_ref (
    .phase_amplitude (modulation_on),
    .phase_frequency (modulation_frequency),
    .stopped         (ref_stopped),
    .ref_clk         (ref_clk),
    .edge_time       (ref_edge),
    .edge_count      (ref_count)
  );

  ripple_model u_ripple (
    .amplitude (ripple_on_amplitude),
    .frequency (ripple_frequency)
  );

  dac_model u_dac (
    .code (dac)
  );

  dco_model u_dco (
    .ref_clk       (ref_clk),
    .band          (band),
    .acq           (acq),
    .trim          ($countones(trim)),
    .trim_max      (16),
    .early         (early_model),
    .gear          (gear),
    .units         (units),
    .drift         (drift),
    .initial_phase (initial_phase)
  );

  divider_model u_div (
    .div_clk   (div_clk_model),
    .div_state (div_state_model)
  );

  tdc_model u_tdc (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .lead    (lead),
    .lag     (lag),
    .code    (tdc_code)
  );

  sampler_model u_sampler (
    .ref_clk (ref_clk),
    .seed    (seed),
    .noisy   (noisy != 0),
    .early   (early_model),
    .late    (late_model)
  );

  trisco_core u_core (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n && through_logic == 0),
    .early           (early),
    .late            (late),
    .lead            (lead),
    .lag             (lag),
    .div_clk         (div_clk),
    .div_state       (div_state),
    .enable          (enable != 0),
    .search_en       (search_en != 0),
    .recentre_en     (recentre_en != 0),
    .relock          (relock != 0),
    .band_cfg        (4'(band_cfg)),
    .acq_cfg         (6'(acq_cfg)),
    .integ_cfg       (8'(integ_cfg)),
    .ratio_cfg       (6'(ratio_cfg)),
    .acq_alpha_shift (3'(acq_alpha_shift)),
    .acq_beta_shift  (2'(acq_beta_shift)),
    .step_a          (3'(step_a)),
    .alpha_shift_a   (4'(alpha_a)),
    .alpha_shift_b   (4'(alpha_b)),
    .alpha_shift_c   (4'(alpha_c)),
    .alpha_shift_t   (4'(alpha_t)),
    .units           (4'(units_cfg)),
    .reversals_a     (reversals_a_in),
    .reversals_b     (reversals_b_in),
    .reversals_c     (reversals_c_in),
    .dwell_a         (8'(dwell_a)),
    .dwell_b         (8'(dwell_b)),
    .dwell_c         (8'(dwell_c)),
    .lock_hold       (9'(lock_hold)),
    .lock_run        (6'(lock_run)),
    .loss_run        (7'(loss_run)),
    .band            (core_band),
    .acq             (core_acq),
    .gear            (core_gear),
    .beta            (core_units),
    .dac             (core_dac),
    .trim            (core_trim),
    .lock            (core_lock),
    .lock_rise       (lock_rise),
    .lock_fall       (lock_fall),
    .state           (core_state),
    .integ_rail      (integ_rail),
    .dsm_clamped     (core_dsm_clamped),
    .integ_word      (integ_word),
    .ref_lost        (ref_lost),
    .dco_dead        (dco_dead),
    .band_fail       (core_band_fail),
    .fail_cause      (fail_cause),
    .timeout         (core_timeout),
    .timeout_gear    (timeout_gear),
    .timeouts        (timeouts),
    .recentring      (recentring)
  );

  // IP top with its APB block, for runs from presetn
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        bias_en;
  logic        irq;
  logic        bias_up = 1'b0;
  logic        dco_on;
  logic [3:0]  logic_band;
  logic [5:0]  logic_acq;
  logic [15:0] logic_trim;
  logic [1:0]  logic_gear;
  logic [3:0]  logic_units;
  logic [3:0]  logic_dac;
  logic        logic_lock;

  trisco_logic u_logic (
    .pclk      (pclk),
    .presetn   (presetn),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .div_state (div_state),
    .early     (early),
    .late      (late),
    .lead      (lead),
    .lag       (lag),
    .band      (logic_band),
    .acq       (logic_acq),
    .trim      (logic_trim),
    .gear      (logic_gear),
    .beta      (logic_units),
    .dac       (logic_dac),
    .bias_en   (bias_en),
    .lock      (logic_lock),
    .irq       (irq)
  );

  // Drive the models from whichever logic runs
  always_comb begin
    if (through_logic != 0) begin
      band        = logic_band;
      acq         = logic_acq;
      trim        = logic_trim;
      gear        = logic_gear;
      units       = logic_units;
      dac         = logic_dac;
      lock        = logic_lock;
      state       = u_logic.state;
      dsm_clamped = u_logic.dsm_clamped;
      timeout     = u_logic.timeout;
      band_fail   = u_logic.band_fail;
    end else begin
      band        = core_band;
      acq         = core_acq;
      trim        = core_trim;
      gear        = core_gear;
      units       = core_units;
      dac         = core_dac;
      lock        = core_lock;
      state       = core_state;
      dsm_clamped = core_dsm_clamped;
      timeout     = core_timeout;
      band_fail   = core_band_fail;
    end
  end

  // Start the bias when CTRL enables it
  // The DCO and the reference buffer's output stay off until the tails carry
  // their current, bias_start after bias_en.
  always @(posedge bias_en) begin
    $display("model: bias enabled at %.6e s", now_seconds());
    #(bias_start * 1e9);
    if (bias_en) begin
      bias_up = 1'b1;
      $display("model: bias started at %.6e s", now_seconds());
    end
  end

  always @(negedge bias_en)
    bias_up = 1'b0;

  assign dco_on = through_logic == 0 || bias_up;

  // Hold the divider and the latch while the DCO is off
  always @(dco_on, div_clk_model, div_state_model, early_model, late_model)
    if (dco_on) begin
      div_clk   = div_clk_model;
      div_state = div_state_model;
      early     = early_model;
      late      = late_model;
    end

  initial begin
    div_clk   = 1'b0;
    div_state = 4'b0000;
    early     = 1'b0;
    late      = 1'b0;
  end

  // Clock the bus and release presetn, in runs through the top only
  real release_seconds = -1.0;

  initial begin
    #0.1;
    if (through_logic != 0) begin
      #(pclk_phase);
      fork
        forever begin
          #(pclk_period / 2.0);
          pclk = !pclk;
        end
        begin
          #(release_time - pclk_phase);
          presetn = 1'b1;
          release_seconds = now_seconds();
          $display("model: presetn released at %.6e s", release_seconds);
        end
      join_none
    end
  end

  // Hand each pclk edge to the C driver, which returns the next bus state
  import "DPI-C" context function void model_driver_cycle(
    input int prdata, input bit pready, input bit pslverr,
    output bit psel, output bit penable, output bit pwrite, output int paddr, output int pwdata,
    output bit finished);

  bit next_psel;
  bit next_penable;
  bit next_pwrite;
  int next_paddr;
  int next_pwdata;
  bit driver_done;

  always @(posedge pclk)
    if (presetn) begin
      model_driver_cycle(prdata, pready, pslverr, next_psel, next_penable, next_pwrite, next_paddr,
                         next_pwdata, driver_done);
      psel    <= next_psel;
      penable <= next_penable;
      pwrite  <= next_pwrite;
      paddr   <= 8'(next_paddr);
      pwdata  <= next_pwdata;
    end

  // Report the settings that the core acts on, once the loop is enabled
  bit settings_shown = 0;

  always @(posedge ref_clk)
    if (through_logic != 0 && !settings_shown && u_logic.enable) begin
      settings_shown = 1;
      $display("model: core settings search_en=%0d recentre_en=%0d relock=%0d band=%0d acq=%0d integ=%0d ratio=%0d acq_alpha_shift=%0d acq_beta_shift=%0d step_a=%0d alpha_a=%0d alpha_b=%0d alpha_c=%0d alpha_t=%0d units=%0d reversals_a=%0d reversals_b=%0d reversals_c=%0d dwell_a=%0d dwell_b=%0d dwell_c=%0d lock_hold=%0d lock_run=%0d loss_run=%0d",
               u_logic.search_en, u_logic.recentre_en, u_logic.relock, u_logic.band_cfg, u_logic.acq_cfg,
               u_logic.integ_cfg, u_logic.ratio_cfg, u_logic.acq_alpha_shift, u_logic.acq_beta_shift,
               u_logic.step_a, u_logic.alpha_shifts[3:0], u_logic.alpha_shifts[7:4], u_logic.alpha_shifts[11:8],
               u_logic.alpha_shifts[15:12], u_logic.units, u_logic.reversals_ref[7:0], u_logic.reversals_ref[15:8],
               u_logic.reversals_ref[23:16], u_logic.dwells[7:0], u_logic.dwells[15:8], u_logic.dwells[23:16],
               u_logic.lock_hold, u_logic.lock_run, u_logic.loss_run);
    end

  // End a run whose reference never starts
  always @(ref_count)
    if (ref_count > cycles + 2) begin
      $display("model: the reference stopped before cycle %0d", cycles);
      $display("model: %0d cycles, lock cycle %0d, %0d assertion failures", ref_count, lock_cycle, violations);
      $finish;
    end

  // Stop the reference for a while; the edge count runs on meanwhile
  always @(ref_count, dco_on)
    ref_stopped = !dco_on || (ref_stop >= 0 && ref_count >= ref_stop && ref_count < ref_stop + ref_stop_cycles);

  // Record each reference cycle and run the case's schedule
  // The core's outputs are read before the edge's own updates.
  int  trace = 0;
  int  active = 0;
  int  lock_cycle = -1;
  int  violations = 0;
  bit  drift_started = 0;

  function automatic real wrap(real cycles_in);
    return cycles_in - $floor(cycles_in + 0.5);
  endfunction

  initial begin
    #0.2;
    assert (step_a >= 1 && step_a <= 5)
      else $fatal(1, "gear A step of %0d LSB is outside the core's 1 to 5", step_a);
    if (trace_file != "") begin
      trace = $fopen(trace_file, "w");
      if (trace == 0)
        $fatal(1, "cannot write trace file '%s'", trace_file);
      $fwrite(trace, "cycle,time,phase,modulation,ripple,frequency,state,lock,code,early,band,acq,dac,gear,units,modulation_frequency,trim,timeout,band_fail\n");
    end
  end

  always @(posedge ref_clk) begin
    real now;
    real phase;
    real error;
    int  n;
    now = now_seconds();
    n = ref_count;
    phase = u_dco.phase_at(now) - ratio * n;
    error = wrap(phase);

    if (trace != 0)
      $fwrite(trace, "%0d,%.15e,%.9f,%.6e,%.6e,%.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%.6e,%0d,%0d,%0d\n",
              n, now, phase, now - n / f_ref, u_ripple.value(now, 0.0), u_dco.frequency_at(now),
              state, lock, tdc_code, early, band, acq, dac, gear, units, modulation_frequency,
              $countones(trim), timeout, band_fail);

    // Lock must mean a bounded phase error
    if (lock && (error > lock_bound || error < -lock_bound)) begin
      violations++;
      if (violations <= 10)
        $display("ASSERTION cycle %0d: lock high with the phase %.3f DCO cycles from the decision point",
                 n, error);
    end
    // The clamp flag is registered, so it lags the integrator's preset by a cycle
    active = (state >= 3'd2 && state <= 3'd5) ? active + 1 : 0;
    if (dsm_clamped && active > 2) begin
      violations++;
      if (violations <= 10)
        $display("ASSERTION cycle %0d: DSM input outside its stable range", n);
    end

    if (lock && lock_cycle < 0) begin
      lock_cycle = n;
      $display("model: lock at cycle %0d, %.3f us", n, now * 1e6);
    end

    // Release reset
    if (n == reset_cycles)
      rst_n <= 1'b1;

    // Start the frequency offset with its state
    if (!drift_started && drift_state != 0 && int'(state) == drift_state) begin
      drift_started = 1;
      drift = drift_offset;
    end

    // Count the cycles spent in the held gear
    if (holding && int'(state) == hold_state)
      held_cycles++;

    // Ramp the drift
    if (ramp_rate != 0.0 && n >= ramp_start && n < ramp_start + ramp_cycles)
      drift = drift + ramp_rate / f_ref;

    // Step the phase
    if (n == phase_step_cycle)
      u_dco.shift_phase(phase_step);

    // Step through the modulation frequencies
    if (modulation_count > 0 && n >= modulation_start) begin
      int index;
      index = (n - modulation_start) / modulation_cycles;
      if (index < modulation_count) begin
        modulation_on = modulation_amplitude;
        modulation_frequency = modulation_frequencies[index];
      end else begin
        modulation_on = 0.0;
        modulation_frequency = 0.0;
      end
    end

    if (n >= cycles || (after_lock >= 0 && lock_cycle >= 0 && n >= lock_cycle + after_lock)) begin
      $display("model: %0d cycles, lock cycle %0d, %0d assertion failures", n, lock_cycle, violations);
      if (trace != 0)
        $fclose(trace);
      $finish;
    end
  end

endmodule
