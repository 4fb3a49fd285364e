// Trisco logic testbench around the loop model

`timescale 1ns / 1fs

module trisco_logic_tb;

  import model_params::*;

  `include "rtl/trisco_defaults.svh"

  localparam logic [7:0] ID        = 8'h00;
  localparam logic [7:0] CTRL      = 8'h04;
  localparam logic [7:0] STATUS    = 8'h08;
  localparam logic [7:0] IRQ       = 8'h0C;
  localparam logic [7:0] IRQ_EN    = 8'h10;
  localparam logic [7:0] BAND      = 8'h14;
  localparam logic [7:0] ACQ_COEF  = 8'h18;
  localparam logic [7:0] BB_COEF   = 8'h1C;
  localparam logic [7:0] GEARS     = 8'h20;
  localparam logic [7:0] REVERSALS = 8'h24;
  localparam logic [7:0] LOCK_CFG  = 8'h28;
  localparam logic [7:0] CODES     = 8'h2C;
  localparam logic [7:0] INTEG     = 8'h30;

  localparam logic [31:0] CTRL_ENABLE = 32'h01;
  localparam logic [31:0] CTRL_BIAS   = 32'h02;
  localparam logic [31:0] CTRL_SEARCH = 32'h04;

  localparam logic [31:0] ST_LOCK      = 32'h001;
  localparam logic [31:0] ST_REF_LOST  = 32'h002;
  localparam logic [31:0] ST_BAND_FAIL = 32'h004;
  localparam logic [31:0] ST_DCO_DEAD  = 32'h008;
  localparam logic [31:0] ST_TIMEOUT   = 32'h010;
  localparam logic [31:0] ST_PENDING   = 32'h020;
  localparam logic [31:0] ST_SNAP_OUT  = 32'h040;
  localparam logic [31:0] ST_RUNNING   = 32'h080;

  localparam logic [31:0] IRQ_LOCK      = 32'h01;
  localparam logic [31:0] IRQ_REF_LOST  = 32'h02;
  localparam logic [31:0] IRQ_BAND_FAIL = 32'h04;
  localparam logic [31:0] IRQ_TIMEOUT   = 32'h08;
  localparam logic [31:0] IRQ_DCO_DEAD  = 32'h10;

  localparam int LOCK_POLLS = 100;
  localparam int RELOCK_DELAYS [5] = '{0, 7, 19, 41, 83};
  localparam real EDGE_OFFSETS [4] = '{-0.2, -0.1, 0.1, 0.2};
  localparam int POLL_PAUSE = 20;

  // Bus and logic
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic        ref_clk;
  logic        div_clk;
  logic [3:0]  div_state;
  logic        early;
  logic        late;
  logic [2:0]  lead;
  logic [2:0]  lag;
  logic [3:0]  band;
  logic [5:0]  acq;
  logic [15:0] trim;
  logic [1:0]  gear;
  logic [3:0]  beta;
  logic [3:0]  dac;
  logic        bias_en;
  logic        lock;
  logic        irq;

  // Analog side
  string       params_file;
  real         drift = 0.0;
  bit          ref_on = 1'b1;
  bit          dco_on = 1'b1;
  real         no_modulation = 0.0;
  real         no_ripple = 0.0;
  real         ripple_frequency = 10e6;
  real         no_phase = 0.0;
  logic        ref_stopped;
  logic        div_clk_model;
  logic [3:0]  div_state_model;
  logic        early_model;
  logic        late_model;
  real         ref_edge;
  int          ref_count;
  int          tdc_code;

  int failures = 0;
  int cases = 0;
  int case_failures;
  string failed_cases = "";
  bit driver_mode = 1'b0;

  initial begin
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "no +params=FILE given");
    load(params_file);
    driver_mode = $test$plusargs("driver");
  end

  trisco_logic dut (.*);

  // The reference buffer and the DCO need the bias
  assign ref_stopped = !ref_on || !bias_en;

  reference_model u_ref (
    .phase_amplitude (no_modulation),
    .phase_frequency (no_modulation),
    .stopped         (ref_stopped),
    .ref_clk         (ref_clk),
    .edge_time       (ref_edge),
    .edge_count      (ref_count)
  );

  ripple_model u_ripple (
    .amplitude (no_ripple),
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
    .units         (beta),
    .drift         (drift),
    .initial_phase (no_phase)
  );

  divider_model u_div (
    .div_clk   (div_clk_model),
    .div_state (div_state_model)
  );

  tdc_model u_tdc (
    .ref_clk (ref_clk),
    .div_clk (div_clk_model),
    .lead    (lead),
    .lag     (lag),
    .code    (tdc_code)
  );

  sampler_model u_sampler (
    .ref_clk (ref_clk),
    .seed    (64'd1),
    .noisy   (1'b1),
    .early   (early_model),
    .late    (late_model)
  );

  // Hold the divider and the latch when the DCO stops
  always @(dco_on, bias_en, div_clk_model, div_state_model, early_model, late_model)
    if (dco_on && bias_en) begin
      div_clk   = div_clk_model;
      div_state = div_state_model;
      early     = early_model;
      late      = late_model;
    end

  always #10 pclk = !pclk;

  // Hand each pclk edge to the C driver, which returns the next bus state
  import "DPI-C" context function void driver_cycle(
    input int prdata, input bit pready, input bit pslverr,
    output bit psel, output bit penable, output bit pwrite, output int paddr, output int pwdata,
    output bit finished);

  bit next_psel;
  bit next_penable;
  bit next_pwrite;
  int next_paddr;
  int next_pwdata;
  bit finished;

  always @(posedge pclk)
    if (driver_mode) begin
      driver_cycle(prdata, pready, pslverr, next_psel, next_penable, next_pwrite, next_paddr,
                   next_pwdata, finished);
      psel    <= next_psel;
      penable <= next_penable;
      pwrite  <= next_pwrite;
      paddr   <= 8'(next_paddr);
      pwdata  <= next_pwdata;
      if (finished) $finish;
    end

  // Controls of the analog side for the C driver
  export "DPI-C" function sim_reset;
  export "DPI-C" function sim_reference;
  export "DPI-C" function sim_dco;
  export "DPI-C" function sim_drift;
  export "DPI-C" function sim_irq;
  export "DPI-C" function sim_lock;

  function void sim_reset(input int asserted);
    presetn = asserted == 0;
  endfunction

  function void sim_reference(input int on);
    ref_on = on != 0;
  endfunction

  function void sim_dco(input int on);
    dco_on = on != 0;
  endfunction

  function void sim_drift(input real hertz);
    drift = hertz;
  endfunction

  function int sim_irq();
    return int'(irq);
  endfunction

  function int sim_lock();
    return int'(lock);
  endfunction

  // Offset every band beyond the acquisition reach of 32 f_ref
  // The search starts at band 8, so the side is chosen that keeps band 8
  // within the span the DCO model was fitted over: every band too fast
  // fails at the low end of the bands, every band too slow at the high end.
  localparam real BEYOND_REACH = 80e6;

  export "DPI-C" function sim_band_fail_drift;
  export "DPI-C" function sim_band_fail_cause;

  function real sim_band_fail_drift();
    real too_fast;
    too_fast = ratio * f_ref - f_band[0] + BEYOND_REACH;
    if (f_band[8] + too_fast <= f_band[15] + 31.0 * k_acq)
      return too_fast;
    return ratio * f_ref - f_band[15] - BEYOND_REACH;
  endfunction

  function int sim_band_fail_cause();
    return sim_band_fail_drift() > 0.0 ? 2 : 3;
  endfunction

  // Count reference edges with lock high and the phase off the decision point
  // A quarter DCO cycle is the model's own bound for a locked loop.
  localparam real LOCK_BOUND = 0.25;

  int lock_violations = 0;

  always @(posedge ref_clk) begin
    real phase;
    phase = u_dco.phase_at(now_seconds()) - ratio * ref_count;
    phase = phase - $floor(phase + 0.5);
    if (lock && (phase > LOCK_BOUND || phase < -LOCK_BOUND)) begin
      lock_violations++;
      if (lock_violations <= 5)
        $display("  lock high at reference edge %0d with the phase %.3f DCO cycles off, state %0d, enable %0d",
                 ref_count, phase, dut.state, dut.enable);
    end
  end

  // Watch lock and running on their way to the synchronisers
  // Each must follow its source one reference edge late, as a flop does,
  // except where its clear has acted since that edge.
  int status_glitches = 0;
  bit lock_before;
  bit enable_before;
  bit cleared;

  always @(posedge ref_clk) begin
    lock_before   = dut.lock;
    enable_before = dut.enable;
    cleared       = dut.status_clear;
  end

  always @(posedge dut.status_clear) cleared = 1'b1;

  always @(negedge ref_clk)
    if (!cleared && (dut.status_ref[0] !== lock_before || dut.status_ref[2] !== enable_before)) begin
      status_glitches++;
      if (status_glitches <= 5)
        $display("  status lock %b running %b after the edge, sources %b %b before it", dut.status_ref[0],
                 dut.status_ref[2], lock_before, enable_before);
    end

  // Time of the last divided edge
  real div_rise = 0.0;

  always @(posedge div_clk_model) div_rise = $realtime;

  // Offset of the divided edge from a reference edge, in ns
  task automatic edge_offset(output real offset);
    real reference;
    @(posedge ref_clk);
    reference = $realtime;
    #5;
    offset = div_rise - reference;
  endtask

  // Reference cycles spent in each core state, while split_on is set
  bit split_on = 1'b0;
  int split [8];

  always @(posedge ref_clk)
    if (split_on) split[dut.state]++;

  // Print state changes with +trace
  bit trace;
  initial trace = $test$plusargs("trace");

  always @(posedge ref_clk)
    if (trace && dut.state != dut.u_core.next_state)
      $display("  edge %0d: state %0d to %0d, band %0d, word %0d, integ %0d, phase %.3f",
               ref_count, dut.state, dut.u_core.next_state, dut.u_core.band, dut.u_core.acq,
               dut.integ_word, u_dco.phase_at(now_seconds()) - ratio * ref_count);

  // Record one check
  task automatic check(input bit ok, input string name);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  FAIL %s", name);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_failures = 0;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    if (case_failures == 0)
      $display("case %s passed at %0.2f us", name, $realtime * 1e-3);
    else begin
      $display("case %s failed, %0d checks", name, case_failures);
      failed_cases = {failed_cases, " ", name};
    end
  endtask

  // Run one APB transfer, at most 200 wait cycles
  task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output bit error, output bit hung);
    int waits;
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    waits = 0;
    do begin
      @(posedge pclk);
      waits++;
    end while (!pready && waits < 200);
    hung      = !pready;
    read_data = prdata;
    error     = pslverr;
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    bit error;
    bit hung;
    apb(1'b1, address, data, ignored, error, hung);
    check(!error && !hung, $sformatf("write of %02h accepted", address));
  endtask

  task automatic read_reg(input logic [7:0] address, output logic [31:0] data);
    bit error;
    bit hung;
    apb(1'b0, address, 32'd0, data, error, hung);
    check(!error && !hung, $sformatf("read of %02h accepted", address));
  endtask

  // Poll a register until the masked bits equal value, at most polls reads pause pclk cycles apart
  task automatic wait_register(input logic [7:0] address, input logic [31:0] mask, input logic [31:0] value,
                               input int polls, input int pause, output bit met);
    logic [31:0] word;
    met = 1'b0;
    for (int i = 0; i < polls && !met; i++) begin
      read_reg(address, word);
      met = (word & mask) == value;
      if (!met) repeat (pause) @(posedge pclk);
    end
  endtask

  task automatic wait_status(input logic [31:0] mask, input logic [31:0] value, input int polls,
                             output bit met);
    wait_register(STATUS, mask, value, polls, POLL_PAUSE * 10, met);
  endtask

  // Reset the logic and put the analog side back
  task automatic restart();
    ref_on          = 1'b1;
    dco_on          = 1'b1;
    drift           = 0.0;
    presetn = 1'b0;
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (4) @(posedge pclk);
  endtask

  // Bias on, enable with the band search and wait for lock
  task automatic power_up(output bit locked);
    write_reg(CTRL, CTRL_BIAS);
    write_reg(IRQ_EN, 32'h1F);
    write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
    wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, locked);
  endtask

  // Disable the loop and load its codes back as the configuration for a relock
  task automatic store_codes();
    logic [31:0] stored_codes;
    logic [31:0] stored_integ;
    read_reg(CODES, stored_codes);
    read_reg(INTEG, stored_integ);
    write_reg(CTRL, CTRL_BIAS);
    write_reg(BAND, {28'd0, stored_codes[3:0]});
    write_reg(ACQ_COEF, {10'd0, ACQ_COEF_RESET[21:6], stored_codes[9:4]});
    write_reg(BB_COEF, {stored_integ[17:10], BB_COEF_RESET[23:0]});
  endtask

  logic [31:0] value;
  logic [31:0] codes;
  bit          met;
  int          count;
  bit          error;
  bit          hung;
  real         relock_start;
  real         relock_us;

  initial begin
    #1;
    if (!driver_mode) begin
      begin_case("power_up_lock");
      restart();
      read_reg(ID, value);
      check(value == 32'h5452_0001, "ID reads 5452_0001");
      read_reg(CTRL, value);
      check(value == CTRL_SEARCH, "CTRL resets to SEARCH_EN alone");
      check(!bias_en, "bias off after reset");
      split = '{default: 0};
      split_on = 1'b1;
      power_up(met);
      split_on = 1'b0;
      $display("  cycles from enable to lock: search %0d, acquisition %0d, gear A %0d, B %0d, C %0d, tracking %0d",
               split[6], split[1], split[2], split[3], split[4], split[5]);
      check(split[6] <= 220, $sformatf("band search within 220 cycles, %0d", split[6]));
      check(met, "lock within the poll bound");
      check(lock, "lock output high");
      repeat (4) @(posedge pclk);
      check(irq, "irq on lock");
      read_reg(IRQ, value);
      check(value == IRQ_LOCK, "IRQ shows the lock change alone");
      read_reg(CODES, codes);
      check(!codes[31], "CODES snapshot fresh");
      check(codes[3:0] == band, "CODES band matches the bank");
      check(codes[27:25] == 3'd5, "CODES state is tracking");
      // The snapshot is a few cycles old, and tracking moves the integrator by at
      // most 2^5 a cycle at its default shift
      read_reg(INTEG, value);
      check(!value[31] && (int'(value[17:0]) - int'(dut.integ_word) < 1024)
            && (int'(dut.integ_word) - int'(value[17:0]) < 1024), "INTEG follows the integrator");
      read_reg(STATUS, value);
      check((value & (ST_PENDING | ST_RUNNING | ST_SNAP_OUT)) == ST_RUNNING, "STATUS running, nothing pending");
      end_case("power_up_lock");

      begin_case("reference_lost_in_lock");
      write_reg(IRQ, 32'h1F);
      ref_on = 1'b0;
      wait_status(ST_LOCK | ST_REF_LOST, ST_REF_LOST, 20, met);
      check(met, "lock falls and REF_LOST sets without a reference");
      check(!lock, "lock output low");
      repeat (4) @(posedge pclk);
      check(irq, "irq on the lost reference");
      read_reg(IRQ, value);
      check(value == (IRQ_LOCK | IRQ_REF_LOST), "IRQ shows the lost reference and the lock change");
      read_reg(IRQ, value);
      check(value == (IRQ_LOCK | IRQ_REF_LOST), "reading IRQ clears nothing");
      write_reg(IRQ, IRQ_REF_LOST);
      read_reg(IRQ, value);
      check(value == IRQ_LOCK, "writing one bit clears that bit alone");
      apb(1'b0, CODES, 32'd0, codes, error, hung);
      check(!hung && !error, "CODES read completes without a reference");
      check(codes[31], "CODES marked stale after the timeout");
      read_reg(STATUS, value);
      check((value & ST_SNAP_OUT) != 0, "STATUS shows the snapshot timeout");
      write_reg(IRQ, IRQ_LOCK);
      repeat (4) @(posedge pclk);
      check(!irq, "irq falls once every bit is cleared");
      ref_on = 1'b1;
      wait_status(ST_LOCK | ST_REF_LOST, ST_LOCK, LOCK_POLLS, met);
      check(met, "lock returns with the reference");
      read_reg(CODES, codes);
      check(!codes[31], "CODES fresh again");
      end_case("reference_lost_in_lock");

      begin_case("band_search_fails");
      restart();
      drift = sim_band_fail_drift();
      $display("  every band offset by %0.1f MHz", drift * 1e-6);
      power_up(met);
      check(!met, "no lock with every band out of reach");
      read_reg(STATUS, value);
      check((value & ST_BAND_FAIL) != 0, "BAND_FAIL set");
      check(int'(value[10:8]) == sim_band_fail_cause(), "fail cause is the range end on the side of the offset");
      read_reg(IRQ, value);
      check((value & IRQ_BAND_FAIL) != 0, "IRQ shows the band failure");
      check(irq, "irq on the band failure");
      end_case("band_search_fails");

      // Retry at a fixed band, reading STATUS back to back once PENDING clears
      begin_case("retry_after_band_fail");
      write_reg(CTRL, CTRL_BIAS);
      wait_status(ST_PENDING, 32'd0, 5, met);
      check(met, "disable delivered");
      drift = 0.0;
      write_reg(BAND, 32'h7);
      write_reg(CTRL, CTRL_BIAS | CTRL_ENABLE);
      value = ST_PENDING;
      for (int i = 0; i < 200 && (value & ST_PENDING) != 0; i++)
        read_reg(STATUS, value);
      check((value & ST_PENDING) == 0, "PENDING clears after the enable");
      check((value & ST_BAND_FAIL) == 0, "the first STATUS without PENDING has BAND_FAIL clear");
      wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, met);
      check(met, "lock at band 7");
      end_case("retry_after_band_fail");

      begin_case("dco_dead_in_lock");
      restart();
      power_up(met);
      check(met, "lock before the DCO stops");
      write_reg(IRQ, 32'h1F);
      dco_on = 1'b0;
      wait_status(ST_LOCK | ST_DCO_DEAD, ST_DCO_DEAD, 20, met);
      check(met, "DCO_DEAD set and lock low");
      read_reg(IRQ, value);
      check((value & IRQ_DCO_DEAD) != 0, "IRQ shows the dead DCO");
      end_case("dco_dead_in_lock");

      begin_case("ctrl_write_without_reference");
      restart();
      write_reg(CTRL, CTRL_BIAS);
      ref_on = 1'b0;
      repeat (20) @(posedge pclk);
      write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
      repeat (100) @(posedge pclk);
      read_reg(STATUS, value);
      check((value & ST_PENDING) != 0, "PENDING while the reference is absent");
      check((value & ST_RUNNING) == 0, "loop not running without a reference");
      check(bias_en, "bias stays on while the loop waits");
      ref_on = 1'b1;
      wait_status(ST_PENDING, 32'd0, 5, met);
      check(met, "PENDING clears once the reference returns");
      wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, met);
      check(met, "lock after the posted write lands");
      end_case("ctrl_write_without_reference");

      // Relock in gear B from stored codes with an offset that gear B cannot
      // hold, so that the first time-out falls in gear B
      begin_case("gear_timeout");
      restart();
      power_up(met);
      check(met, "lock before the relock");
      store_codes();
      write_reg(GEARS, 32'h00C8_20C8);
      write_reg(IRQ, 32'h1F);
      write_reg(IRQ_EN, IRQ_TIMEOUT);
      drift = 8.0 * k_gear_b;
      write_reg(CTRL, CTRL_BIAS | 32'h08 | CTRL_ENABLE);
      wait_status(ST_PENDING, 32'd0, 5, met);
      check(met, "relock delivered");
      repeat (10) @(posedge pclk);
      wait_status(ST_TIMEOUT, ST_TIMEOUT, LOCK_POLLS, met);
      check(met, "time-out with gear B unable to hold");
      read_reg(STATUS, value);
      check(value[13:12] == 2'd1, $sformatf("time-out recorded in gear B, gear %0d read", value[13:12]));
      read_reg(IRQ, value);
      check((value & IRQ_TIMEOUT) != 0, "IRQ shows the time-out");
      check(irq, "irq on the time-out");
      // Clear again just after the next time-out lands, because gear B times
      // out every 80 to 100 reference cycles here and one landing during the
      // clear keeps irq high. The one after it is a gear A and a gear B dwell away.
      write_reg(IRQ, IRQ_TIMEOUT);
      count = 0;
      while (!irq && count < 40000) begin
        @(posedge pclk);
        count++;
      end
      check(irq, "irq on a later time-out");
      write_reg(IRQ, IRQ_TIMEOUT);
      repeat (4) @(posedge pclk);
      check(!irq, "irq falls once the time-out is cleared");
      wait_register(IRQ, IRQ_TIMEOUT, IRQ_TIMEOUT, LOCK_POLLS, POLL_PAUSE * 10, met);
      read_reg(STATUS, value);
      $display("  second time-out in gear %0d, time-out count %0d modulo 4", value[13:12], dut.timeouts);
      check(met && irq, "irq again on the next time-out");
      end_case("gear_timeout");

      begin_case("bias_off_in_lock");
      restart();
      power_up(met);
      check(met, "lock before the bias goes off");
      write_reg(IRQ, 32'h1F);
      write_reg(CTRL, CTRL_SEARCH | CTRL_ENABLE);
      repeat (20) @(posedge pclk);
      check(!bias_en && !lock, "lock falls with the bias off");
      read_reg(STATUS, value);
      check((value & (ST_LOCK | ST_RUNNING)) == 0, "STATUS neither locked nor running");
      read_reg(IRQ, value);
      check((value & IRQ_LOCK) != 0, "IRQ shows the lock change");
      write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
      wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, met);
      check(met, "lock again once the bias is back");
      end_case("bias_off_in_lock");

      begin_case("settings_and_errors");
      restart();
      check(band == 4'(DEFAULT_BAND) && acq == 6'(DEFAULT_ACQ) && dac == 4'(DEFAULT_INTEG / 16),
            "banks at the reset settings before any write");
      read_reg(STATUS, value);
      check(value == ST_PENDING, "STATUS after reset shows the posted reset values pending");
      read_reg(CTRL, value);
      check(value == 32'(CTRL_RESET), "CTRL resets to the shipped word");
      read_reg(BAND, value);
      check(value == 32'(BAND_RESET), "BAND resets to the shipped word");
      read_reg(ACQ_COEF, value);
      check(value == 32'(ACQ_COEF_RESET), "ACQ_COEF resets to the shipped word");
      read_reg(BB_COEF, value);
      check(value == BB_COEF_RESET, "BB_COEF resets to the shipped word");
      read_reg(GEARS, value);
      check(value == 32'(GEARS_RESET), "GEARS resets to the shipped word");
      read_reg(REVERSALS, value);
      check(value == 32'(REVERSALS_RESET), "REVERSALS resets to the shipped word");
      read_reg(LOCK_CFG, value);
      check(value == 32'(LOCK_CFG_RESET), "LOCK_CFG resets to the shipped word");
      check(dut.u_core.step_a == 3'(DEFAULT_STEP_A) && !dut.u_core.recentre_en,
            "core takes gear A's step and re-centring off from reset");
      write_reg(LOCK_CFG, 32'hFFFF_FFFF);
      read_reg(LOCK_CFG, value);
      check(value == 32'h7F3F_01FF, "LOCK_CFG keeps its 9, 6 and 7 bits");
      write_reg(BAND, 32'hFFFF_FFF5);
      read_reg(BAND, value);
      check(value == 32'h5, "BAND keeps its four bits");
      write_reg(GEARS, 32'h0040_2060);
      read_reg(GEARS, value);
      check(value == 32'h0040_2060, "GEARS reads back");
      write_reg(REVERSALS, 32'h0003_0710);
      read_reg(REVERSALS, value);
      check(value == 32'h0008_0810, "REVERSALS raises counts under 8 to 8");
      apb(1'b0, 8'h40, 32'd0, value, error, hung);
      check(error && !hung, "unmapped read answers with pslverr");
      apb(1'b1, 8'h06, 32'd1, value, error, hung);
      check(error && !hung, "misaligned write answers with pslverr");
      apb(1'b1, STATUS, 32'h1F, value, error, hung);
      check(error, "write to STATUS answers with pslverr");
      write_reg(CTRL, CTRL_BIAS | CTRL_ENABLE);
      apb(1'b1, BAND, 32'h3, value, error, hung);
      check(error, "BAND write refused while the loop runs");
      read_reg(BAND, value);
      check(value == 32'h5, "refused write leaves BAND");
      apb(1'b1, CTRL, CTRL_BIAS | CTRL_ENABLE | CTRL_SEARCH, value, error, hung);
      check(error, "SEARCH_EN change refused while the loop runs");
      write_reg(CTRL, CTRL_BIAS);
      check(bias_en, "bias stays on with the loop disabled");
      write_reg(BAND, 32'h3);
      read_reg(BAND, value);
      check(value == 32'h3, "BAND written once the loop is disabled");
      end_case("settings_and_errors");

      begin_case("settings_reach_core");
      restart();
      write_reg(CTRL, CTRL_BIAS | 32'h18);
      write_reg(BAND, 32'h9);
      write_reg(ACQ_COEF, 32'h0029_1225);
      write_reg(BB_COEF, 32'h5A47_6BA1);
      write_reg(GEARS, 32'h0033_2211);
      write_reg(REVERSALS, 32'h0066_5544);
      write_reg(LOCK_CFG, 32'h512A_0177);
      wait_status(ST_PENDING, 32'd0, 5, met);
      check(met, "settings delivered");
      check(!dut.enable_cfg && !dut.search_en && dut.relock && dut.recentre_en, "CTRL fields");
      check(dut.band_cfg == 4'h9, "BAND");
      check(dut.acq_cfg == 6'h25 && dut.acq_alpha_shift == 3'd2 && dut.acq_beta_shift == 2'd1
            && dut.ratio_cfg == 6'h29, "ACQ_COEF fields");
      check(dut.alpha_shifts == 16'h6BA1 && dut.units == 4'h7 && dut.step_a == 3'd4 && dut.integ_cfg == 8'h5A,
            "BB_COEF fields");
      check(dut.dwells == 24'h33_2211 && dut.reversals_ref == 24'h66_5544, "GEARS and REVERSALS");
      check(dut.lock_hold == 9'h177 && dut.lock_run == 6'h2A && dut.loss_run == 7'h51, "LOCK_CFG fields");
      end_case("settings_reach_core");

      begin_case("configured_band");
      restart();
      write_reg(CTRL, CTRL_BIAS);
      write_reg(BAND, 32'h7);
      write_reg(IRQ_EN, 32'h1F);
      write_reg(CTRL, CTRL_BIAS | CTRL_ENABLE);
      wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, met);
      check(met, "lock from the configured band without a search");
      read_reg(CODES, codes);
      check(codes[3:0] == 4'h7, "band 7 kept");
      end_case("configured_band");

      // Relock from stored codes, each time after a longer stay in Start, in
      // which the DCO drifts on the integer part of the stored integrator and
      // the relock begins at another place in the divider cycle
      begin_case("fast_relock");
      restart();
      power_up(met);
      check(met, "lock before the relock");
      foreach (RELOCK_DELAYS[k]) begin
        store_codes();
        repeat (RELOCK_DELAYS[k]) @(posedge pclk);
        write_reg(CTRL, CTRL_BIAS | 32'h08 | CTRL_ENABLE);
        relock_start = $realtime;
        wait_register(STATUS, ST_LOCK, ST_LOCK, 500, 20, met);
        relock_us = ($realtime - relock_start) * 1e-3;
        $display("  relock after %0d extra pclk cycles in Start: %0.2f us", RELOCK_DELAYS[k], relock_us);
        check(met, $sformatf("lock again from the stored codes, %0d extra cycles", RELOCK_DELAYS[k]));
        check(relock_us < 15.0, $sformatf("relock within 15 us, took %0.2f us after %0d extra cycles", relock_us,
                                          RELOCK_DELAYS[k]));
        read_reg(CODES, codes);
        check(codes[3:0] == dut.band_cfg, "band kept without a search");
      end
      end_case("fast_relock");

      // Relock from stored codes with the divided edge held 0.1 and 0.2 ns
      // either side of the reference
      // The divider is moved against the DCO 100 cycles into the relock, once
      // the bang-bang loop has taken out the drift of the stay in Start, and
      // the Johnson state at the reference edge then reads 5 before the edge
      // and 4 after it.
      begin_case("relock_next_to_edge");
      restart();
      power_up(met);
      check(met, "lock before the relocks");
      foreach (EDGE_OFFSETS[k]) begin
        real offset;
        real placed;
        store_codes();
        write_reg(CTRL, CTRL_BIAS | 32'h08 | CTRL_ENABLE);
        relock_start = $realtime;
        wait (dut.state == 3'd3);
        repeat (100) @(posedge ref_clk);
        edge_offset(offset);
        u_div.edge_shift += (EDGE_OFFSETS[k] - offset) * 1e-9 * f_dco();
        wait_register(STATUS, ST_LOCK, ST_LOCK, 500, 20, met);
        relock_us = ($realtime - relock_start) * 1e-3;
        edge_offset(placed);
        $display("  edge %0.2f ns from the reference: index %0d, code %0d, lock %0d after %0.2f us, %0d time-outs",
                 placed, dut.u_core.div_index, tdc_code, met, relock_us, dut.timeouts);
        check(placed > EDGE_OFFSETS[k] - 0.05 && placed < EDGE_OFFSETS[k] + 0.05,
              $sformatf("edge placed at %0.1f ns, %0.2f", EDGE_OFFSETS[k], placed));
        check(dut.u_core.div_index == (EDGE_OFFSETS[k] < 0 ? 3'd5 : 3'd4),
              $sformatf("Johnson index next to the edge at %0.1f ns", EDGE_OFFSETS[k]));
        check(met && relock_us < 15.0, $sformatf("lock again with the edge at %0.1f ns, %0.2f us", EDGE_OFFSETS[k],
                                                 relock_us));
      end
      u_div.edge_shift = 0.0;
      end_case("relock_next_to_edge");

      begin_case("warm_up_after_bias");
      restart();
      write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
      repeat (4) @(posedge pclk);
      check(!dut.enable, "loop held while the reference buffer settles");
      read_reg(STATUS, value);
      check((value & ST_RUNNING) == 0, "RUNNING clear within 16 reference cycles");
      repeat (20) @(posedge pclk);
      read_reg(STATUS, value);
      check((value & ST_RUNNING) != 0, "RUNNING set after the warm-up");
      end_case("warm_up_after_bias");

      begin_case("status_from_flops");
      check(status_glitches == 0, $sformatf("%0d reference cycles with lock or running not one edge behind its source",
                                            status_glitches));
      end_case("status_from_flops");

      begin_case("lock_within_bound");
      check(lock_violations == 0, $sformatf("%0d reference edges in lock off the decision point", lock_violations));
      end_case("lock_within_bound");

      if (failed_cases == "") failed_cases = " none";
      $display("failed cases:%s", failed_cases);
      $display("logic_cases %0d", cases);
      $display("logic_failures %0d", failures);
      $finish;
    end
  end

endmodule
