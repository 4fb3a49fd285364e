// Toggle handshake for a data word

module toggle_sync #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] src_data,
  output logic             busy,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic             request;
  logic             request_dst;
  logic             acknowledge;
  logic             acknowledge_src;
  logic [WIDTH-1:0] hold;

  // Hold the word and toggle the request
  // hold changes only while no request is outstanding, so the destination
  // reads it without a synchroniser of its own.
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      request <= 1'b0;
      hold    <= RESET;
    end else if (send && !busy) begin
      request <= !request;
      hold    <= src_data;
    end
  end

  sync2 u_request (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_dst)
  );

  // Take the word and answer with the request's level
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      acknowledge <= 1'b0;
      dst_data    <= RESET;
    end else if (request_dst != acknowledge) begin
      acknowledge <= request_dst;
      dst_data    <= hold;
    end
  end

  sync2 u_acknowledge (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_src)
  );

  assign busy = request != acknowledge_src;

endmodule
