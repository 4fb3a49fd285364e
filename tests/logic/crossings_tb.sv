// Clock-domain crossing testbench

`timescale 1ns / 1ps

module crossings_tb;

  localparam int WORDS = 40;
  localparam int TIMEOUT = 16;

  // Clocks with periods set per case; a zero period stops a clock
  real  src_period = 20.0;
  real  dst_period = 7.3;
  logic src_clk = 1'b0;
  logic dst_clk = 1'b0;
  logic rst_n;

  always begin
    if (src_period > 0.0) begin
      #(src_period / 2.0);
      src_clk = !src_clk;
    end else
      #1;
  end

  always begin
    if (dst_period > 0.0) begin
      #(dst_period / 2.0);
      dst_clk = !dst_clk;
    end else
      #1;
  end

  // Toggle handshake from src to dst
  logic        send = 1'b0;
  logic [15:0] word = '0;
  logic        busy;
  logic [15:0] received;

  toggle_sync #(.WIDTH(16)) u_toggle (
    .src_clk   (src_clk),
    .src_rst_n (rst_n),
    .send      (send),
    .src_data  (word),
    .busy      (busy),
    .dst_clk   (dst_clk),
    .dst_rst_n (rst_n),
    .dst_data  (received)
  );

  // Snapshot of a src counter, requested from dst
  logic [15:0] counter;
  logic        start = 1'b0;
  logic        done;
  logic        timed_out;
  logic [15:0] captured;

  always_ff @(posedge src_clk or negedge rst_n)
    if (!rst_n) counter <= '0;
    else counter <= counter + 16'd1;

  snapshot #(.WIDTH(16), .TIMEOUT(TIMEOUT)) u_snapshot (
    .src_clk   (src_clk),
    .src_rst_n (rst_n),
    .src_data  (counter),
    .dst_clk   (dst_clk),
    .dst_rst_n (rst_n),
    .start     (start),
    .done      (done),
    .timed_out (timed_out),
    .dst_data  (captured)
  );

  int failures = 0;
  int cases = 0;
  int case_failures;
  string failed_cases = "";

  task automatic check(input bit ok, input string name);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  FAIL %s", name);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_failures = 0;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    if (case_failures == 0)
      $display("case %s passed", name);
    else begin
      $display("case %s failed, %0d checks", name, case_failures);
      failed_cases = {failed_cases, " ", name};
    end
  endtask

  task automatic reset();
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    #50;
  endtask

  // Send words as the register block does, and watch every received word
  // Each new word is posted only when the previous one has landed, or
  // replaces it in the shadow while the handshake is busy.
  logic [15:0] sent [$];
  bit          torn;
  bit          seen_last;

  always @(received)
    if (rst_n === 1'b1 && received != 16'd0) begin
      torn = 1'b1;
      foreach (sent[i]) if (sent[i] == received) torn = 1'b0;
      if (torn) $display("  received %h was never sent", received);
      failures += torn;
      case_failures += torn;
    end

  task automatic words_case(input string name, input real source, input real destination);
    begin_case(name);
    src_period = source;
    dst_period = destination;
    sent.delete();
    reset();
    for (int i = 1; i <= WORDS; i++) begin
      @(negedge src_clk);
      word = 16'(i * 16'h0101 + 16'h1000);
      sent.push_back(word);
      send = 1'b1;
      repeat (1 + i % 3) @(negedge src_clk);
      send = 1'b0;
    end
    send = 1'b1;
    for (int i = 0; i < 200 && (busy || received != word); i++) @(negedge src_clk);
    send = 1'b0;
    check(received == word, $sformatf("last word %h landed, %h seen", word, received));
    check(!busy, "handshake idle after the last word");
    end_case(name);
  endtask

  // Request one snapshot, at most 4 TIMEOUT destination cycles
  task automatic snap(output logic [15:0] requested_at, output bit finished);
    @(negedge dst_clk);
    requested_at = counter;
    start = 1'b1;
    @(negedge dst_clk);
    start = 1'b0;
    finished = 1'b0;
    for (int i = 0; i < 4 * TIMEOUT && !finished; i++) begin
      @(negedge dst_clk);
      finished = done;
    end
  endtask

  logic [15:0] requested_at;
  bit          finished;
  int          checked;

  initial begin
    words_case("words_to_faster_clock", 20.0, 7.3);
    words_case("words_to_slower_clock", 7.3, 37.0);

    begin_case("snapshot_fresh");
    src_period = 10.0;
    dst_period = 20.0;
    reset();
    repeat (10) begin
      snap(requested_at, finished);
      check(finished && !timed_out, "snapshot returns");
      check(captured >= requested_at && captured < requested_at + 16'd20,
            $sformatf("counter %0d captured after the request at %0d", captured, requested_at));
    end
    end_case("snapshot_fresh");

    begin_case("snapshot_without_source_clock");
    src_period = 0.0;
    snap(requested_at, finished);
    check(finished && timed_out, "times out with the source clock stopped");
    src_period = 10.0;
    #100;
    snap(requested_at, finished);
    check(finished && !timed_out, "returns once the source clock runs");
    check(captured >= requested_at, $sformatf("late answer %0d not taken for the request at %0d", captured, requested_at));
    end_case("snapshot_without_source_clock");

    // Sweep the source period so that the first answer lands just after its
    // timeout, captured before or after the second request
    begin_case("snapshot_late_answer");
    checked = 0;
    dst_period = 20.0;
    for (int k = 0; k < 16; k++) begin
      src_period = 100.0 + 8.0 * k;
      reset();
      #1000;
      snap(requested_at, finished);
      check(finished, "first request ends");
      if (timed_out) begin
        snap(requested_at, finished);
        if (finished && !timed_out) begin
          checked++;
          check(captured >= requested_at,
                $sformatf("answer %0d captured before the request at %0d, source period %0.0f ns",
                          captured, requested_at, src_period));
        end
      end
    end
    check(checked > 0, "some second request answered after a timeout");
    end_case("snapshot_late_answer");

    if (failed_cases == "") failed_cases = " none";
    $display("failed cases:%s", failed_cases);
    $display("logic_cases %0d", cases);
    $display("logic_failures %0d", failures);
    $finish;
  end

endmodule
