// Snapshot handshake with a timeout

module snapshot #(
  parameter int WIDTH   = 32,
  parameter int TIMEOUT = 64
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  input  logic             start,
  output logic             done,
  output logic             timed_out,
  output logic [WIDTH-1:0] dst_data
);

  localparam int COUNT_BITS = $clog2(TIMEOUT + 1);

  logic                  request;
  logic                  request_src;
  logic                  acknowledge;
  logic                  acknowledge_dst;
  logic [WIDTH-1:0]      hold;
  logic [COUNT_BITS-1:0] count;
  logic                  outstanding;
  logic                  busy;
  logic                  requested;

  assign outstanding = request != acknowledge_dst;

  // Request a capture and wait for it, at most TIMEOUT cycles
  // A request left outstanding by a timeout is drained before a new one is
  // toggled, because a second toggle would cancel it and its late answer,
  // captured before this request, would pass as fresh.
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      request   <= 1'b0;
      requested <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
      count     <= '0;
      dst_data  <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy      <= 1'b1;
        timed_out <= 1'b0;
        count     <= '0;
        requested <= !outstanding;
        if (!outstanding)
          request <= !request;
      end else if (busy) begin
        if (!outstanding && requested) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          dst_data <= hold;
        end else if (count == COUNT_BITS'(TIMEOUT)) begin
          busy      <= 1'b0;
          done      <= 1'b1;
          timed_out <= 1'b1;
        end else begin
          count <= count + 1'b1;
          if (!outstanding) begin
            request   <= !request;
            requested <= 1'b1;
          end
        end
      end
    end
  end

  sync2 u_request (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (request),
    .q     (request_src)
  );

  // Capture the codes and answer
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      acknowledge <= 1'b0;
      hold        <= '0;
    end else if (request_src != acknowledge) begin
      acknowledge <= request_src;
      hold        <= src_data;
    end
  end

  sync2 u_acknowledge (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_dst)
  );

endmodule
