// Divide-by-32 edge counter

module edge_counter (
  input  logic       div_clk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic       rst;
  logic [3:0] count;
  logic [3:0] count_next;

  reset_sync u_reset (
    .clk   (div_clk),
    .rst_n (rst_n),
    .rst   (rst)
  );

  assign count_next = count + 4'd1;

  // Register the Gray code itself, because the reference domain samples it
  always_ff @(posedge div_clk or posedge rst) begin
    if (rst) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
