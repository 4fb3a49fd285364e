// Divided clock sampler in the reference domain

module div_sampler (
  input  logic       clk,
  input  logic       rst,
  input  logic [3:0] gray,
  input  logic [3:0] johnson,
  output logic [4:0] step,
  output logic [2:0] index,
  output logic       moved,
  output logic       dead
);

  localparam int DEAD = 32;

  logic [3:0] gray1;
  logic [3:0] gray2;
  logic [3:0] johnson1;
  logic [3:0] johnson2;
  logic [3:0] edges;
  logic [3:0] edges_q;
  logic [2:0] ones;
  logic [6:0] position;
  logic [6:0] position_q;
  logic [6:0] diff;
  logic [5:0] quiet;

  // Sample both through two flops
  // The Johnson state changes one bit a step, so a sample taken during a
  // change reads either neighbour and needs no handshake.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      gray1    <= '0;
      gray2    <= '0;
      johnson1 <= '0;
      johnson2 <= '0;
    end else begin
      gray1    <= gray;
      gray2    <= gray1;
      johnson1 <= johnson;
      johnson2 <= johnson1;
    end
  end

  // Decode the edge count and the Johnson step
  assign edges = {gray2[3], ^gray2[3:2], ^gray2[3:1], ^gray2[3:0]};

  assign ones  = 3'(johnson2[0]) + 3'(johnson2[1]) + 3'(johnson2[2]) + 3'(johnson2[3]);
  assign index = johnson2[3] ? 3'(4'd8 - 4'(ones)) : ones;

  // Count quarter periods of the DCO over the last reference cycle
  assign position = {edges, index};
  assign diff     = position - position_q;

  // Fold a step that is one edge off back by eight
  // The edge count steps at the divided edge, the change from state 4 to 5,
  // not where the index wraps, and a sample taken just after the edge can
  // still read it one low, so a position can be eight off. The DCO's whole
  // range gives 7.1 to 9 quarter periods a reference cycle, so a step of -4 to
  // 3 or of 12 to 19 is such a sample and is folded into 4 to 11; the next
  // step carries the opposite correction, and the sum stays exact.
  always_comb begin
    if (diff >= 7'd12 && diff <= 7'd19)
      step = 5'(diff - 7'd8);
    else if (diff >= 7'd124 || diff <= 7'd3)
      step = 5'(diff + 7'd8);
    else if (diff >= 7'd20 && diff <= 7'd63)
      step = 5'd31;
    else if (diff > 7'd63)
      step = 5'd0;
    else
      step = 5'(diff);
  end

  assign moved = edges != edges_q;

  // Watch for a dead DCO
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      position_q <= '0;
      edges_q    <= '0;
      quiet      <= '0;
      dead       <= 1'b0;
    end else begin
      position_q <= position;
      edges_q    <= edges;
      if (moved) begin
        quiet <= '0;
        dead  <= 1'b0;
      end else if (quiet != 6'(DEAD)) begin
        quiet <= quiet + 6'd1;
        if (quiet == 6'(DEAD - 1))
          dead <= 1'b1;
      end
    end
  end

endmodule
