// Lock and loss-of-lock detector

module lock_detect (
  input  logic              clk,
  input  logic              rst,
  input  logic              tracking,
  input  logic              ref_hold,
  input  logic signed [2:0] code,
  input  logic [6:0]        run,
  input  logic              rail,
  input  logic [7:0]        lock_hold,
  input  logic [5:0]        lock_run,
  input  logic [6:0]        loss_run,
  output logic              locked,
  output logic              loss
);

  logic signed [2:0] code_low;
  logic signed [2:0] code_high;
  logic              spread;
  logic [7:0]        held;
  logic signed [2:0] lock_code;
  logic signed [3:0] drift;
  logic [7:0]        railed;
  logic              lost;

  // Qualify over a window of held codes
  // A locked edge can sit on a TDC threshold, where supply ripple toggles the
  // code, so two adjacent codes count as held.
  assign spread = (code > code_high ? code : code_high) - (code < code_low ? code : code_low) > 3'sd1;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code_low  <= '0;
      code_high <= '0;
      held      <= '0;
    end else begin
      if (!tracking || locked || held == 0 || spread || run > 7'(lock_run)) begin
        code_low  <= code;
        code_high <= code;
      end else begin
        if (code < code_low) code_low <= code;
        if (code > code_high) code_high <= code;
      end
      if (!tracking || locked || spread || run > 7'(lock_run))
        held <= '0;
      else if (held != lock_hold)
        held <= held + 8'd1;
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
