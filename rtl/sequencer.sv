// Start-up and gear sequencer

module sequencer (
  input  logic              clk,
  input  logic              rst,
  input  logic              relock,
  input  logic signed [2:0] code,
  input  logic              decision_valid,
  input  logic              decision_early,
  input  logic [7:0]        dwell_a,
  input  logic [7:0]        dwell_b,
  input  logic [7:0]        dwell_c,
  output logic [2:0]        state,
  output logic              load,
  output logic              preset,
  output logic              lock
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] GEAR_A  = 3'd2;
  localparam logic [2:0] GEAR_B  = 3'd3;
  localparam logic [2:0] GEAR_C  = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;

  localparam int ZEROS    = 16;
  localparam int HOLD     = 128;
  localparam int MAX_RUN  = 32;

  logic [3:0]        zeros;
  logic [7:0]        dwell;
  logic [2:0]        state_next;
  logic              dwell_done;
  logic signed [2:0] code_low;
  logic signed [2:0] code_high;
  logic              code_spread;
  logic              early_q;
  logic [5:0]        run;
  logic [7:0]        held;

  assign dwell_done = dwell <= 8'd1;

  // Pick the next state
  always_comb begin
    state_next = state;
    case (state)
      RESET:   state_next = relock ? GEAR_B : ACQUIRE;
      ACQUIRE: if (code == 0 && zeros == 4'(ZEROS - 1)) state_next = GEAR_A;
      GEAR_A:  if (dwell_done) state_next = GEAR_B;
      GEAR_B:  if (dwell_done) state_next = GEAR_C;
      GEAR_C:  if (dwell_done) state_next = TRACK;
      TRACK:   state_next = TRACK;
      default: state_next = RESET;
    endcase
  end

  assign load   = state == RESET;
  assign preset = state == ACQUIRE && state_next == GEAR_A;

  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      state <= RESET;
    else
      state <= state_next;
  end

  // Count consecutive zero codes in acquisition
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      zeros <= '0;
    else if (state != ACQUIRE || code != 0)
      zeros <= '0;
    else if (zeros != 4'(ZEROS - 1))
      zeros <= zeros + 4'd1;
  end

  // Load the dwell of the gear being entered
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      dwell <= '0;
    else if (state_next != state) begin
      case (state_next)
        GEAR_A:  dwell <= dwell_a;
        GEAR_B:  dwell <= dwell_b;
        GEAR_C:  dwell <= dwell_c;
        default: dwell <= '0;
      endcase
    end else if (dwell != 0)
      dwell <= dwell - 8'd1;
  end

  // Measure runs of equal decisions
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      early_q <= 1'b0;
      run     <= '0;
    end else if (decision_valid) begin
      early_q <= decision_early;
      if (decision_early != early_q || run == 0)
        run <= 6'd1;
      else if (run != '1)
        run <= run + 6'd1;
    end
  end

  // Qualify lock in tracking
  // A locked edge can sit on a TDC threshold, where supply ripple toggles the
  // code, so two adjacent codes count as held. The flag stays high until reset
  // because loss of lock is not detected yet.
  assign code_spread = (code > code_high ? code : code_high) - (code < code_low ? code : code_low) > 3'sd1;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code_low  <= '0;
      code_high <= '0;
      held      <= '0;
      lock      <= 1'b0;
    end else begin
      if (state != TRACK || held == 0 || code_spread || run > 6'(MAX_RUN)) begin
        code_low  <= code;
        code_high <= code;
      end else begin
        if (code < code_low) code_low <= code;
        if (code > code_high) code_high <= code;
      end
      if (state != TRACK || code_spread || run > 6'(MAX_RUN))
        held <= '0;
      else if (held != 8'(HOLD))
        held <= held + 8'd1;
      if (state != TRACK)
        lock <= 1'b0;
      else if (held == 8'(HOLD))
        lock <= 1'b1;
    end
  end

endmodule
