// Trisco core testbench

`timescale 1ns / 1ps

module trisco_core_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic [2:0] lead = 3'b000;
  logic [2:0] lag = 3'b000;

  logic       relock;
  logic [3:0] band_cfg;
  logic [5:0] acq_cfg;
  logic [7:0] integ_cfg;
  logic [5:0] ratio_cfg;
  logic [2:0] acq_alpha_shift;
  logic [1:0] acq_beta_shift;
  logic [1:0] step_a;
  logic [3:0] alpha_shift_a;
  logic [3:0] alpha_shift_b;
  logic [3:0] alpha_shift_c;
  logic [3:0] alpha_shift_t;
  logic [3:0] units;
  logic [7:0] dwell_a;
  logic [7:0] dwell_b;
  logic [7:0] dwell_c;

  logic [3:0] band;
  logic [5:0] acq;
  logic [1:0] gear;
  logic [3:0] beta;
  logic [3:0] dac;
  logic       lock;
  logic [2:0] state;
  logic       integ_rail;
  logic       dsm_clamped;

  int passed = 0;
  int failed = 0;

  trisco_core dut (.*);

  always #5 ref_clk = !ref_clk;

  // Record one check
  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic defaults();
    relock          = 1'b0;
    band_cfg        = 4'd8;
    acq_cfg         = 6'd32;
    integ_cfg       = 8'h6B;
    ratio_cfg       = 6'd43;
    acq_alpha_shift = 3'd3;
    acq_beta_shift  = 2'd2;
    step_a          = 2'd1;
    alpha_shift_a   = 4'd3;
    alpha_shift_b   = 4'd5;
    alpha_shift_c   = 4'd7;
    alpha_shift_t   = 4'd8;
    units           = 4'd8;
    dwell_a         = 8'd32;
    dwell_b         = 8'd32;
    dwell_c         = 8'd64;
  endtask

  // Drive inputs away from the active edge
  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic tdc(input int code);
    lead = code < 0 ? 3'((1 << -code) - 1) : 3'b000;
    lag  = code > 0 ? 3'((1 << code) - 1) : 3'b000;
  endtask

  task automatic decide(input bit is_early, input bit is_late);
    early = is_early;
    late  = is_late;
  endtask

  // Reduce the outputs with XOR, which is X if any bit is unknown
  // $isunknown on this concatenation misreads known values in Icarus 13.
  function automatic bit outputs_known();
    return (^{band, acq, gear, beta, dac, lock, state, integ_rail, dsm_clamped}) !== 1'bx;
  endfunction

  // Reset, then wait for the sequencer to leave its reset state
  task automatic restart();
    int count;
    @(negedge ref_clk);
    rst_n = 1'b0;
    tdc(0);
    decide(0, 0);
    cycles(3);
    rst_n = 1'b1;
    count = 0;
    while (state == 3'd0 && count < 10) begin
      cycles(1);
      count++;
    end
  endtask

  // Wait for a state, at most limit cycles
  task automatic wait_state(input logic [2:0] target, input int limit, output int waited);
    waited = 0;
    while (state != target && waited < limit) begin
      cycles(1);
      waited++;
    end
  endtask

  int waited;
  int count;
  int peak;
  bit known;
  bit visited;
  logic [17:0] integ_before;
  logic [5:0]  held;
  real mean;

  // Check that the DSM mean equals its input over 1024 cycles
  task automatic dsm_case(input logic [7:0] value, input real expected, input bit clamp);
    int sum;
    int low;
    int high;
    bit flagged;
    defaults();
    relock    = 1'b1;
    integ_cfg = value;
    restart();
    cycles(8);
    sum = 0;
    low = 15;
    high = 0;
    flagged = 1'b0;
    repeat (1024) begin
      cycles(1);
      sum += dac;
      if (dac < low) low = dac;
      if (dac > high) high = dac;
      flagged |= dsm_clamped;
    end
    mean = sum / 1024.0;
    $display("dsm input %0.4f mean %0.6f range %0d..%0d clamped %0d", value / 16.0, mean, low, high, flagged);
    check(mean > expected - 0.5 / 1024 && mean < expected + 0.5 / 1024,
          $sformatf("dsm mean of %0.4f", value / 16.0));
    check(low >= $floor(expected) - 1 && high <= $floor(expected) + 2 && high <= 15,
          $sformatf("dsm range at %0.4f", value / 16.0));
    check(flagged == clamp, $sformatf("dsm clamp flag at %0.4f", value / 16.0));
  endtask

  initial begin
    defaults();

    // Reset with unknown loop inputs
    $display("reset");
    #1;
    check(!outputs_known(), "unknown outputs are detected before reset");
    rst_n = 1'b0;
    early = 1'bx;
    late  = 1'bx;
    lead  = 3'bxxx;
    lag   = 3'bxxx;
    #1;
    check(outputs_known(), "outputs known in reset with unknown inputs");
    cycles(3);
    tdc(0);
    decide(0, 0);
    rst_n = 1'b1;
    known = 1'b1;
    count = 0;
    repeat (40) begin
      cycles(1);
      if (!outputs_known()) known = 1'b0;
      if (state == 3'd0) count++;
    end
    check(known, "outputs known after reset release");
    check(count == 2, "reset release takes two reference edges");
    check(band == 4'd8 && acq == 6'd32 && gear == 2'b00 && beta == 4'd0, "start codes from configuration");

    // TDC decode with bubbles
    $display("tdc decode");
    restart();
    lag = 3'b001; cycles(1); check(dut.code == 3'sd1, "lag 001 reads +1");
    lag = 3'b011; cycles(1); check(dut.code == 3'sd2, "lag 011 reads +2");
    lag = 3'b111; cycles(1); check(dut.code == 3'sd3, "lag 111 reads +3");
    lag = 3'b101; cycles(1); check(dut.code == 3'sd2, "lag bubble 101 reads +2");
    lag = 3'b000;
    lead = 3'b001; cycles(1); check(dut.code == -3'sd1, "lead 001 reads -1");
    lead = 3'b111; cycles(1); check(dut.code == -3'sd3, "lead 111 reads -3");
    lead = 3'b010; cycles(1); check(dut.code == -3'sd1, "lead bubble 010 reads -1");
    lag = 3'b001; cycles(1); check(dut.code == 3'sd0, "lead and lag together read 0");

    // Acquisition from a code sequence
    $display("acquisition");
    defaults();
    acq_cfg = 6'd20;
    restart();
    wait_state(3'd1, 10, waited);
    check(state == 3'd1, "normal start enters acquisition");
    peak = 0;
    tdc(1);
    repeat (21) begin
      cycles(1);
      if (acq > peak) peak = acq;
    end
    tdc(0);
    cycles(3);
    $display("acq peak %0d settled %0d fraction %0d", peak, acq, dut.u_acq.fraction);
    check(peak == 27, "acq with slow DCO rises with proportional term");
    check(acq == 23 && dut.u_acq.fraction == 8'd32, "acq integral after 21 codes of +1");
    tdc(-2);
    cycles(1);
    check(acq == 14, "acq with fast DCO falls with proportional term");
    tdc(0);
    cycles(2);
    check(acq == 22 && dut.u_acq.fraction == 8'd224, "acq integral after one code of -2");

    // Handover after sixteen zeros
    $display("handover");
    tdc(1);
    cycles(1);
    tdc(0);
    cycles(15);
    tdc(1);
    cycles(1);
    check(state == 3'd1, "fifteen zeros keep acquisition");
    tdc(0);
    decide(0, 0);
    count = 0;
    while (state == 3'd1 && count < 40) begin
      cycles(1);
      count++;
    end
    $display("cycles to gear A %0d", count);
    check(state == 3'd2 && count == 16, "sixteen zeros hand over to gear A");
    // Expect 6.6875 + 0.125 * 2.6875 DAC LSBs with 14 fractional bits
    check(dut.u_acq.fraction == 8'd32 && dut.u_bb.integ == 18'd115072,
          "integrator preset from the acquisition fraction");

    // Gear A signs, with the integral held until the first reversal
    $display("gear A");
    held = acq;
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(1);
    check(acq == held - 1 && dut.u_bb.integ == integ_before, "early acts on the word at the next edge");
    cycles(4);
    check(acq == held - 1, "early lowers the acquisition word by stepA");
    check(dut.u_bb.integ == integ_before, "integrator held while the decisions stay early");
    decide(0, 1);
    cycles(1);
    check(acq == held + 1 && dut.u_bb.integ - integ_before == 18'd1 << 11,
          "first reversal raises the word and starts the integrator");
    integ_before = dut.u_bb.integ;
    cycles(4);
    check(acq == held + 1, "late raises the acquisition word by stepA");
    check(dut.u_bb.integ - integ_before == 18'd4 << 11, "late steps the integrator up by alpha A");
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(1);
    check(integ_before - dut.u_bb.integ == 18'd1 << 11, "early steps the integrator down by alpha A");
    decide(1, 1);
    cycles(2);
    check(acq == held, "invalid decision leaves the word");

    // Gear sequence with short dwells
    $display("gear sequence");
    defaults();
    dwell_a = 8'd5;
    dwell_b = 8'd6;
    dwell_c = 8'd7;
    restart();
    wait_state(3'd2, 60, waited);
    check(state == 3'd2, "normal start reaches gear A");
    begin
      int in_a, in_b, in_c, on_b, on_c;
      in_a = 0; in_b = 0; in_c = 0; on_b = 0; on_c = 0;
      repeat (40) begin
        if (state == 3'd2) in_a++;
        if (state == 3'd3) in_b++;
        if (state == 3'd4) in_c++;
        cycles(1);
        if (gear == 2'b01) on_b++;
        if (gear == 2'b10) on_c++;
      end
      $display("dwell A %0d B %0d C %0d, gear B on %0d, gear C on %0d", in_a, in_b, in_c, on_b, on_c);
      check(in_a == 5 && in_b == 6 && in_c == 7, "dwell counts of gears A, B and C");
      check(on_b == 6 && on_c == 7, "gear enables follow the state");
      check(state == 3'd5 && beta == 4'd8, "tracking with eight units");
    end
    decide(1, 0);
    cycles(1);
    integ_before = dut.u_bb.integ;
    cycles(4);
    check(dut.u_bb.integ == integ_before, "tracking integrator held before its first reversal");
    decide(0, 1);
    cycles(1);
    integ_before = dut.u_bb.integ;
    decide(1, 0);
    cycles(4);
    check(integ_before - dut.u_bb.integ == 18'd4 << 6, "tracking integrator step is alpha T");

    // Each gear holds its integral again on entry
    $display("integral hold on gear entry");
    defaults();
    relock  = 1'b1;
    dwell_b = 8'd8;
    dwell_c = 8'd40;
    restart();
    wait_state(3'd3, 10, waited);
    integ_before = dut.u_bb.integ;
    decide(0, 1);
    cycles(5);
    check(state == 3'd3 && dut.u_bb.integ == integ_before, "gear B holds its integral over equal decisions");
    decide(1, 0);
    cycles(1);
    check(integ_before - dut.u_bb.integ == 18'd1 << 9, "gear B integrates from its first reversal");
    wait_state(3'd4, 10, waited);
    integ_before = dut.u_bb.integ;
    cycles(8);
    check(state == 3'd4 && dut.u_bb.integ == integ_before, "gear C holds again after the gear change");
    decide(0, 1);
    cycles(1);
    check(dut.u_bb.integ - integ_before == 18'd1 << 7, "gear C integrates from its own first reversal");

    // H2 in the gears acts only on a large code
    $display("H2 hold in gears");
    defaults();
    relock = 1'b1;
    acq_cfg = 6'd30;
    restart();
    wait_state(3'd3, 10, waited);
    tdc(1);
    cycles(6);
    check(acq == 6'd30, "code of +1 is ignored in the gears");
    tdc(2);
    cycles(1);
    check(acq == 6'd38, "code of +2 acts in the gears");
    tdc(0);
    tdc(0);
    cycles(2);
    check(acq == 6'd30, "word returns to the integral after a large code");

    // Relock from stored codes
    $display("relock");
    defaults();
    relock    = 1'b1;
    band_cfg  = 4'd9;
    acq_cfg   = 6'd40;
    integ_cfg = 8'h95;
    restart();
    count = 0;
    visited = 1'b0;
    while (state != 3'd3 && count < 10) begin
      cycles(1);
      count++;
      if (state == 3'd1 || state == 3'd2) visited = 1'b1;
    end
    check(state == 3'd3 && !visited, "relock starts in gear B");
    check(band == 4'd9 && acq == 6'd40 && dut.u_bb.integ == 18'h95 << 10, "relock loads band, word and integrator");
    count = 0;
    for (int i = 0; i < 8; i++) begin
      if (dac < 4'd8 || dac > 4'd11) count++;
      cycles(1);
    end
    check(count == 0, "DAC stays near the stored integrator after relock");

    // Integrator rails
    $display("rails");
    defaults();
    relock = 1'b1;
    alpha_shift_b = 4'd0;
    integ_cfg = 8'h40;
    restart();
    wait_state(3'd3, 10, waited);
    decide(0, 1);
    cycles(1);
    decide(1, 0);
    cycles(8);
    check(dut.u_bb.integ == 18'd0 && integ_rail, "integrator saturates at the low rail");
    decide(0, 1);
    cycles(20);
    check(dut.u_bb.integ == '1 && integ_rail, "integrator saturates at the high rail");

    // DSM mean and clamp
    $display("dsm");
    dsm_case(8'h15, 1.3125, 1'b0);
    dsm_case(8'h6B, 6.6875, 1'b0);
    dsm_case(8'hD0, 13.0, 1'b0);
    dsm_case(8'hDF, 13.9375, 1'b0);
    dsm_case(8'h08, 1.0, 1'b1);
    dsm_case(8'hF8, 14.0 - 1.0 / 1024, 1'b1);

    // Lock qualification
    $display("lock");
    for (int run = 30; run <= 34; run += 4) begin
      defaults();
      relock  = 1'b1;
      dwell_b = 8'd2;
      dwell_c = 8'd2;
      restart();
      wait_state(3'd5, 20, waited);
      count = 0;
      while (!lock && count < 400) begin
        decide((count / run) % 2 == 0, (count / run) % 2 == 1);
        cycles(1);
        count++;
      end
      $display("runs of %0d: lock after %0d cycles", run, count);
      if (run <= 32)
        check(lock && count >= 128 && count <= 140, "lock after 128 cycles with runs of 30");
      else
        check(!lock, "no lock with runs of 34");
    end

    // A code toggling between adjacent values still locks; two steps apart does not
    for (int spread = 1; spread <= 2; spread++) begin
      defaults();
      relock  = 1'b1;
      dwell_b = 8'd2;
      dwell_c = 8'd2;
      restart();
      wait_state(3'd5, 20, waited);
      count = 0;
      while (!lock && count < 400) begin
        decide(count % 2 == 0, count % 2 == 1);
        tdc((count % 3 == 0) ? spread : 0);
        cycles(1);
        count++;
      end
      $display("code toggling by %0d: lock after %0d cycles", spread, count);
      if (spread == 1)
        check(lock && count <= 140, "lock with the code toggling between adjacent values");
      else
        check(!lock, "no lock with the code toggling two steps");
    end
    tdc(0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule

