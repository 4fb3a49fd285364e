// Lock and loss-of-lock detector

module lock_detect (
  input  logic              clk,
  input  logic              rst,
  input  logic              tracking,
  input  logic              ref_hold,
  input  logic signed [2:0] code,
  input  logic              in_range,
  input  logic              word_moved,
  input  logic [6:0]        run,
  input  logic              rail,
  input  logic [8:0]        lock_hold,
  input  logic [5:0]        lock_run,
  input  logic [6:0]        loss_run,
  output logic              locked,
  output logic              loss
);

  logic signed [2:0] code_low;
  logic signed [2:0] code_high;
  logic signed [2:0] code_max;
  logic signed [2:0] code_min;
  logic              spread;
  logic              slipping;
  logic [8:0]        held;
  logic signed [2:0] lock_code;
  logic signed [3:0] drift;
  logic [7:0]        railed;
  logic              lost;

  // Qualify over a window of held codes in range
  // A locked edge can sit on a TDC threshold, where supply ripple toggles the
  // code, so two adjacent codes count as held. The spread is taken in four
  // bits, because a 3-bit difference of +3 and -1 wraps negative. A window
  // that spans two TDC steps at slow sees every slip whose runs stay within
  // lock_run, so no frequency check is needed. A move of the acquisition word
  // restarts the window too: H2 kicking the word back and forth holds the codes
  // within two adjacent values while the phase swings by a third of a cycle.
  assign code_max = code > code_high ? code : code_high;
  assign code_min = code < code_low ? code : code_low;
  assign spread   = $signed({code_max[2], code_max}) - $signed({code_min[2], code_min}) > 4'sd1;
  assign slipping = spread || !in_range || word_moved || run > 7'(lock_run);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code_low  <= '0;
      code_high <= '0;
      held      <= '0;
    end else begin
      if (!tracking || locked || held == 0 || slipping) begin
        code_low  <= code;
        code_high <= code;
      end else begin
        if (code < code_low) code_low <= code;
        if (code > code_high) code_high <= code;
      end
      if (!tracking || locked || slipping)
        held <= '0;
      else if (held != lock_hold)
        held <= held + 9'd1;
    end
  end

  // Watch the locked loop
  assign drift = $signed({code[2], code}) - $signed({lock_code[2], lock_code});
  assign lost  = run > loss_run || drift >= 4'sd2 || drift <= -4'sd2 || railed == 8'd255 || ref_hold;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      locked    <= 1'b0;
      loss      <= 1'b0;
      lock_code <= '0;
      railed    <= '0;
    end else begin
      loss <= 1'b0;
      if (!tracking) begin
        locked <= 1'b0;
      end else if (!locked) begin
        if (held == lock_hold && lock_hold != 0 && !ref_hold) begin
          locked    <= 1'b1;
          lock_code <= code;
        end
      end else if (lost) begin
        locked <= 1'b0;
        loss   <= 1'b1;
      end
      if (!locked || !rail)
        railed <= '0;
      else if (railed != 8'd255)
        railed <= railed + 8'd1;
    end
  end

endmodule
