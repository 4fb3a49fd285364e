// Re-centring ramp in lock

module recentre (
  input  logic               clk,
  input  logic               rst,
  input  logic               enable,
  input  logic [17:0]        integ,
  input  logic [5:0]         ratio,
  input  logic [5:0]         word,
  output logic [4:0]         units,
  output logic signed [1:0]  nudge,
  output logic signed [13:0] adjust,
  output logic               busy
);

  // Integrator centre of 7.5 DAC LSB, with 14 fractional bits
  localparam logic [17:0] CENTRE = 18'd122880;

  // Units of the trim bank that make one acquisition word
  localparam int UNITS = 16;

  // Reference cycles between steps
  // H1 must have removed one step's error before the next. At 16 cycles the
  // model's re-centring case made runs of equal decisions over the loss bound
  // of 64 at every corner; at 64 cycles it held lock with a 10 % ratio error.
  localparam int SPACING = 64;

  logic [15:0] whole;
  logic [13:0] part;
  logic        high;
  logic        low;
  logic        raise;
  logic [4:0]  left;
  logic [6:0]  timer;
  logic        due;

  // One word is ratio DAC LSB (four fractional bits), one unit a sixteenth
  assign whole = {ratio, 10'd0};
  assign part  = {2'b00, ratio, 6'd0};

  // Start a ramp once the integrator has gathered a whole word
  // The word must have room to move, because the carry ends in it.
  assign high = integ >= CENTRE + 18'(whole) && word != 6'd63;
  assign low  = integ + 18'(whole) <= CENTRE && word != 6'd0;
  assign due  = busy && timer == 0;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      units <= '0;
      busy  <= 1'b0;
      raise <= 1'b0;
      left  <= '0;
      timer <= '0;
    end else if (!enable) begin
      busy  <= 1'b0;
      timer <= '0;
    end else if (!busy) begin
      if (high || low) begin
        busy  <= 1'b1;
        raise <= high;
        left  <= 5'(UNITS);
        timer <= 7'(SPACING - 1);
      end
    end else if (timer != 0) begin
      timer <= timer - 7'd1;
    end else begin
      // Move one unit, carrying into the word at either end of the bank
      if (raise)
        units <= units == 5'(UNITS) ? 5'd1 : units + 5'd1;
      else
        units <= units == 5'd0 ? 5'(UNITS - 1) : units - 5'd1;
      left  <= left - 5'd1;
      timer <= 7'(SPACING - 1);
      if (left == 5'd1)
        busy <= 1'b0;
    end
  end

  // Carry the word and take the unit out of the integrator in the same cycle
  // H1 then removes only the unit's mismatch and the DAC pole's lag, which
  // keeps each step's phase error near K_unit * tau_DAC.
  always_comb begin
    nudge  = '0;
    adjust = '0;
    if (due) begin
      adjust = raise ? -$signed(part) : $signed(part);
      if (raise && units == 5'(UNITS))
        nudge = 2'sd1;
      else if (!raise && units == 5'd0)
        nudge = -2'sd1;
    end
  end

endmodule
