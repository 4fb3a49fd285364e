// TDC thermometer decode

module tdc_decode (
  input  logic [2:0]        lead,
  input  logic [2:0]        lag,
  output logic signed [2:0] code,
  output logic              both
);

  logic [1:0] lead_count;
  logic [1:0] lag_count;

  // Count ones so that a bubble costs at most one step
  assign lead_count = 2'(lead[0]) + 2'(lead[1]) + 2'(lead[2]);
  assign lag_count  = 2'(lag[0]) + 2'(lag[1]) + 2'(lag[2]);

  // Pick the side that claims the edge
  // A lagging divider means a slow DCO, which must read positive. When both
  // lines claim the edge the reading is ambiguous and taken as zero.
  assign both = lead_count != 0 && lag_count != 0;

  always_comb begin
    if (lag_count != 0 && lead_count == 0)
      code = $signed({1'b0, lag_count});
    else if (lead_count != 0 && lag_count == 0)
      code = -$signed({1'b0, lead_count});
    else
      code = '0;
  end

endmodule
