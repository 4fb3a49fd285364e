// TDC in-range flag

module tdc_range (
  input  logic              clk,
  input  logic              rst,
  input  logic              clear,
  input  logic signed [2:0] code,
  input  logic              both,
  input  logic [2:0]        index,
  output logic              in_range
);

  // Johnson states on either side of the divided edge
  // div is the retiming flop's output, one divide-by-4 period after state3,
  // so it rises at the change from state 4 to state 5.
  localparam logic [2:0] BEFORE_EDGE = 3'd4;
  localparam logic [2:0] AFTER_EDGE  = 3'd5;

  logic one_step;
  logic centred;
  logic near;

  assign one_step = code == 3'sd1 || code == -3'sd1;

  // Remember that the edge came into the centre through +-1
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      centred <= 1'b0;
    else if (clear || both || (code != 0 && !one_step))
      centred <= 1'b0;
    else if (one_step)
      centred <= 1'b1;
  end

  // Take a zero as a reading only in the centre
  // The levels that the TDC samples read zero with the divided edge far out of
  // range as well, and +-3 is open-ended. A zero counts after a code of +-1,
  // since a slipping edge cannot skip +-2, or while the Johnson state read at
  // the reference edge lies next to the divided edge (within 1.25 ns), which
  // serves a loop that starts with the edge already in the centre.
  assign near = index == BEFORE_EDGE || index == AFTER_EDGE;

  assign in_range = !both && (code == 0 ? (centred || near) : (code >= -3'sd2 && code <= 3'sd2));

endmodule
