// Early and late balance of a gear

module gear_balance #(
  // Shortest window, in decisions
  // A window of W decisions with |sum| <= LIMIT admits a residual of up to
  // (LIMIT + 1) s / W for gear A's step s, the one being a decision of window
  // phase. It must stay below gear B's half step k_B / 2, so W >= 6 s / k_B:
  // 109 at slow (s = 19.6 MHz at step 5, k_B = 1.08 MHz) and 129 at fast
  // (s = 23.2 MHz). 160 leaves 0.44 MHz at fast against 0.54 MHz.
  parameter int WINDOW = 160,
  parameter int LIMIT  = 2
) (
  input  logic clk,
  input  logic rst,
  input  logic clear,
  input  logic count,
  input  logic early,
  output logic balanced
);

  localparam int WIDTH = $clog2(WINDOW) + 3;

  logic             last_early;
  logic             seen;
  logic [WIDTH-2:0] decisions;
  logic             half;
  logic [1:0]       even;

  // Count decisions since the gear was entered, up to half a window
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      last_early <= 1'b0;
      seen       <= 1'b0;
      decisions  <= '0;
    end else if (clear) begin
      last_early <= early;
      seen       <= count;
      decisions  <= '0;
    end else if (count) begin
      last_early <= early;
      seen       <= 1'b1;
      if (!half)
        decisions <= decisions + (WIDTH-1)'(1);
    end
  end

  assign half = decisions == (WIDTH-1)'(WINDOW / 2);

  // Sum decisions between reversals of one kind, WINDOW or more apart
  // A window that begins and ends at the same point of gear A's limit cycle
  // begins and ends at the same phase within one step, so its sum misses the
  // residual by at most a decision. One window ends on reversals to late and
  // the other on reversals to early, half a window later.
  for (genvar kind = 0; kind < 2; kind++) begin : g_window
    logic signed [WIDTH-1:0] sum;
    logic [WIDTH-2:0]        length;
    logic                    started;
    logic                    turn;
    logic                    full;

    assign turn = count && seen && last_early != early && early == kind[0] && (kind == 0 || half);
    assign full = started && length >= (WIDTH-1)'(WINDOW);

    always_ff @(posedge clk or posedge rst) begin
      if (rst) begin
        sum     <= '0;
        length  <= '0;
        started <= 1'b0;
        even[kind] <= 1'b0;
      end else if (clear) begin
        sum     <= '0;
        length  <= '0;
        started <= 1'b0;
        even[kind] <= 1'b0;
      end else begin
        even[kind] <= turn && full && sum >= -WIDTH'(LIMIT) && sum <= WIDTH'(LIMIT);
        if (turn && (!started || full)) begin
          started <= 1'b1;
          sum     <= early ? WIDTH'(1) : -WIDTH'(1);
          length  <= (WIDTH-1)'(1);
        end else if (count && started) begin
          sum <= early ? sum + WIDTH'(1) : sum - WIDTH'(1);
          if (length != '1)
            length <= length + (WIDTH-1)'(1);
        end
      end
    end
  end

  assign balanced = |even;

endmodule
