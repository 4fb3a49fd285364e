// Trisco logic reset test

`timescale 1ns / 1ps

module trisco_reset_tb;

  logic        pclk = 1'b0;
  logic        presetn;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic [3:0]  div_state = '0;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [2:0]  lead = '0;
  logic [2:0]  lag = '0;
  logic [3:0]  band;
  logic [5:0]  acq;
  logic [15:0] trim;
  logic [1:0]  gear;
  logic [3:0]  beta;
  logic [3:0]  dac;
  logic        bias_en;
  logic        lock;
  logic        irq;

  localparam int OUTPUT_BITS = $bits(prdata) + $bits(pready) + $bits(pslverr) + $bits(band) + $bits(acq)
                              + $bits(trim) + $bits(gear) + $bits(beta) + $bits(dac) + $bits(bias_en)
                              + $bits(lock) + $bits(irq);

  bit clocks_on = 1'b0;
  int unknown = 0;
  int seen;

  trisco_logic dut (.*);

  always #10 pclk = !pclk;
  always #5 if (clocks_on) ref_clk = !ref_clk;

  // Step the Johnson state every 1.25 ns, a 3.2 GHz DCO
  // div_clk is retimed from the top bit, so it rises a step after it.
  always #1.25 if (clocks_on) begin
    div_clk   = div_state[3];
    div_state = {div_state[2:0], !div_state[3]};
  end

  // Count output bits that are not 0 or 1
  // $isunknown on a concatenation misreads known values in Icarus 13, so
  // every bit is tested alone.
  function automatic int count_unknown();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {prdata, pready, pslverr, band, acq, trim, gear, beta, dac, bias_en, lock, irq};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic tally(input string when);
    seen = count_unknown();
    if (seen != 0) $display("  %0d unknown output bits %s", seen, when);
    unknown += seen;
  endtask

  // Read every address and tally prdata
  task automatic read_all(input string when);
    for (int address = 0; address < 8'h40; address += 4) begin
      @(posedge pclk);
      psel    <= 1'b1;
      pwrite  <= 1'b0;
      paddr   <= 8'(address);
      @(posedge pclk);
      penable <= 1'b1;
      for (int waits = 0; waits < 100 && pready !== 1'b1; waits++) @(posedge pclk);
      tally($sformatf("%s, address %02h", when, address));
      @(posedge pclk);
      psel    <= 1'b0;
      penable <= 1'b0;
    end
  endtask

  initial begin
    // Check that unknown outputs are seen before reset
    #1;
    if (count_unknown() == 0) begin
      $display("reset test cannot see unknown outputs");
      $finish;
    end
    $display("reset_detector ok");

    // Assert reset with no reference and no DCO
    presetn = 1'b0;
    #1;
    tally("in reset without clocks");
    repeat (4) @(posedge pclk);
    tally("in reset with pclk alone");

    // Release with every clock running
    clocks_on = 1'b1;
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (50) @(posedge pclk);
    tally("after release");
    read_all("after release");

    // Release with pclk alone, as when the bias is still off
    clocks_on = 1'b0;
    presetn = 1'b0;
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (20) @(posedge pclk);
    tally("after release without a reference");
    read_all("after release without a reference");

    $display("reset_unknown %0d", unknown);
    $finish;
  end

endmodule
