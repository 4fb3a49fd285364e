// Reference watchdog on the divide-by-32 clock

module ref_watchdog (
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic [2:0] ref_gray,
  output logic       ref_lost
);

  localparam int LIMIT = 8;

  logic       rst;
  logic [2:0] sync1;
  logic [2:0] sync2;
  logic [2:0] seen;
  logic [3:0] quiet;
  logic       moved;

  reset_sync u_reset (
    .clk   (div_clk),
    .rst_n (rst_n),
    .rst   (rst)
  );

  // Sample the reference edge count through two flops
  // The reference and divided edges are aligned in lock, so a sample can
  // land either side of a reference edge every cycle. A count modulo eight
  // still moves between any two samples a cycle apart at least every other
  // cycle, where a single toggle bit could look frozen.
  always_ff @(posedge div_clk or posedge rst) begin
    if (rst) begin
      sync1 <= '0;
      sync2 <= '0;
      seen  <= '0;
    end else begin
      sync1 <= ref_gray;
      sync2 <= sync1;
      seen  <= sync2;
    end
  end

  assign moved = sync2 != seen;

  // Count divided cycles without a reference edge
  always_ff @(posedge div_clk or posedge rst) begin
    if (rst) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else if (moved) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else begin
      if (quiet != 4'(LIMIT))
        quiet <= quiet + 4'd1;
      if (quiet == 4'(LIMIT - 1))
        ref_lost <= 1'b1;
    end
  end

endmodule
