// Start-up and gear sequencer

module sequencer (
  input  logic              clk,
  input  logic              rst,
  input  logic              enable,
  input  logic              relock,
  input  logic              search_en,
  input  logic signed [2:0] code,
  input  logic              code_both,
  input  logic              in_range,
  input  logic [2:0]        div_index,
  input  logic              decision_valid,
  input  logic              decision_early,
  input  logic [7:0]        reversals_a,
  input  logic [7:0]        reversals_b,
  input  logic [7:0]        reversals_c,
  input  logic [7:0]        dwell_a,
  input  logic [7:0]        dwell_b,
  input  logic [7:0]        dwell_c,
  input  logic              div_moved,
  input  logic              div_dead,
  input  logic              ref_hold,
  input  logic              search_done,
  input  logic              search_fail,
  input  logic [2:0]        search_cause,
  input  logic              loss,
  input  logic              locked,
  input  logic [8:0]        lock_hold,
  output logic [2:0]        state,
  output logic [2:0]        next_state,
  output logic              load,
  output logic              preset,
  output logic              entry,
  output logic              search_start,
  output logic              sweep,
  output logic [6:0]        run,
  output logic              dco_dead,
  output logic              band_fail,
  output logic [2:0]        fail_cause,
  output logic              timeout,
  output logic [1:0]        timeout_gear,
  output logic [1:0]        timeouts
);

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] GEAR_A  = 3'd2;
  localparam logic [2:0] GEAR_B  = 3'd3;
  localparam logic [2:0] GEAR_C  = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] SEARCH  = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  localparam logic [2:0] NO_DCO_CLOCK = 3'd1;

  localparam logic [1:0] CAUSE_ACQUIRE = 2'd3;

  localparam int ZEROS = 16;

  // Reference cycles in Start: about 100 ns for the reference buffer's AC
  // coupling to settle, and long enough to see several divided edges
  localparam int START_CYCLES = 16;

  // Reference cycles in acquisition before a time-out, about four times the
  // longest acquisition the lock-time budget allows
  localparam int ACQUIRE_CYCLES = 1024;

  // Longest run of equal decisions over which reversals still count, for
  // gears A, B and C. A gear left with a residual near its own step makes
  // runs of (s + r)/(s - r) decisions, and the loop's cycle of delay adds one.
  localparam logic [6:0] BOUND_A = 7'd4;
  localparam logic [6:0] BOUND_B = 7'd4;
  localparam logic [6:0] BOUND_C = 7'd6;

  // Shortest qualifying window of each gear, 12 times its run bound
  // A slip that makes runs of b decisions moves the edge 156 ps / b a cycle,
  // and the window must carry it over two TDC steps at slow (1.58 ns), which
  // takes 10.1 b cycles, so that the two-adjacent-codes rule sees it.
  localparam logic [6:0] WINDOW_A = 7'd48;
  localparam logic [6:0] WINDOW_B = 7'd48;
  localparam logic [6:0] WINDOW_C = 7'd72;

  logic [2:0]        state_next;
  logic [3:0]        zeros;
  logic [5:0]        idle;
  logic              centred;
  logic [4:0]        waited;
  logic [1:0]        seen;
  logic [7:0]        elapsed;
  logic [7:0]        reversals;
  logic [7:0]        needed;
  logic [7:0]        dwell;
  logic [6:0]        bound;
  logic [6:0]        window;
  logic [6:0]        steady;
  logic [9:0]        acquiring;
  logic              acquire_expired;
  logic [9:0]        tracked;
  logic              track_expired;
  logic              gear;
  logic              advance;
  logic              expired;
  logic              running;
  logic              early_q;
  logic              reversal;
  logic signed [2:0] code_low;
  logic signed [2:0] code_high;
  logic signed [2:0] code_max;
  logic signed [2:0] code_min;
  logic              spread;
  logic [2:0]        anchor;
  logic [2:0]        offset;
  logic signed [1:0] place;
  logic signed [1:0] place_low;
  logic signed [1:0] place_high;
  logic signed [1:0] place_max;
  logic signed [1:0] place_min;
  logic              moved;
  logic              slipping;
  logic              balanced;
  logic              zero_bin;
  logic              zero_read;

  assign gear    = state == GEAR_A || state == GEAR_B || state == GEAR_C;
  assign running = state == ACQUIRE || gear || state == TRACK || state == SEARCH;

  // Pick the gear's settings
  always_comb begin
    case (state)
      GEAR_A:  begin needed = reversals_a; dwell = dwell_a; bound = BOUND_A; window = WINDOW_A; end
      GEAR_B:  begin needed = reversals_b; dwell = dwell_b; bound = BOUND_B; window = WINDOW_B; end
      default: begin needed = reversals_c; dwell = dwell_c; bound = BOUND_C; window = WINDOW_C; end
    endcase
  end

  // Ask gear A for as many early as late decisions too
  // Gear A's runs are 3 to 4 decisions long whatever its residual, because of
  // the loop's two cycles of delay, so reversals alone hand over residuals that
  // gear B cannot hold. A residual r against the step s shows as a balance r/s.
  gear_balance u_balance (
    .clk      (clk),
    .rst      (rst),
    .clear    (state != GEAR_A || state_next != state || expired),
    .count    (decision_valid),
    .early    (decision_early),
    .balanced (balanced)
  );

  // Advance on reversals, go back on the dwell time-out
  // A dwell of zero never times out. A count of zero advances at once; the
  // register block writes no count under 8, and only the loop bench's run with
  // every filter frozen uses it through the cosimulation wrapper.
  // Gear A that has qualified holds the phase and waits only for its
  // integral to settle, so it does not time out then.
  assign advance = gear && (needed == 0 || (reversals >= needed && steady >= window
                                             && (state != GEAR_A || balanced)));
  assign expired = gear && !advance && dwell != 0 && elapsed >= dwell - 8'd1
                   && !(state == GEAR_A && reversals >= needed && steady >= window);

  // Pick the next state
  always_comb begin
    state_next = state;
    if (!enable)
      state_next = START;
    else if (ref_hold && state == SEARCH)
      state_next = START;
    else if (ref_hold && running)
      state_next = ACQUIRE;
    else if (div_dead && running)
      state_next = FAIL;
    else begin
      case (state)
        START:
          if (relock)
            state_next = GEAR_B;
          else if (waited == 5'(START_CYCLES - 1))
            state_next = seen == 2'd2 ? (search_en ? SEARCH : ACQUIRE) : FAIL;
        SEARCH:
          if (search_done)
            state_next = search_fail ? FAIL : ACQUIRE;
        ACQUIRE:
          if (code == 0 && !code_both && zeros == 4'(ZEROS - 1))
            state_next = GEAR_A;
        GEAR_A:
          if (advance)
            state_next = GEAR_B;
          else if (expired)
            state_next = zero_read || zero_bin ? GEAR_A : ACQUIRE;
        GEAR_B:
          if (advance)
            state_next = GEAR_C;
          else if (expired)
            state_next = GEAR_A;
        GEAR_C:
          if (advance)
            state_next = TRACK;
          else if (expired)
            state_next = GEAR_A;
        TRACK:
          if (loss)
            state_next = ACQUIRE;
          else if (track_expired)
            state_next = GEAR_A;
        default: ;
      endcase
    end
  end

  assign next_state   = state_next;
  assign load         = state == START;
  assign preset       = state == ACQUIRE && state_next == GEAR_A;
  assign search_start = state != SEARCH && state_next == SEARCH;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state <= START;
      entry <= 1'b0;
    end else begin
      state <= state_next;
      entry <= state_next != state || expired;
    end
  end

  // Note whether gear A has read the edge in the zero bin since its entry
  // Gear A holds the sampler's phase wherever the divided edge lies, and H2
  // does not act on +-1 there, so an edge held one TDC step off is never
  // moved and gear A's time-out returns to acquisition instead. An edge that
  // slips through the bin at a neighbouring harmonic, or sits on its
  // boundary, reads zero at times and returns to gear A as before.
  assign zero_bin = code == 0 && in_range;

  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      zero_read <= 1'b0;
    else if (state != GEAR_A || state_next != state || expired)
      zero_read <= 1'b0;
    else if (zero_bin)
      zero_read <= 1'b1;
  end

  // Time acquisition
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      acquiring <= '0;
    else if (state != ACQUIRE || state_next != ACQUIRE)
      acquiring <= '0;
    else
      acquiring <= acquiring + 10'd1;
  end

  assign acquire_expired = state == ACQUIRE && state_next == ACQUIRE && acquiring == 10'(ACQUIRE_CYCLES - 1);

  // Time tracking until lock
  // A loop that slips in tracking never locks, and loss of lock needs a lock
  // first, so tracking returns to gear A when lock has not come within twice
  // its window. The time-out is recorded as gear C's, whose handover failed.
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      tracked <= '0;
    else if (state != TRACK || state_next != TRACK || locked)
      tracked <= '0;
    else
      tracked <= tracked + 10'd1;
  end

  assign track_expired = state == TRACK && !locked && lock_hold != 0 && tracked == {lock_hold, 1'b0} - 10'd1;

  // Watch for divided edges in Start
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      waited <= '0;
      seen   <= '0;
    end else if (state != START || !enable) begin
      waited <= '0;
      seen   <= '0;
    end else begin
      if (waited != 5'(START_CYCLES - 1))
        waited <= waited + 5'd1;
      if (div_moved && seen != 2'd2)
        seen <= seen + 2'd1;
    end
  end

  // Record failures and time-outs until the next start
  // timeouts counts every time-out, so that each one raises an interrupt.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      dco_dead     <= 1'b0;
      band_fail    <= 1'b0;
      fail_cause   <= '0;
      timeout      <= 1'b0;
      timeout_gear <= '0;
      timeouts     <= '0;
    end else begin
      if (state == START && enable && waited == 0) begin
        dco_dead     <= 1'b0;
        band_fail    <= 1'b0;
        fail_cause   <= '0;
        timeout      <= 1'b0;
        timeout_gear <= '0;
      end
      if (state_next == FAIL && state != FAIL) begin
        band_fail <= 1'b1;
        if (state == SEARCH && !div_dead) begin
          fail_cause <= search_cause;
        end else begin
          fail_cause <= NO_DCO_CLOCK;
          dco_dead   <= 1'b1;
        end
      end
      if (expired || acquire_expired || track_expired) begin
        timeout      <= 1'b1;
        timeout_gear <= state == ACQUIRE ? CAUSE_ACQUIRE : state == GEAR_A ? 2'd0 : state == GEAR_B ? 2'd1 : 2'd2;
        timeouts     <= timeouts + 2'd1;
      end
    end
  end

  // Count consecutive zero codes in acquisition
  // The TDC reads zero for most of the reference period, wherever the divided
  // edge lies more than its range behind the reference, and both lines claim
  // an edge far ahead of it. A run of zeros counts only after a code of +-1,
  // because an edge that comes into the centre passes through +-1, while one
  // that leaves the range last reads +-3.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      zeros   <= '0;
      centred <= 1'b0;
    end else if (state != ACQUIRE) begin
      zeros   <= '0;
      centred <= 1'b0;
    end else begin
      if (code == 3'sd1 || code == -3'sd1)
        centred <= 1'b1;
      else if (code != 0 || code_both)
        centred <= 1'b0;
      if (code != 0 || code_both || !centred)
        zeros <= '0;
      else if (zeros != 4'(ZEROS - 1))
        zeros <= zeros + 4'd1;
    end
  end

  // Sweep the word while the edge stays out of the TDC's range
  // With no frequency error left, for example when the reference returns to a
  // DCO still at frequency, an edge out of range never moves and the run of
  // zeros never starts. One word up every 64 idle cycles drifts it into range
  // within a few hundred cycles, and H2 then takes the offset out again.
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      idle <= '0;
    else if (state != ACQUIRE || centred || (code != 0 && !code_both))
      idle <= '0;
    else
      idle <= idle + 6'd1;
  end

  assign sweep = state == ACQUIRE && idle == 6'd63;

  // Measure runs of equal decisions
  assign reversal = decision_valid && run != 0 && decision_early != early_q;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      early_q <= 1'b0;
      run     <= '0;
    end else if (decision_valid) begin
      early_q <= decision_early;
      if (reversal || run == 0)
        run <= 7'd1;
      else if (run != '1)
        run <= run + 7'd1;
    end
  end

  // Count reversals while the edge holds its place and the runs stay short
  // The spread of the codes is taken in four bits, because a 3-bit difference
  // of +3 and -1 wraps negative. The divided edge must read in range, and its
  // Johnson state may take two adjacent values, since a held edge can sit on a
  // state change.
  assign code_max = code > code_high ? code : code_high;
  assign code_min = code < code_low ? code : code_low;
  assign spread   = $signed({code_max[2], code_max}) - $signed({code_min[2], code_min}) > 4'sd1;

  assign offset    = div_index - anchor;
  assign place     = offset == 3'd1 ? 2'sd1 : offset == 3'd7 ? -2'sd1 : 2'sd0;
  assign place_max = place > place_high ? place : place_high;
  assign place_min = place < place_low ? place : place_low;
  assign moved     = (offset != 3'd0 && offset != 3'd1 && offset != 3'd7)
                   || $signed({place_max[1], place_max}) - $signed({place_min[1], place_min}) > 3'sd1;

  assign slipping = spread || moved || !in_range || run > bound;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      elapsed    <= '0;
      reversals  <= '0;
      steady     <= '0;
      code_low   <= '0;
      code_high  <= '0;
      anchor     <= '0;
      place_low  <= '0;
      place_high <= '0;
    end else if (state_next != state || expired || !gear || slipping) begin
      if (state_next != state || expired || !gear)
        elapsed <= '0;
      else if (elapsed != '1)
        elapsed <= elapsed + 8'd1;
      reversals  <= '0;
      steady     <= '0;
      code_low   <= code;
      code_high  <= code;
      anchor     <= div_index;
      place_low  <= '0;
      place_high <= '0;
    end else begin
      if (elapsed != '1)
        elapsed <= elapsed + 8'd1;
      if (reversal && reversals != '1)
        reversals <= reversals + 8'd1;
      if (steady != '1)
        steady <= steady + 7'd1;
      if (code < code_low) code_low <= code;
      if (code > code_high) code_high <= code;
      if (place < place_low) place_low <= place;
      if (place > place_high) place_high <= place;
    end
  end

endmodule
