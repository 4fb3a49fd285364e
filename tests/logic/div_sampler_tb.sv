// Divided clock sampler testbench

`timescale 1ns / 1ps

module div_sampler_tb;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic [3:0] gray = '0;
  logic [3:0] johnson = '0;
  logic [4:0] step;
  logic [2:0] index;
  logic       moved;
  logic       dead;

  int passed = 0;
  int failed = 0;

  div_sampler dut (.*);

  always #5 clk = !clk;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Johnson state of step index 0 to 7, as div8 counts
  function automatic logic [3:0] johnson_of(input int index);
    logic [3:0] value;
    value = '0;
    for (int i = 0; i < index; i++)
      value = {value[2:0], !value[3]};
    return value;
  endfunction

  // Present a count of quarter periods, with the edge count one low if stale
  // The divided edge rises at the change from state 4 to state 5, so the edge
  // count steps there and not where the Johnson index wraps. A sample can
  // find the count not yet stepped only in state 5, just after the edge.
  task automatic present(input int position, input bit stale);
    int edges;
    edges = ((position + 3) / 8 - (stale && position % 8 == 5 ? 1 : 0)) & 15;
    gray    = 4'(edges ^ (edges >> 1));
    johnson = johnson_of(position % 8);
    @(negedge clk);
  endtask

  // Sum the steps over a run at a given rate, in eighths of a quarter period
  task automatic rate_case(input int rate_eighths, input int stale_every, input int expected,
                           input string name);
    int position;
    int sum;
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    position = 45;
    for (int k = 0; k < 4; k++) begin
      present(position / 8, 1'b0);
      position += rate_eighths;
    end
    // The sum runs from the sample of k = 0 to that of k = 60, so a stale
    // sample at k = 60 alone is left at the end of the window
    sum = 0;
    for (int k = 0; k < 64; k++) begin
      present(position / 8, stale_every == 1 || (stale_every != 0 && (k % stale_every == 1 || k == 60)));
      position += rate_eighths;
      // Two flops of synchroniser, then the step of the cycle before
      if (k >= 2 && k < 62) sum += step;
    end
    $display("%s: %0d quarter periods over 60 cycles", name, sum);
    check(sum == expected, name);
  endtask

  initial begin
    $display("divided clock sampler");
    @(negedge clk);

    // 3.2 GHz gives eight quarter periods a cycle
    rate_case(64, 0, 480, "3.2 GHz counts 480 over 60 cycles");
    rate_case(72, 0, 540, "3.6 GHz counts 540 over 60 cycles");
    rate_case(57, 0, 427, "2.85 GHz counts 427 over 60 cycles");

    // A stale edge count is folded back and the sum stays exact
    rate_case(64, 2, 480, "stale samples every other cycle leave the count");
    rate_case(57, 5, 427, "stale samples at 2.85 GHz leave the count");
    rate_case(72, 3, 540, "stale samples at 3.6 GHz leave the count");
    rate_case(57, 1, 427, "every sample in state 5 stale at 2.85 GHz leaves the count");

    // Dead after 32 cycles without an edge, alive at the next edge
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    present(8 * 3, 1'b0);
    repeat (33) @(negedge clk);
    check(!dead, "33 cycles include the synchroniser and stay alive");
    repeat (2) @(negedge clk);
    check(dead, "dead after 32 cycles without an edge");
    present(8 * 4, 1'b0);
    repeat (3) @(negedge clk);
    check(!dead && !moved, "an edge clears dead");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "divided clock sampler testbench failed");
    $finish;
  end

endmodule
