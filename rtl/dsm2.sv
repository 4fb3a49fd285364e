// Second-order delta-sigma modulator

// MASH 1-1 is used because it is stable for any input and its output stays
// within -1 to +2 LSB of the integer part, so the input clamp is exact.
module dsm2 (
  input  logic        clk,
  input  logic        rst,
  input  logic [17:0] value,
  output logic [3:0]  dac,
  output logic        clamped
);

  localparam int FRAC = 10;
  localparam logic [17:0] LOW  = 18'd1 << 14;
  localparam logic [17:0] HIGH = (18'd14 << 14) - 18'd1;

  logic [17:0]     limited;
  logic [3:0]      whole;
  logic [FRAC-1:0] part;
  logic [FRAC-1:0] acc1;
  logic [FRAC-1:0] acc2;
  logic [FRAC:0]   sum1;
  logic [FRAC:0]   sum2;
  logic            carry2_q;

  // Clamp the input to the range the DAC can follow
  always_comb begin
    if (value < LOW)
      limited = LOW;
    else if (value > HIGH)
      limited = HIGH;
    else
      limited = value;
  end

  assign whole = limited[17:14];
  assign part  = limited[13:14-FRAC];

  // Accumulate the fraction, then the first stage residue
  // The output is the integer part plus the first carry and the second
  // difference of the second carry.
  assign sum1 = {1'b0, acc1} + {1'b0, part};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[FRAC-1:0]};


  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      acc1     <= '0;
      acc2     <= '0;
      carry2_q <= 1'b0;
      dac      <= '0;
      clamped  <= 1'b0;
    end else begin
      acc1     <= sum1[FRAC-1:0];
      acc2     <= sum2[FRAC-1:0];
      carry2_q <= sum2[FRAC];
      dac      <= whole + 4'(sum1[FRAC]) + 4'(sum2[FRAC]) - 4'(carry2_q);
      clamped  <= limited != value;
    end
  end

endmodule
