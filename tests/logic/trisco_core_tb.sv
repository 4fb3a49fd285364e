// Trisco core testbench

`timescale 1ns / 1fs

module trisco_core_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [2:0]  lead = 3'b000;
  logic [2:0]  lag = 3'b000;
  logic        div_clk = 1'b0;
  logic [3:0]  div_state = 4'b0000;

  logic        enable;
  logic        search_en;
  logic        recentre_en;
  logic        relock;
  logic [3:0]  band_cfg;
  logic [5:0]  acq_cfg;
  logic [7:0]  integ_cfg;
  logic [5:0]  ratio_cfg;
  logic [2:0]  acq_alpha_shift;
  logic [1:0]  acq_beta_shift;
  logic [2:0]  step_a;
  logic [3:0]  alpha_shift_a;
  logic [3:0]  alpha_shift_b;
  logic [3:0]  alpha_shift_c;
  logic [3:0]  alpha_shift_t;
  logic [3:0]  units;
  logic [7:0]  reversals_a;
  logic [7:0]  reversals_b;
  logic [7:0]  reversals_c;
  logic [7:0]  dwell_a;
  logic [7:0]  dwell_b;
  logic [7:0]  dwell_c;
  logic [8:0]  lock_hold;
  logic [5:0]  lock_run;
  logic [6:0]  loss_run;

  logic [3:0]  band;
  logic [5:0]  acq;
  logic [1:0]  gear;
  logic [3:0]  beta;
  logic [3:0]  dac;
  logic [15:0] trim;
  logic        lock;
  logic        lock_rise;
  logic        lock_fall;
  logic [2:0]  state;
  logic        integ_rail;
  logic        dsm_clamped;
  logic [17:0] integ_word;
  logic        ref_lost;
  logic        dco_dead;
  logic        band_fail;
  logic [2:0]  fail_cause;
  logic        timeout;
  logic [1:0]  timeout_gear;
  logic [1:0]  timeouts;
  logic        recentring;

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] GEAR_A  = 3'd2;
  localparam logic [2:0] GEAR_B  = 3'd3;
  localparam logic [2:0] GEAR_C  = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] SEARCH  = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  int passed = 0;
  int failed = 0;

  trisco_core dut (.*);

  // Reference, stopped by ref_on
  bit ref_on = 1'b1;

  always #5 if (ref_on) ref_clk = !ref_clk;

  // DCO divided by four into a Johnson counter and a retiming flop
  // div_clk takes the counter's top bit one divide-by-4 period late, as the
  // circuit's retiming flop does, so it rises at the change from state 4 to 5.
  // The frequency follows the band, with a step per band and an offset per
  // test; dco_gap overrides it for a band range with a gap. By default band 8
  // runs at exactly 32 times the reference.
  bit  dco_on = 1'b1;
  real dco_base = 3.2e9 - 8 * 31.2e6;
  real dco_band_step = 31.2e6;
  real dco_offset = 0.0;
  bit  dco_gap = 1'b0;
  real dco_freq;

  always begin : dco
    dco_freq = dco_base + dco_band_step * band + dco_offset;
    if (dco_gap)
      dco_freq = band < 8 ? 3.0e9 + 10e6 * band : 3.3e9 + 10e6 * (band - 8);
    if (dco_on) begin
      #(4.0e9 / dco_freq);
      div_clk   = div_state[3];
      div_state = {div_state[2:0], !div_state[3]};
    end else
      #1;
  end

  // Johnson state of step index 0 to 7
  function automatic logic [3:0] johnson_of(input int index);
    logic [3:0] value;
    value = '0;
    for (int i = 0; i < index; i++)
      value = {value[2:0], !value[3]};
    return value;
  endfunction

  // Place the divided edge dt_ns after the next reference edge, within a step
  task automatic align(input real dt_ns);
    real wait_ns;
    int steps;
    logic [3:0] previous;
    @(negedge ref_clk);
    wait_ns = dt_ns - 1.25 * $floor(dt_ns / 1.25);
    #(wait_ns);
    steps = int'((5.0 + dt_ns - wait_ns) / 1.25);
    previous  = johnson_of(((4 - steps) % 8 + 8) % 8);
    div_state = johnson_of(((5 - steps) % 8 + 8) % 8);
    div_clk   = previous[3];
    disable dco;
  endtask

  // TDC on the divided edge, read before the next reference edge
  // A mid-tread code of step tdc_step_ns, and zero with no line beyond 3.5
  // steps, where the circuit's lines read no edge at all.
  bit  tdc_auto = 1'b0;
  real tdc_step_ns = 0.5;
  real div_rise = -100.0;
  real div_offset;
  int  tdc_read;

  always @(posedge div_clk) div_rise = $realtime;

  always @(posedge ref_clk) begin
    real reference;
    reference = $realtime;
    #4.9;
    div_offset = div_rise - reference;
    if (div_offset > 5.0) div_offset -= 10.0;
    if (div_offset < -5.0) div_offset += 10.0;
    if (div_offset > 3.5 * tdc_step_ns || div_offset < -3.5 * tdc_step_ns)
      tdc_read = 0;
    else if (div_offset >= 0)
      tdc_read = int'($floor(div_offset / tdc_step_ns + 0.5));
    else
      tdc_read = -int'($floor(-div_offset / tdc_step_ns + 0.5));
    if (tdc_read > 3) tdc_read = 3;
    if (tdc_read < -3) tdc_read = -3;
    if (tdc_auto) tdc(tdc_read);
  end

  // Offset of the divided edge from the reference edge at each restart
  real start_edge_ns = 0.1;

  // Record one check
  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic defaults();
    enable          = 1'b1;
    search_en       = 1'b0;
    recentre_en     = 1'b0;
    relock          = 1'b0;
    band_cfg        = 4'd8;
    acq_cfg         = 6'd32;
    integ_cfg       = 8'h6B;
    ratio_cfg       = 6'd43;
    acq_alpha_shift = 3'd3;
    acq_beta_shift  = 2'd2;
    step_a          = 3'd1;
    alpha_shift_a   = 4'd3;
    alpha_shift_b   = 4'd5;
    alpha_shift_c   = 4'd7;
    alpha_shift_t   = 4'd8;
    units           = 4'd8;
    reversals_a     = 8'd16;
    reversals_b     = 8'd16;
    reversals_c     = 8'd16;
    dwell_a         = 8'd0;
    dwell_b         = 8'd0;
    dwell_c         = 8'd0;
    lock_hold       = 9'd336;
    lock_run        = 6'd32;
    loss_run        = 7'd64;
    ref_on          = 1'b1;
    dco_on          = 1'b1;
    dco_base        = 3.2e9 - 8 * 31.2e6;
    dco_band_step   = 31.2e6;
    dco_offset      = 0.0;
    dco_gap         = 1'b0;
    tdc_auto        = 1'b0;
    tdc_step_ns     = 0.5;
    start_edge_ns   = 0.1;
  endtask

  // Drive inputs away from the active edge
  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic tdc(input int code);
    lead = code < 0 ? 3'((1 << -code) - 1) : 3'b000;
    lag  = code > 0 ? 3'((1 << code) - 1) : 3'b000;
  endtask

  task automatic decide(input bit is_early, input bit is_late);
    early = is_early;
    late  = is_late;
  endtask

  // Alternate decisions for ten cycles with the code toggling between two values
  task automatic toggle_codes(input int high);
    for (int k = 0; k < 10; k++) begin
      decide(k % 2 == 0, k % 2 == 1);
      tdc(high - (k % 2));
      cycles(1);
    end
  endtask

  // Reduce the outputs with XOR, which is X if any bit is unknown
  // $isunknown on this concatenation misreads known values in Icarus 13.
  function automatic bit outputs_known();
    return (^{band, acq, gear, beta, dac, trim, lock, lock_rise, lock_fall, state, integ_rail,
              dsm_clamped, integ_word, ref_lost, dco_dead, band_fail, fail_cause, timeout,
              timeout_gear, recentring}) !== 1'bx;
  endfunction

  // Count unknown output bits one by one
  function automatic int unknown_bits();
    logic [71:0] outputs;
    int count;
    outputs = {band, acq, gear, beta, dac, trim, lock, lock_rise, lock_fall, state, integ_rail,
               dsm_clamped, integ_word, ref_lost, dco_dead, band_fail, fail_cause, timeout,
               timeout_gear, recentring};
    count = 0;
    for (int i = 0; i < 72; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  // Reset, then wait for the sequencer to leave Start
  // The divided edge is put 0.1 ns after the reference edge, the Johnson
  // state reading 4 there.
  task automatic restart();
    int count;
    align(start_edge_ns);
    @(negedge ref_clk);
    rst_n = 1'b0;
    tdc(0);
    decide(0, 0);
    cycles(3);
    rst_n = 1'b1;
    count = 0;
    while (state == START && count < 40) begin
      cycles(1);
      count++;
    end
  endtask

  // Wait for a state, at most limit cycles
  task automatic wait_state(input logic [2:0] target, input int limit, output int waited);
    waited = 0;
    while (state != target && waited < limit) begin
      cycles(1);
      waited++;
    end
  endtask

  // Start a fast relock with the given reversal counts, which begins in gear B
  task automatic relock_gear_b(input logic [7:0] count_b, input logic [7:0] count_c);
    int waited;
    defaults();
    relock      = 1'b1;
    reversals_b = count_b;
    reversals_c = count_c;
    restart();
    wait_state(GEAR_B, 10, waited);
  endtask

  // Bring the edge into the centre through a code of 1, then hand over
  task automatic reach_gear_a();
    int waited;
    wait_state(ACQUIRE, 40, waited);
    tdc(1);
    cycles(1);
    tdc(0);
    wait_state(GEAR_A, 40, waited);
  endtask

  // Decision k of runs of three, with runs of four and two in the first
  // extra periods of every 162 decisions (gear A's window of 160 and a run),
  // and late first when mirrored
  localparam int BALANCE_PERIOD = 162;

  function automatic bit run_early(input int extra, input bit mirrored, input int k);
    int place;
    place = k % BALANCE_PERIOD;
    return (place < 6 * extra ? place % 6 < 4 : place % 6 < 3) ^ mirrored;
  endfunction

  // Drive gear A with those runs until it leaves, at most 600 cycles
  task automatic balance_case(input int extra, input bit mirrored, input int dwell, output int stayed);
    bit is_early;
    defaults();
    reversals_a = 8'd8;
    dwell_a = 8'(dwell);
    restart();
    reach_gear_a();
    stayed = 0;
    while (state == GEAR_A && stayed < 600) begin
      is_early = run_early(extra, mirrored, stayed);
      decide(is_early, !is_early);
      cycles(1);
      stayed++;
    end
    decide(0, 0);
  endtask

  // Alternate the decisions from a relock until tracking
  task automatic reach_tracking(output int waited);
    waited = 0;
    while (state != TRACK && waited < 400) begin
      decide(waited % 2 == 0, waited % 2 == 1);
      cycles(1);
      waited++;
    end
  endtask

  // Alternate the decisions until lock, at most limit cycles
  task automatic lock_up(input int limit, output int waited);
    waited = 0;
    while (!lock && waited < limit) begin
      decide(waited % 2 == 0, waited % 2 == 1);
      cycles(1);
      waited++;
    end
  endtask

  int waited;
  int count;
  int peak;
  int unknown;
  bit known;
  bit visited;
  bit seen;
  logic [17:0] integ_before;
  logic [5:0]  held;
  bit          carried;
  int          outside;
  logic [2:0]  last_state;
  real mean;
  logic [3:0]  band_history [0:1023];
  int          band_changes;

  // Restart into a relock from the shipped codes, dwells of 200, divided edge dt_ns off
  task automatic start_relock(input real dt_ns, output string where);
    if (dt_ns < 0)
      where = $sformatf("%0.1f ns before", -dt_ns);
    else
      where = $sformatf("%0.1f ns after", dt_ns);
    defaults();
    dwell_a       = 8'd200;
    dwell_b       = 8'd200;
    dwell_c       = 8'd200;
    relock        = 1'b1;
    start_edge_ns = dt_ns;
    restart();
  endtask

  // Relock from stored codes with the divided edge dt_ns from the reference
  // and the TDC held at zero, alternating decisions for up to 4000 cycles
  task automatic relock_edge_case(input real dt_ns);
    int cycle;
    int tracked_at;
    int locked_at;
    int expiries;
    logic [1:0] timeouts_q;
    string      where;
    start_relock(dt_ns, where);
    tracked_at = -1;
    locked_at  = -1;
    expiries   = 0;
    timeouts_q = timeouts;
    for (cycle = 0; cycle < 4000 && locked_at < 0; cycle++) begin
      decide(cycle % 2 == 0, cycle % 2 == 1);
      cycles(1);
      if (state == TRACK && tracked_at < 0) tracked_at = cycle + 1;
      if (lock && locked_at < 0) locked_at = cycle + 1;
      if (timeouts != timeouts_q) expiries++;
      timeouts_q = timeouts;
    end
    $display("relock with the divided edge %s the reference: index %0d, tracking at %0d, lock at %0d, %0d time-outs in %0d cycles",
             where, dut.div_index, tracked_at, locked_at, expiries, cycle);
    check(tracked_at > 0 && locked_at > 0 && expiries == 0,
          $sformatf("relock with the divided edge %s the reference locks at code 0", where));
    decide(0, 0);
  endtask

  // Relock with the frequency right and the divided edge dt_ns off, one TDC step
  // Gear B holds the sampler at one phase, as at a neighbouring harmonic, and
  // times out. While the edge is off the centre gear A gets the runs of five
  // late and two early that the loop model showed with its word at the rail,
  // and runs of three once the edge is back in the zero bin. The edge moves
  // into the centre once H2 has moved the word against the code, as the DCO
  // would follow it.
  task automatic off_centre_case(input real dt_ns, input int limit);
    int cycle;
    int in_a;
    int expiries;
    int expiries_a;
    int expired_at;
    int acquired_at;
    int tracked_at;
    int locked_at;
    int read_at_lock;
    int settled;
    int code_held;
    bit word_followed;
    bit moved_back;
    bit is_early;
    logic [1:0] timeouts_q;
    logic [2:0] state_q;
    logic [5:0] word_before;
    string      where;
    start_relock(dt_ns, where);
    tdc_auto = 1'b1;
    cycles(1);
    code_held = tdc_read;
    in_a          = 0;
    expiries      = 0;
    expiries_a    = 0;
    expired_at    = -1;
    acquired_at   = -1;
    tracked_at    = -1;
    locked_at     = -1;
    read_at_lock  = 99;
    settled       = 0;
    word_followed = 1'b0;
    moved_back    = 1'b0;
    word_before   = acq;
    timeouts_q    = timeouts;
    state_q       = state;
    for (cycle = 0; cycle < limit && locked_at < 0; cycle++) begin
      case (state)
        GEAR_A: begin
          if (tdc_read != 0) begin
            is_early = in_a % 7 >= 5;
          end else begin
            is_early = run_early(0, 1'b0, settled);
            settled++;
          end
          in_a++;
          decide(is_early, !is_early);
        end
        GEAR_B:
          if (expiries == 0)
            decide(1, 0);
          else
            decide(cycle % 2 == 0, cycle % 2 == 1);
        GEAR_C, TRACK:
          decide(cycle % 2 == 0, cycle % 2 == 1);
        default: begin
          decide(0, 0);
          if (state == ACQUIRE && !moved_back && (code_held < 0 ? acq < word_before : acq > word_before)) begin
            word_followed = 1'b1;
            moved_back    = 1'b1;
            align(0.1);
          end
        end
      endcase
      if (state != ACQUIRE) word_before = acq;
      cycles(1);
      if (timeouts != timeouts_q) begin
        if (expiries == 0) expired_at = cycle + 1;
        expiries++;
        if (state_q == GEAR_A) expiries_a++;
      end
      if (state == ACQUIRE && acquired_at < 0) acquired_at = cycle + 1;
      if (state == TRACK && tracked_at < 0) tracked_at = cycle + 1;
      if (lock && locked_at < 0) begin
        locked_at    = cycle + 1;
        read_at_lock = tdc_read;
      end
      timeouts_q = timeouts;
      state_q    = state;
    end
    $display("relock with the edge %s the reference, code %0d: state %0d, gear B time-out at %0d, %0d time-outs (%0d in gear A), acquisition at %0d, tracking at %0d, lock at %0d, code at lock %0d, band %0d, %0d cycles",
             where, code_held, state, expired_at, expiries, expiries_a, acquired_at, tracked_at, locked_at, read_at_lock, band, cycle);
    check(code_held == (dt_ns < 0 ? -1 : 1), $sformatf("edge %s the reference reads a code of %0d", where, code_held));
    check(locked_at > 0 && read_at_lock == 0 && band == 4'd8,
          $sformatf("relock with the edge %s the reference, one TDC step off, locks at 32 f_ref with code 0", where));
    check(acquired_at > 0 && expiries_a == 1 && word_followed,
          $sformatf("gear A's time-out off the zero bin returns to acquisition once, and H2 moves the word against code %0d", code_held));
    tdc_auto = 1'b0;
    tdc(0);
    decide(0, 0);
  endtask

  // Compare each band search count with the DCO's true error
  // A count over 32 reference cycles is 12.5 MHz, and a count of the quarter
  // periods between two samples is less than one count from the true error.
  int  measurements;
  int  last_trial;
  real worst_count_error;

  function automatic real band_frequency(input int trial);
    if (dco_gap)
      return trial < 8 ? 3.0e9 + 10e6 * trial : 3.3e9 + 10e6 * (trial - 8);
    return dco_base + dco_band_step * trial + dco_offset;
  endfunction

  always @(posedge ref_clk)
    if (dut.u_search.phase == 2'd2 && dut.u_search.timer == 8'd1) begin
      real expected;
      real miss;
      expected = (band_frequency(dut.u_search.trial) - 3.2e9) / 12.5e6;
      miss = dut.u_search.error - expected;
      if (miss < 0) miss = -miss;
      if (miss > worst_count_error) worst_count_error = miss;
      measurements++;
      last_trial = dut.u_search.trial;
    end

  // Run a band search on the DCO model and report the result
  task automatic search_case(input real base, input real band_step, input bit gap,
                             output int cycles_taken);
    defaults();
    measurements      = 0;
    last_trial        = -1;
    worst_count_error = 0.0;
    search_en     = 1'b1;
    dco_base      = base;
    dco_band_step = band_step;
    dco_gap       = gap;
    restart();
    cycles_taken = 0;
    while ((state == SEARCH || state == START) && cycles_taken < 800) begin
      band_history[cycles_taken] = band;
      cycles(1);
      cycles_taken++;
    end
    // Count band changes from within the last measurement to four cycles after
    for (int k = 0; k < 5; k++) begin
      band_history[cycles_taken + k] = band;
      cycles(1);
    end
    band_changes = 0;
    for (int k = cycles_taken - 10; k < cycles_taken + 4; k++)
      if (band_history[k + 1] != band_history[k]) band_changes++;
    $display("search from %0.3f GHz, %0.1f MHz a band%s: band %0d, state %0d, fail %0d, cause %0d after %0d cycles",
             base / 1e9, band_step / 1e6, gap ? ", with a gap" : "", band, state, band_fail,
             fail_cause, cycles_taken);
    $display("  %0d counts, last on band %0d, largest miss %0.2f counts of 12.5 MHz", measurements, last_trial,
             worst_count_error);
    check(measurements >= 5 && worst_count_error < 1.0,
          $sformatf("every search count within one count of the DCO's error, %0.2f", worst_count_error));
    check(band_changes == (band == last_trial ? 0 : 1),
          $sformatf("band changes once at the end of search only if it leaves the last band counted, %0d changes",
                    band_changes));
  endtask

  // Check that the DSM mean equals its input over 1024 cycles
  task automatic dsm_case(input logic [7:0] value, input real expected, input bit clamp);
    int sum;
    int low;
    int high;
    bit flagged;
    defaults();
    relock    = 1'b1;
    integ_cfg = value;
    restart();
    cycles(8);
    sum = 0;
    low = 15;
    high = 0;
    flagged = 1'b0;
    repeat (1024) begin
      cycles(1);
      sum += dac;
      if (dac < low) low = dac;
      if (dac > high) high = dac;
      flagged |= dsm_clamped;
    end
    mean = sum / 1024.0;
    $display("dsm input %0.4f mean %0.6f range %0d..%0d clamped %0d", value / 16.0, mean, low, high, flagged);
    check(mean > expected - 0.5 / 1024 && mean < expected + 0.5 / 1024,
          $sformatf("dsm mean of %0.4f", value / 16.0));
    check(low >= $floor(expected) - 1 && high <= $floor(expected) + 2 && high <= 15,
          $sformatf("dsm range at %0.4f", value / 16.0));
    check(flagged == clamp, $sformatf("dsm clamp flag at %0.4f", value / 16.0));
  endtask

  initial begin
    defaults();

    // Reset with unknown loop inputs
    $display("reset");
    #1;
    check(!outputs_known(), "unknown outputs are detected before reset");
    unknown = 0;
    rst_n = 1'b0;
    early = 1'bx;
    late  = 1'bx;
    lead  = 3'bxxx;
    lag   = 3'bxxx;
    #1;
    unknown += unknown_bits();
    check(outputs_known(), "outputs known in reset with unknown inputs");
    cycles(3);
    unknown += unknown_bits();
    tdc(0);
    decide(0, 0);
    relock = 1'b1;
    rst_n = 1'b1;
    known = 1'b1;
    count = 0;
    repeat (40) begin
      cycles(1);
      unknown += unknown_bits();
      if (!outputs_known()) known = 1'b0;
      if (state == START) count++;
    end
    check(known, "outputs known after reset release");
    check(count == 2, "reset release takes two reference edges");
    $display("reset_unknown %0d", unknown);
    check(unknown == 0, "no unknown output bit in or after reset");
    relock = 1'b0;
    restart();
    check(band == 4'd8 && acq == 6'd32 && gear == 2'b00 && beta == 4'd0, "start codes from configuration");
    check(trim == 16'd0 && !band_fail && !dco_dead && !ref_lost, "no trim and no fault after start");

    // TDC decode with bubbles
    $display("tdc decode");
    restart();
    lag = 3'b001; cycles(1); check(dut.code == 3'sd1, "lag 001 reads +1");
    lag = 3'b011; cycles(1); check(dut.code == 3'sd2, "lag 011 reads +2");
    lag = 3'b111; cycles(1); check(dut.code == 3'sd3, "lag 111 reads +3");
    lag = 3'b101; cycles(1); check(dut.code == 3'sd2, "lag bubble 101 reads +2");
    lag = 3'b000;
    lead = 3'b001; cycles(1); check(dut.code == -3'sd1, "lead 001 reads -1");
    lead = 3'b111; cycles(1); check(dut.code == -3'sd3, "lead 111 reads -3");
    lead = 3'b010; cycles(1); check(dut.code == -3'sd1, "lead bubble 010 reads -1");
    lag = 3'b001; cycles(1); check(dut.code == 3'sd0, "lead and lag together read 0");

    // Acquisition from a code sequence
    $display("acquisition");
    defaults();
    acq_cfg = 6'd20;
    restart();
    wait_state(3'd1, 40, waited);
    check(state == 3'd1, "normal start enters acquisition");
    peak = 0;
    tdc(1);
    repeat (21) begin
      cycles(1);
      if (acq > peak) peak = acq;
    end
    tdc(0);
    cycles(3);
    $display("acq peak %0d settled %0d fraction %0d", peak, acq, dut.u_acq.fraction);
    check(peak == 27, "acq with slow DCO rises with proportional term");
    check(acq == 23 && dut.u_acq.fraction == 8'd32, "acq integral after 21 codes of +1");
    tdc(-2);
    cycles(1);
    check(acq == 14, "acq with fast DCO falls with proportional term");
    tdc(0);
    cycles(2);
    check(acq == 22 && dut.u_acq.fraction == 8'd224, "acq integral after one code of -2");

    // Handover after sixteen zeros
    $display("handover");
    tdc(1);
    cycles(1);
    tdc(0);
    cycles(15);
    tdc(1);
    cycles(1);
    check(state == 3'd1, "fifteen zeros keep acquisition");
    tdc(0);
    decide(0, 0);
    count = 0;
    while (state == 3'd1 && count < 40) begin
      cycles(1);
      count++;
    end
    $display("cycles to gear A %0d", count);
    check(state == 3'd2 && count == 16, "sixteen zeros hand over to gear A");
    // Expect 6.6875 + 0.125 * 2.6875 DAC LSBs with 14 fractional bits
    check(dut.u_acq.fraction == 8'd32 && dut.u_bb.integ == 18'd115072,
          "integrator preset from the acquisition fraction");

    // Zeros read with the edge out of the TDC's range do not hand over
    $display("handover from out of range");
    defaults();
    restart();
    wait_state(ACQUIRE, 40, waited);
    count = 0;
    repeat (20) begin
      cycles(1);
      if (state != ACQUIRE) count++;
    end
    check(count == 0, "zeros from the start of acquisition do not hand over");
    tdc(3);
    cycles(1);
    tdc(0);
    repeat (20) begin
      cycles(1);
      if (state != ACQUIRE) count++;
    end
    check(count == 0, "zeros after a code of 3 do not hand over");
    tdc(-1);
    cycles(1);
    lead = 3'b111;
    lag  = 3'b111;
    repeat (20) begin
      cycles(1);
      if (state != ACQUIRE) count++;
    end
    check(count == 0, "both lines full read zero but do not hand over");
    tdc(-1);
    cycles(1);
    tdc(0);
    wait_state(GEAR_A, 40, waited);
    check(state == GEAR_A && waited == 16, "zeros after a code of -1 hand over after sixteen cycles");

    // Gear A signs, with the integral held until the first reversal
    $display("gear A");
    held = acq;
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(1);
    check(acq == held - 1 && dut.u_bb.integ == integ_before, "early acts on the word at the next edge");
    cycles(4);
    check(acq == held - 1, "early lowers the acquisition word by stepA");
    check(dut.u_bb.integ == integ_before, "integrator held while the decisions stay early");
    decide(0, 1);
    cycles(1);
    check(acq == held + 1 && dut.u_bb.integ - integ_before == 18'd1 << 11,
          "first reversal raises the word and starts the integrator");
    integ_before = dut.u_bb.integ;
    cycles(4);
    check(acq == held + 1, "late raises the acquisition word by stepA");
    check(dut.u_bb.integ - integ_before == 18'd4 << 11, "late steps the integrator up by alpha A");
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(1);
    check(integ_before - dut.u_bb.integ == 18'd1 << 11, "early steps the integrator down by alpha A");
    decide(1, 1);
    cycles(2);
    check(acq == held, "invalid decision leaves the word");

    // Gear A step of five words, and larger settings held at five
    $display("gear A step");
    for (int setting = 5; setting <= 7; setting += 2) begin
      defaults();
      step_a = 3'(setting);
      restart();
      reach_gear_a();
      held = acq;
      decide(1, 0);
      cycles(2);
      check(acq == held - 6'd5, $sformatf("early lowers the word by 5 with step_a = %0d", setting));
      decide(0, 1);
      cycles(2);
      check(acq == held + 6'd5, $sformatf("late raises the word by 5 with step_a = %0d", setting));
    end

    // Whole words carried out of the integrator in gear A
    $display("gear A carry");
    defaults();
    restart();
    reach_gear_a();
    held = acq;
    decide(1, 0);
    cycles(2);
    decide(0, 1);
    carried = 1'b0;
    for (int i = 0; i < 60 && !carried; i++) begin
      integ_before = dut.u_bb.integ;
      cycles(1);
      carried = dut.u_bb.integ < integ_before;
    end
    check(carried && acq == held + 6'd2, "late decisions carry a word out of the integrator");
    check(integ_before + (18'd1 << 11) - dut.u_bb.integ == 18'd43 << 10,
          "the carry takes ratio DAC codes off the integrator");
    decide(1, 1);
    cycles(2);
    check(acq == held + 6'd1, "the carried word is held");

    // Gears advance on reversals while the code and the edge hold
    $display("gear advance");
    defaults();
    reversals_a = 8'd8;
    reversals_b = 8'd8;
    reversals_c = 8'd8;
    restart();
    reach_gear_a();
    check(state == GEAR_A, "normal start reaches gear A");
    begin
      int in_a, in_b, in_c, on_b, on_c;
      in_a = 0; in_b = 0; in_c = 0; on_b = 0; on_c = 0;
      for (int k = 0; k < 320; k++) begin
        if (state == TRACK)
          decide(0, 0);
        else
          decide(k % 2 == 0, k % 2 == 1);
        if (state == GEAR_A) in_a++;
        if (state == GEAR_B) in_b++;
        if (state == GEAR_C) in_c++;
        cycles(1);
        if (gear == 2'b01) on_b++;
        if (gear == 2'b10) on_c++;
      end
      $display("cycles in A %0d B %0d C %0d, gear B on %0d, gear C on %0d", in_a, in_b, in_c, on_b, on_c);
      // Gear A's first decision follows invalid ones, so it is no reversal.
      // Its second one, late, opens a balance window, which the reversal to
      // late after 160 decisions closes with a sum of zero, after gear A's
      // window of 48. Gears B and C leave after their windows of 48 and 72.
      check(in_a == 163 && in_b == 49 && in_c == 73,
            "gears A, B and C each leave after their windows, gear A on a balanced window");
      check(on_b == 49 && on_c == 73, "gear enables follow the state");
      check(state == TRACK && beta == 4'd8, "tracking with eight units");
    end
    decide(1, 0);
    cycles(1);
    integ_before = dut.u_bb.integ;
    cycles(4);
    check(dut.u_bb.integ == integ_before, "tracking integrator held before its first reversal");
    decide(0, 1);
    cycles(1);
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(4);
    check(integ_before - dut.u_bb.integ == 18'd4 << 6, "tracking integrator step is alpha T");

    // No advance while the TDC code wanders over three values
    defaults();
    reversals_a = 8'd8;
    restart();
    reach_gear_a();
    for (int k = 0; k < 60; k++) begin
      decide(k % 2 == 0, k % 2 == 1);
      tdc((k / 3) % 3 - 1);
      cycles(1);
    end
    check(state == GEAR_A, "reversals do not count while the code spans three values");
    tdc(0);
    for (int k = 0; k < 60; k++) begin
      decide((k / 5) % 2 == 0, (k / 5) % 2 == 1);
      cycles(1);
    end
    check(state == GEAR_A, "reversals do not count between runs over the gear's bound");
    for (int k = 0; k < 60; k++) begin
      decide(k % 2 == 0, k % 2 == 1);
      cycles(1);
    end
    check(state == GEAR_A, "gear A waits for a balance window after the runs shorten");
    count = 0;
    while (state == GEAR_A && count < 100) begin
      decide(count % 2 == 0, count % 2 == 1);
      cycles(1);
      count++;
    end
    check(state == GEAR_B && count <= 68, "gear A advances once the code holds, the runs are short and a window balances");

    // Gear A advances only on a balanced window
    $display("gear A balance");
    balance_case(0, 1'b0, 0, count);
    $display("runs of three: gear A left after %0d cycles", count);
    check(count == 167 && state == GEAR_B, "runs of three balance after 162 decisions and advance on the next reversal");
    balance_case(1, 1'b0, 0, count);
    $display("two more early decisions every 162: gear A left after %0d cycles", count);
    check(count == 168 && state == GEAR_B, "two more early decisions in 162 advance");
    balance_case(1, 1'b1, 0, count);
    $display("two more late decisions every 162: gear A left after %0d cycles", count);
    // Late first, the first reversal to late comes two decisions later
    check(count == 170 && state == GEAR_B, "two more late decisions in 162 advance");
    balance_case(2, 1'b0, 0, count);
    $display("four more early decisions every 162: state %0d after %0d cycles", state, count);
    check(count == 600 && state == GEAR_A, "four more early decisions in 162 hold gear A");
    balance_case(2, 1'b1, 0, count);
    $display("four more late decisions every 162: state %0d after %0d cycles", state, count);
    check(count == 600 && state == GEAR_A, "four more late decisions in 162 hold gear A");
    balance_case(2, 1'b0, 200, count);
    check(count == 600 && state == GEAR_A && !timeout, "gear A with its reversals waits for the balance without a time-out");
    defaults();
    reversals_a = 8'd8;
    dwell_a = 8'd100;
    restart();
    reach_gear_a();
    for (int k = 0; k < 120; k++) begin
      decide((k / 5) % 2 == 0, (k / 5) % 2 == 1);
      cycles(1);
    end
    decide(0, 0);
    $display("runs of five: state %0d, time-out %0d in gear %0d", state, timeout, timeout_gear);
    check(state == GEAR_A && timeout && timeout_gear == 2'd0, "gear A without its reversals still times out");

    // A count of zero, which only the testbench wrappers pass, advances at once
    defaults();
    relock      = 1'b1;
    reversals_b = 8'd0;
    reversals_c = 8'd0;
    restart();
    wait_state(TRACK, 10, waited);
    check(state == TRACK && waited <= 3, "counts of zero pass gears B and C at once");

    // Time-out back to gear A with its cause
    $display("gear time-out");
    defaults();
    relock  = 1'b1;
    reversals_b = 8'd4;
    dwell_a = 8'd30;
    dwell_b = 8'd20;
    restart();
    check(state == GEAR_B && !timeout, "relock starts in gear B without a time-out");
    count = 0;
    while (state == GEAR_B && count < 40) begin
      decide(count % 2 == 0, count % 2 == 1);
      tdc((count / 2) % 3 - 1);
      cycles(1);
      count++;
    end
    $display("gear B timed out after %0d cycles, state %0d, cause gear %0d", count, state, timeout_gear);
    check(count == 20 && state == GEAR_A, "gear B times out after its dwell into gear A");
    check(timeout && timeout_gear == 2'd1 && timeouts == 2'd1, "time-out recorded with gear B as its cause");
    count = 0;
    while (state == GEAR_A && timeouts == 2'd1 && count < 40) begin
      decide(count % 2 == 0, count % 2 == 1);
      tdc((count / 2) % 3 - 1);
      cycles(1);
      count++;
    end
    check(timeouts == 2'd2 && timeout_gear == 2'd0 && state == GEAR_A && count == 30,
          "a second time-out, in gear A, is counted and recorded");
    tdc(0);
    decide(0, 0);
    restart();
    check(!timeout && timeout_gear == 2'd0, "a new start clears the time-out");

    // Each gear holds its integral again on entry
    $display("integral hold on gear entry");
    relock_gear_b(8'd16, 8'd40);
    integ_before = dut.u_bb.integ;
    decide(0, 1);
    cycles(3);
    check(state == GEAR_B && dut.u_bb.integ == integ_before, "gear B holds its integral over equal decisions");
    decide(1, 0);
    cycles(1);
    check(integ_before - dut.u_bb.integ == 18'd1 << 9, "gear B integrates from its first reversal");
    count = 0;
    while (state == GEAR_B && count < 100) begin
      decide(count % 2 == 1, count % 2 == 0);
      cycles(1);
      count++;
    end
    check(state == GEAR_C, "gear B advances to gear C");
    decide(1, 1);
    cycles(2);
    decide(1, 0);
    cycles(1);
    integ_before = dut.u_bb.integ;
    cycles(8);
    check(state == GEAR_C && dut.u_bb.integ == integ_before, "gear C holds again after the gear change");
    decide(0, 1);
    cycles(1);
    check(dut.u_bb.integ - integ_before == 18'd1 << 7, "gear C integrates from its own first reversal");

    // Gear C starts from the middle of gear B's last whole run
    $display("gear C takes the mean of gear B's integral");
    relock_gear_b(8'd8, 8'd16);
    begin
      logic [17:0] low, high, seen_low, seen_high;
      low = '1;
      high = '0;
      count = 0;
      while (state == GEAR_B && count < 200) begin
        decide((count / 3) % 2 == 0, (count / 3) % 2 == 1);
        cycles(1);
        count++;
        // the triangle of the last six decisions, taken before the entry
        if (state == GEAR_B) begin
          if (count % 6 == 0) begin
            seen_low = low;
            seen_high = high;
            low = '1;
            high = '0;
          end
          if (dut.u_bb.integ < low) low = dut.u_bb.integ;
          if (dut.u_bb.integ > high) high = dut.u_bb.integ;
        end
      end
      // the entry cycle loads the midpoint at its end
      decide(1, 1);
      cycles(1);
      $display("gear B left after %0d cycles, integral %0d..%0d, gear C starts at %0d",
               count, seen_low, seen_high, dut.u_bb.integ);
      check(state == GEAR_C && seen_high - seen_low == 18'd3 << 9,
            "gear B's runs of three make a triangle of three integral steps");
      check(dut.u_bb.integ == seen_low + (18'd3 << 8), "gear C starts from the triangle's midpoint");
    end

    // Gear B starts from the middle of gear A's last whole run, counted in
    // the frame of the held word, which gear A's carries move
    // A ratio of 3 (a word share of 3072) against gear A's step of 2048 makes
    // the triangle cross a carry bound in every run, so a mean taken across
    // a carry without moving the run's ends is half a share off.
    $display("gear B takes the mean of gear A's integral");
    for (int share = 0; share < 2; share++) begin
      logic [17:0] word_share;
      int unwrapped, low, high, seen_low, seen_high, expected, start_word;
      defaults();
      reversals_a = 8'd8;
      ratio_cfg   = share == 0 ? 6'd43 : 6'd3;
      word_share  = 18'(ratio_cfg) << 10;
      restart();
      reach_gear_a();
      start_word = dut.acq_held;
      low = 1 << 30;
      high = -(1 << 30);
      seen_low = 0;
      seen_high = 0;
      count = 0;
      carried = 1'b0;
      while (state == GEAR_A && count < 400) begin
        decide((count / 3) % 2 == 0, (count / 3) % 2 == 1);
        cycles(1);
        count++;
        if (state == GEAR_A) begin
          if (dut.acq_held != start_word) carried = 1'b1;
          unwrapped = int'(dut.u_bb.integ) + int'(word_share) * (int'(dut.acq_held) - start_word);
          if (count % 6 == 0) begin
            seen_low = low;
            seen_high = high;
            low = 1 << 30;
            high = -(1 << 30);
          end
          if (unwrapped < low) low = unwrapped;
          if (unwrapped > high) high = unwrapped;
        end
      end
      decide(1, 1);
      cycles(1);
      expected = (seen_low + seen_high) / 2 - int'(word_share) * (int'(dut.acq_held) - start_word);
      $display("ratio %0d: gear A left after %0d cycles, carries %0d, integral %0d..%0d, gear B starts at %0d, expected %0d",
               ratio_cfg, count, carried, seen_low, seen_high, dut.u_bb.integ, expected);
      check(state == GEAR_B && seen_high - seen_low == 3 << 11, "gear A's runs of three make a triangle of three steps");
      check(share == 0 || carried, "a word share of 3072 makes gear A carry in every run");
      check(int'(dut.u_bb.integ) == expected,
            $sformatf("gear B starts from the middle of gear A's run, ratio %0d", ratio_cfg));
    end

    // A gear whose entry error exceeds its step never reverses: the hold ends
    // after forty equal decisions
    $display("integral hold ends after a run of forty");
    relock_gear_b(8'd40, 8'd16);
    // The first late decision falls in the entry cycle, which is not counted
    decide(0, 1);
    cycles(1);
    integ_before = dut.u_bb.integ;
    count = 0;
    while (dut.u_bb.integ == integ_before && count < 60) begin
      cycles(1);
      count++;
    end
    $display("gear B integral first moved after %0d further late decisions", count);
    check(state == GEAR_B && count == 40 && dut.u_bb.integ - integ_before == 18'd1 << 9,
          "gear B's integral starts on the fortieth late decision after its entry, without a reversal");
    integ_before = dut.u_bb.integ;
    cycles(3);
    check(dut.u_bb.integ - integ_before == 18'd3 << 9, "and steps on every late decision after it");

    // H2 in the gears acts only on a large code
    $display("H2 hold in gears");
    defaults();
    relock = 1'b1;
    acq_cfg = 6'd30;
    restart();
    wait_state(3'd3, 10, waited);
    tdc(1);
    cycles(6);
    check(acq == 6'd30, "code of +1 is ignored in the gears");
    tdc(2);
    cycles(1);
    check(acq == 6'd38, "code of +2 acts in the gears");
    tdc(0);
    tdc(0);
    cycles(2);
    check(acq == 6'd30, "word returns to the integral after a large code");

    // Relock from stored codes
    $display("relock");
    defaults();
    relock    = 1'b1;
    band_cfg  = 4'd9;
    acq_cfg   = 6'd40;
    integ_cfg = 8'h95;
    restart();
    count = 0;
    visited = 1'b0;
    while (state != 3'd3 && count < 10) begin
      cycles(1);
      count++;
      if (state == 3'd1 || state == 3'd2) visited = 1'b1;
    end
    check(state == 3'd3 && !visited, "relock starts in gear B");
    check(band == 4'd9 && acq == 6'd40 && dut.u_bb.integ == 18'h95 << 10, "relock loads band, word and integrator");
    count = 0;
    for (int i = 0; i < 8; i++) begin
      if (dac < 4'd8 || dac > 4'd11) count++;
      cycles(1);
    end
    check(count == 0, "DAC stays near the stored integrator after relock");

    // Relock with the divided edge either side of the reference
    $display("relock next to the divided edge");
    relock_edge_case(-0.2);
    relock_edge_case(-0.1);
    relock_edge_case(0.1);
    relock_edge_case(0.2);

    $display("relock one TDC step off the centre");
    off_centre_case(-0.5, 3000);
    off_centre_case(0.5, 3000);

    // Gear A times out into gear A again wherever the zero bin is read
    for (int slipping = 0; slipping < 2; slipping++) begin
      defaults();
      dwell_a = 8'd200;
      restart();
      reach_gear_a();
      if (slipping) begin
        tdc_auto   = 1'b1;
        dco_offset = 100e6;
      end
      seen  = 1'b0;
      count = 0;
      while (!timeout && count < 300) begin
        decide(count % 7 >= 5, count % 7 < 5);
        if (!slipping) tdc(-(count % 2));
        cycles(1);
        seen |= tdc_read == 0 && slipping;
        count++;
      end
      if (slipping)
        $display("gear A 100 MHz off, the edge slipping 312 ps a cycle: time-out after %0d cycles, state %0d", count, state);
      else
        $display("gear A with the code alternating 0 and -1: time-out after %0d cycles, state %0d", count, state);
      check(timeout && timeout_gear == 2'd0 && state == GEAR_A && (seen || !slipping),
            slipping ? "gear A at a neighbouring harmonic times out into gear A"
                     : "gear A on the zero bin's boundary times out into gear A");
      tdc_auto   = 1'b0;
      dco_offset = 0.0;
      tdc(0);
      decide(0, 0);
    end

    // Integrator rails
    $display("rails");
    defaults();
    relock = 1'b1;
    alpha_shift_b = 4'd0;
    integ_cfg = 8'h40;
    restart();
    wait_state(3'd3, 10, waited);
    decide(0, 1);
    cycles(1);
    decide(1, 0);
    cycles(8);
    check(dut.u_bb.integ == 18'd1 << 14 && integ_rail, "integrator stops at the modulator's low end");
    decide(0, 1);
    cycles(20);
    check(dut.u_bb.integ == (18'd14 << 14) - 18'd1 && integ_rail, "integrator stops at the modulator's high end");
    check(!dsm_clamped, "the modulator never clamps a stepped integral");

    // DSM mean and clamp
    $display("dsm");
    dsm_case(8'h15, 1.3125, 1'b0);
    dsm_case(8'h6B, 6.6875, 1'b0);
    dsm_case(8'hD0, 13.0, 1'b0);
    dsm_case(8'hDF, 13.9375, 1'b0);
    dsm_case(8'h08, 1.0, 1'b1);
    dsm_case(8'hF8, 14.0 - 1.0 / 1024, 1'b1);

    // Band search on the DCO model
    $display("band search");
    search_case(2.9e9 + 4e6 - 0.4 * 31.2e6, 31.2e6, 1'b0, count);
    // Band 9 gives 3.173 GHz and band 10 3.204 GHz, two counts closer
    check(state == ACQUIRE && band == 4'd10 && !band_fail, "search keeps band 10, the closer neighbour");
    check(last_trial == 10, "the neighbour was counted last");
    check(count >= 215 && count <= 220, $sformatf("search takes 217 cycles from Start with the neighbour, %0d", count));
    search_case(2.9e9, 31.2e6, 1'b0, count);
    // Band 9 gives 3.181 GHz and band 10 3.212 GHz, within a count of a tie
    check(state == ACQUIRE && (band == 4'd9 || band == 4'd10) && !band_fail,
          "a band 19 MHz low against one 12 MHz high keeps either");
    search_case(2.9e9 + 0.4 * 31.2e6, 31.2e6, 1'b0, count);
    // Band 9 now gives 3.193 GHz and band 10 3.225 GHz
    check(state == ACQUIRE && band == 4'd9 && !band_fail, "search keeps band 9 when it is closer");
    search_case(3.2e9 - 9.5 * 31.2e6, 31.2e6, 1'b0, count);
    // A tie between bands 9 and 10 may end in either, never in a failure
    check(state == ACQUIRE && (band == 4'd9 || band == 4'd10) && !band_fail, "a tie keeps band 9 or 10");
    search_case(3.2e9 - 15 * 31.2e6 - 30e6, 31.2e6, 1'b0, count);
    check(state == ACQUIRE && band == 4'd15 && !band_fail, "top band 30 MHz slow is within reach");
    search_case(3.2e9 - 15 * 31.2e6 + 10e6, 31.2e6, 1'b0, count);
    check(state == ACQUIRE && band == 4'd15 && !band_fail, "top band just above the target is kept");

    // Band searches that cannot succeed
    $display("band search failures");
    search_case(2.5e9, 31.2e6, 1'b0, count);
    check(state == FAIL && band_fail && fail_cause == 3'd3 && band == 4'd15,
          "DCO too slow in every band fails at the high end");
    search_case(3.3e9, 31.2e6, 1'b0, count);
    check(state == FAIL && band_fail && fail_cause == 3'd2 && band == 4'd0,
          "DCO too fast in every band fails at the low end");
    search_case(0.0, 0.0, 1'b1, count);
    check(state == FAIL && band_fail && fail_cause == 3'd4 && (band == 4'd7 || band == 4'd8),
          "a gap of 100 MHz around the target fails beyond the acquisition reach");
    check(!dco_dead, "a failed search does not flag a dead DCO");
    enable = 1'b0;
    cycles(2);
    check(state == START, "disable returns to Start");
    enable = 1'b1;
    cycles(2);
    check(!band_fail && fail_cause == 3'd0, "a new start clears the failure");

    // DCO dead
    $display("DCO dead");
    defaults();
    dco_on = 1'b0;
    restart();
    wait_state(FAIL, 40, waited);
    check(state == FAIL && band_fail && fail_cause == 3'd1 && dco_dead, "no DCO clock at enable fails with cause 1");
    defaults();
    relock = 1'b1;
    restart();
    reach_tracking(waited);
    lock_up(400, waited);
    check(state == TRACK && lock && !dco_dead, "lock with the DCO running");
    dco_on = 1'b0;
    count = 0;
    while (state != FAIL && count < 60) begin
      cycles(1);
      count++;
    end
    $display("DCO stopped in tracking: fail after %0d cycles", count);
    check(!lock, "lock is low at the edge that leaves tracking for a dead DCO");
    check(state == FAIL && dco_dead && fail_cause == 3'd1 && count >= 32 && count <= 36,
          "DCO stopping in tracking fails with cause 1 after 32 cycles");

    // Reference lost in lock and its return
    $display("reference lost");
    defaults();
    relock = 1'b1;
    restart();
    reach_tracking(waited);
    lock_up(400, waited);
    check(lock && !ref_lost, "locked with the reference running");
    cycles(5);
    ref_on = 1'b0;
    // Eight divided cycles, plus two for the reference count's synchroniser
    #75;
    check(lock && !ref_lost, "lock holds for seven divided cycles without the reference");
    #50;
    check(!lock && ref_lost, "lock falls with ref_lost and no reference edge");
    check(lock_fall, "lock_fall waits for the first reference edge");
    last_state = state;
    #500;
    check(!lock && ref_lost && state == last_state, "loop waits while the reference is absent");
    ref_on = 1'b1;
    seen = 1'b0;
    count = 0;
    @(posedge ref_clk);
    #1;
    check(!lock_fall, "lock_fall ends at the first reference edge");
    while (state != ACQUIRE && count < 10) begin
      cycles(1);
      seen |= lock_fall || lock;
      count++;
    end
    check(state == ACQUIRE && !lock && !seen, "reference return restarts from acquisition without a lock glitch");
    cycles(4);
    check(!ref_lost, "ref_lost clears once the reference is back");

    // Loss of lock on a long run and on a code two steps away
    $display("loss of lock");
    for (int run = 60; run <= 70; run += 10) begin
      defaults();
      relock = 1'b1;
      restart();
      reach_tracking(waited);
      lock_up(400, waited);
      count = 0;
      outside = 0;
      while (lock && count < run) begin
        decide(1, 0);
        cycles(1);
        count++;
        if (lock && state != TRACK)
          outside++;
      end
      decide(0, 1);
      cycles(2);
      check(outside == 0, "lock is low in every cycle outside tracking");
      $display("run of %0d early decisions: lock %0d after %0d, state %0d", run, lock, count, state);
      if (run < 64)
        check(lock && state == TRACK, "a run of 60 keeps lock");
      else
        check(!lock && count >= 64 && count <= 66 && state == ACQUIRE,
              "a run over 64 drops lock and restarts acquisition");
    end
    for (int step = 1; step <= 2; step++) begin
      defaults();
      relock = 1'b1;
      restart();
      reach_tracking(waited);
      lock_up(400, waited);
      tdc(step);
      cycles(3);
      if (step == 1)
        check(lock, "a code one step from its value at lock keeps lock");
      else
        check(!lock && state == ACQUIRE, "a code two steps from its value at lock drops lock");
      tdc(0);
    end

    // Loss of lock with the integrator held beyond the DAC's range
    defaults();
    relock = 1'b1;
    alpha_shift_t = 4'd0;
    restart();
    reach_tracking(waited);
    lock_up(400, waited);
    count = 0;
    peak = 0;
    while (lock && count < 400) begin
      decide(count % 3 == 2, count % 3 != 2);
      cycles(1);
      if (integ_rail) peak++;
      count++;
    end
    $display("integrator rising two steps in three: lock fell after %0d cycles, %0d of them at the rail", count, peak);
    check(!lock && peak >= 256 && peak <= 260, "256 cycles at the modulator's rail drop lock");
    check(dut.u_bb.integ >= (18'd13 << 14) - 18'd1 && dut.u_bb.integ <= (18'd14 << 14) - 18'd1,
          "the integral stays within a DAC LSB of the high end");

    // Re-centring steps in lock
    $display("re-centring");
    for (int side = 0; side < 2; side++) begin
      int steps, last_step;
      bit units_ok, integ_ok;
      logic [5:0] word_before;
      logic [17:0] integ_then;
      logic [15:0] trim_then;
      defaults();
      relock      = 1'b1;
      recentre_en = side == 0 ? 1'b0 : 1'b1;
      // 4.5 DAC LSB is below the centre by more than one word (2.6875 LSB)
      integ_cfg   = 8'h48;
      restart();
      reach_tracking(waited);
      word_before = acq;
      lock_up(400, waited);
      decide(1, 1);
      integ_before = dut.u_bb.integ;
      units_ok = 1'b1;
      integ_ok = 1'b1;
      steps = 0;
      last_step = 0;
      for (int k = 0; k < 1100; k++) begin
        integ_then = dut.u_bb.integ;
        trim_then = trim;
        cycles(1);
        if (trim != trim_then) begin
          steps++;
          if (steps > 1 && k - last_step != 64) units_ok = 1'b0;
          last_step = k;
          if (dut.u_bb.integ - integ_then != 18'd43 << 6) integ_ok = 1'b0;
          if (steps == 1 && !(acq == word_before - 6'd1 && trim == 16'h7FFF)) units_ok = 1'b0;
          if (steps > 1 && trim != trim_then >> 1) units_ok = 1'b0;
        end
      end
      $display("recentre_en %0d: %0d steps, word %0d to %0d, trim %h, integrator %0d to %0d",
               recentre_en, steps, word_before, acq, trim, integ_before, dut.u_bb.integ);
      if (side == 0)
        check(steps == 0 && trim == 16'd0 && acq == word_before, "no re-centring with recentre_en low");
      else begin
        check(steps == 16 && units_ok, "sixteen unit steps 64 cycles apart, the first carrying the word down");
        check(integ_ok && integ_before + 18'd43 * 1024 == dut.u_bb.integ,
              "each step raises the integrator by a sixteenth of a word");
        check(lock && !recentring && trim == 16'h0000 && acq == word_before - 6'd1,
              "lock held through the ramp, which ends one word down");
      end
    end

    // Lock qualification
    $display("lock");
    for (int run = 30; run <= 34; run += 4) begin
      defaults();
      relock  = 1'b1;
      restart();
      reach_tracking(waited);
      count = 0;
      while (!lock && count < 700) begin
        decide((count / run) % 2 == 0, (count / run) % 2 == 1);
        cycles(1);
        count++;
      end
      $display("runs of %0d: lock after %0d cycles", run, count);
      if (run <= 32)
        check(lock && count >= 336 && count <= 348, "lock after 336 cycles with runs of 30");
      else
        check(!lock, "no lock with runs of 34");
    end

    // A code toggling between adjacent values still locks; two steps apart does not
    for (int spread = 1; spread <= 2; spread++) begin
      defaults();
      relock  = 1'b1;
      restart();
      reach_tracking(waited);
      count = 0;
      while (!lock && count < 700) begin
        decide(count % 2 == 0, count % 2 == 1);
        tdc((count % 3 == 0) ? spread : 0);
        cycles(1);
        count++;
      end
      $display("code toggling by %0d: lock after %0d cycles", spread, count);
      if (spread == 1)
        check(lock && count <= 348, "lock with the code toggling between adjacent values");
      else
        check(!lock, "no lock with the code toggling two steps");
    end
    tdc(0);


    // Carry guard from the held word
    $display("gear A carry guard");
    defaults();
    acq_cfg = 6'd61;
    restart();
    reach_gear_a();
    held = dut.u_acq.held;
    $display("held word %0d in gear A", held);
    check(held == 6'd61, "gear A holds word 61");
    decide(1, 0);
    cycles(2);
    decide(0, 1);
    carried = 1'b0;
    for (int i = 0; i < 60 && !carried; i++) begin
      cycles(1);
      carried = dut.u_acq.held != held;
    end
    check(carried && dut.u_acq.held == 6'd62 && acq == 6'd63, "a word is carried to 62 with a full step above it");
    carried = 1'b0;
    for (int i = 0; i < 100; i++) begin
      cycles(1);
      if (dut.u_acq.held != 6'd62) carried = 1'b1;
    end
    check(!carried && acq == 6'd63, "no carry past 62, which would cut the step");
    decide(1, 1);

    // Gear A next to the bank's end, closed around a phase model
    // The word's share and the integrator set the frequency, 4.03 MHz a word
    // and a word to 2.6875 DAC codes as at fast, zero at gear A's entry. Each
    // decision reads the phase a cycle late, as the sampler and the word's
    // register make it. Gear B must start within its half step, 0.5 MHz. The
    // third run starts the integrator 2.7 codes up, too low to give a word.
    $display("gear A next to the bank's end");
    for (int side = 0; side < 3; side++) begin
      real kword;
      real kcode;
      real lead_ps;
      real late_ps;
      real error_mhz;
      real residual;
      real window [0:159];
      real window_sum;
      int  cut;
      logic [5:0]  held_entry;
      logic [17:0] integ_entry;
      defaults();
      step_a        = 3'd5;
      alpha_shift_a = 4'd2;
      dwell_a       = 8'd200;
      dwell_b       = 8'd200;
      acq_cfg       = side == 1 ? 6'd59 : 6'd4;
      integ_cfg     = side == 2 ? 8'h10 : 8'h6B;
      kword = 4.03;
      kcode = kword / 2.6875;
      restart();
      reach_gear_a();
      held_entry  = dut.u_acq.held;
      integ_entry = integ_word;
      lead_ps = 0.0;
      late_ps = 0.0;
      cut = 0;
      count = 0;
      while (state == GEAR_A && count < 2000) begin
        decide(late_ps > 0.0, late_ps <= 0.0);
        cycles(1);
        error_mhz = kword * (int'(acq) - int'(held_entry))
                  + kcode * (real'(integ_word) - real'(integ_entry)) / 16384.0;
        late_ps = lead_ps;
        lead_ps += 3.125 * error_mhz;
        if (dut.u_acq.held < 6'd5 || dut.u_acq.held > 6'd58) cut++;
        window[count % 160] = error_mhz;
        count++;
      end
      window_sum = 0.0;
      for (int k = 0; k < 160; k++) window_sum += window[k] / 160.0;

      // Read gear B's start once its entry has loaded the integral
      cycles(1);
      residual = kword * (int'(dut.u_acq.held) - int'(held_entry))
               + kcode * (real'(integ_word) - real'(integ_entry)) / 16384.0;
      $display("word %0d at entry: gear A left after %0d cycles (%0d within a step of the end), held word %0d, gear A's mean %0.2f MHz, gear B starts %0.2f MHz off",
               held_entry, count, cut, dut.u_acq.held, window_sum, residual);
      check(state == GEAR_B && residual < 0.5 && residual > -0.5,
            $sformatf("gear A entered at word %0d, integrator %0d, hands gear B less than half its step",
                      held_entry, integ_entry));
      if (side == 2)
        check(dut.u_acq.held == held_entry, "with no room in the integrator the word stays and the step is cut both ways");
      decide(0, 0);
    end

    // Acquisition time-out
    $display("acquisition time-out");
    defaults();
    restart();
    wait_state(ACQUIRE, 40, waited);
    count = 0;
    while (!timeout && count < 1100) begin
      cycles(1);
      count++;
    end
    $display("acquisition timed out after %0d cycles, cause %0d", count, timeout_gear);
    check(timeout && timeout_gear == 2'd3 && timeouts == 2'd1 && count >= 1023 && count <= 1026,
          "acquisition times out after 1024 cycles with its own cause");
    check(state == ACQUIRE, "acquisition goes on after its time-out");
    count = 0;
    while (timeouts == 2'd1 && count < 1100) begin
      cycles(1);
      count++;
    end
    check(timeouts == 2'd2 && count == 1024, "a second acquisition time-out is counted");

    // Code spread taken in four bits
    $display("code spread");
    defaults();
    relock = 1'b1;
    restart();
    reach_tracking(waited);
    toggle_codes(0);
    tdc(3);
    #1;
    check(dut.u_lock.spread, "lock detector: a window of -1 to 0 followed by +3 reads as spread");
    tdc(0);
    cycles(1);
    toggle_codes(-1);
    check(dut.u_lock.held < 9'd2, "a window of -2 to -1, in which H2 moves the word, does not count");
    toggle_codes(0);
    check(dut.u_lock.held >= 9'd8, "a window of -1 to 0 counts");
    tdc(2);
    cycles(1);
    check(dut.u_lock.held == 9'd0, "a code of +2 after -1 to 0 restarts the lock count");
    tdc(0);
    defaults();
    relock = 1'b1;
    restart();
    toggle_codes(0);
    tdc(3);
    #1;
    check(state == GEAR_B && dut.u_sequencer.spread, "sequencer: a window of -1 to 0 followed by +3 reads as spread");
    toggle_codes(-1);
    check(dut.u_sequencer.reversals >= 8'd8, "gear B counts over -2 to -1");
    tdc(2);
    cycles(1);
    check(dut.u_sequencer.reversals == 8'd0, "a code of +2 after -2 to -1 restarts the reversal count");
    tdc(0);

    // Held loops lock, slipping loops do not
    $display("lock and gears against frequency");
    defaults();
    relock   = 1'b1;
    tdc_auto = 1'b1;
    restart();
    reach_tracking(waited);
    check(state == TRACK && waited < 150, $sformatf("held edge at code 0 advances through gears B and C, %0d cycles", waited));
    lock_up(400, waited);
    check(lock, $sformatf("held edge at code 0 locks without a code of +-1 first, %0d cycles", waited));
    defaults();
    relock   = 1'b1;
    tdc_auto = 1'b1;
    restart();
    align(4.0);
    count = 0;
    for (int k = 0; k < 400; k++) begin
      decide(k % 2 == 0, k % 2 == 1);
      cycles(1);
      if (state != GEAR_B) count++;
    end
    check(count == 0 && tdc_read == 0, "an edge held 4 ns out, at code 0, does not advance gear B");
    tdc_auto = 1'b0;
    align(0.1);
    reach_tracking(waited);
    tdc_auto = 1'b1;
    align(4.0);
    seen = 1'b0;
    count = 0;
    while (state == TRACK && count < 1000) begin
      decide(count % 2 == 0, count % 2 == 1);
      cycles(1);
      seen |= lock;
      count++;
    end
    check(!seen, "an edge held 4 ns out, at code 0, does not lock");
    check(state == GEAR_A && count >= 671 && count <= 673 && timeout && timeout_gear == 2'd2,
          $sformatf("tracking without lock returns to gear A after 672 cycles, %0d", count));

    for (int corner = 0; corner < 2; corner++) begin
      real offset;
      int run_length;
      int out_of_range;
      offset     = corner == 0 ? 13e6 : 2e6;
      run_length = corner == 0 ? 4 : 25;
      defaults();
      relock      = 1'b1;
      tdc_step_ns = corner == 0 ? 0.5 : 0.79;
      restart();
      tdc_auto   = 1'b1;
      dco_offset = offset;
      count = 0;
      for (int k = 0; k < 2000; k++) begin
        decide((k / run_length) % 2 == 0, (k / run_length) % 2 == 1);
        cycles(1);
        if (state != GEAR_B) count++;
      end
      check(count == 0, $sformatf("gear B does not advance %0.0f MHz off, runs of %0d, TDC step %0.2f ns",
                                  offset / 1e6, run_length, tdc_step_ns));
      tdc_auto   = 1'b0;
      dco_offset = 0.0;
      tdc(0);
      align(0.1);
      reach_tracking(waited);
      tdc_auto   = 1'b1;
      dco_offset = offset;
      seen = 1'b0;
      peak = 0;
      out_of_range = 0;
      count = 0;
      while (state == TRACK && count < 2000) begin
        decide((count / run_length) % 2 == 0, (count / run_length) % 2 == 1);
        cycles(1);
        seen |= lock;
        if (dut.u_lock.held > peak) peak = dut.u_lock.held;
        if (div_offset > 3.5 * tdc_step_ns || div_offset < -3.5 * tdc_step_ns) out_of_range++;
        count++;
      end
      $display("%0.0f MHz off: %0d of %0d cycles in tracking out of range at code 0, longest lock count %0d",
               offset / 1e6, out_of_range, count, peak);
      check(!seen, $sformatf("no lock %0.0f MHz off, runs of %0d, TDC step %0.2f ns",
                             offset / 1e6, run_length, tdc_step_ns));
      check(state == GEAR_A && count >= 671 && count <= 673 && timeout_gear == 2'd2,
            $sformatf("tracking %0.0f MHz off returns to gear A after 672 cycles, %0d", offset / 1e6, count));
    end
    tdc_auto = 1'b0;
    tdc(0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
