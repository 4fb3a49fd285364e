// Trisco logic testbench

`timescale 1ns / 1ps

module trisco_logic_tb;

  localparam logic [7:0] ID        = 8'h00;
  localparam logic [7:0] CTRL      = 8'h04;
  localparam logic [7:0] STATUS    = 8'h08;
  localparam logic [7:0] IRQ       = 8'h0C;
  localparam logic [7:0] IRQ_EN    = 8'h10;
  localparam logic [7:0] BAND      = 8'h14;
  localparam logic [7:0] ACQ_COEF  = 8'h18;
  localparam logic [7:0] BB_COEF   = 8'h1C;
  localparam logic [7:0] GEARS     = 8'h20;
  localparam logic [7:0] REVERSALS = 8'h24;
  localparam logic [7:0] LOCK_CFG  = 8'h28;
  localparam logic [7:0] CODES     = 8'h2C;
  localparam logic [7:0] INTEG     = 8'h30;

  localparam logic [31:0] CTRL_ENABLE = 32'h01;
  localparam logic [31:0] CTRL_BIAS   = 32'h02;
  localparam logic [31:0] CTRL_SEARCH = 32'h04;

  localparam logic [31:0] ST_LOCK      = 32'h001;
  localparam logic [31:0] ST_REF_LOST  = 32'h002;
  localparam logic [31:0] ST_BAND_FAIL = 32'h004;
  localparam logic [31:0] ST_DCO_DEAD  = 32'h008;
  localparam logic [31:0] ST_PENDING   = 32'h020;
  localparam logic [31:0] ST_SNAP_OUT  = 32'h040;
  localparam logic [31:0] ST_RUNNING   = 32'h080;

  localparam logic [31:0] IRQ_LOCK      = 32'h01;
  localparam logic [31:0] IRQ_REF_LOST  = 32'h02;
  localparam logic [31:0] IRQ_BAND_FAIL = 32'h04;
  localparam logic [31:0] IRQ_DCO_DEAD  = 32'h10;

  localparam int LOCK_POLLS = 400;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic        ref_clk;
  logic        div_clk;
  logic [3:0]  div_state;
  logic        early;
  logic        late;
  logic [2:0]  lead;
  logic [2:0]  lag;
  logic [3:0]  band;
  logic [5:0]  acq;
  logic [3:0]  trim;
  logic [1:0]  gear;
  logic [3:0]  beta;
  logic [3:0]  dac;
  logic        bias_en;
  logic        lock;
  logic        irq;

  int failures = 0;
  int cases = 0;
  int case_failures;
  string failed_cases = "";

  trisco_logic dut (.*);

  analog_standin analog (
    .bias_en   (bias_en),
    .band      (band),
    .acq       (acq),
    .trim      (trim),
    .gear      (gear),
    .beta      (beta),
    .dac       (dac),
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .div_state (div_state),
    .early     (early),
    .late      (late),
    .lead      (lead),
    .lag       (lag)
  );

  always #10 pclk = !pclk;

  // Record one check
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

  // Run one APB transfer, at most 200 wait cycles
  task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output bit error, output bit hung);
    int waits;
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    waits = 0;
    do begin
      @(posedge pclk);
      waits++;
    end while (!pready && waits < 200);
    hung      = !pready;
    read_data = prdata;
    error     = pslverr;
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    bit error;
    bit hung;
    apb(1'b1, address, data, unused, error, hung);
    check(!error && !hung, $sformatf("write of %02h accepted", address));
  endtask

  task automatic read_reg(input logic [7:0] address, output logic [31:0] data);
    bit error;
    bit hung;
    apb(1'b0, address, 32'd0, data, error, hung);
    check(!error && !hung, $sformatf("read of %02h accepted", address));
  endtask

  // Poll STATUS until the masked bits equal value, at most polls reads
  task automatic wait_status(input logic [31:0] mask, input logic [31:0] value, input int polls,
                             output bit met);
    logic [31:0] status;
    met = 1'b0;
    for (int i = 0; i < polls && !met; i++) begin
      read_reg(STATUS, status);
      met = (status & mask) == value;
      if (!met) repeat (20) @(posedge pclk);
    end
  endtask

  // Reset the logic and the analog side
  task automatic restart();
    analog.ref_on  = 1'b1;
    analog.dco_on  = 1'b1;
    analog.f_shift = 0.0;
    presetn = 1'b1;
    @(posedge pclk);
    presetn = 1'b0;
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (4) @(posedge pclk);
  endtask

  // Bias on, configure, enable and wait for lock
  task automatic power_up(output bit locked);
    write_reg(CTRL, CTRL_BIAS);
    write_reg(IRQ_EN, 32'h1F);
    write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
    wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, locked);
  endtask

  logic [31:0] value;
  logic [31:0] codes;
  bit          met;
  bit          error;
  bit          hung;

  initial begin
    analog.ref_on = 1'b1;

    begin_case("power_up_lock");
    restart();
    read_reg(ID, value);
    check(value == 32'h5452_0001, "ID reads 5452_0001");
    read_reg(CTRL, value);
    check(value == CTRL_SEARCH, "CTRL resets to SEARCH_EN alone");
    check(!bias_en, "bias off after reset");
    power_up(met);
    check(met, "lock within the poll bound");
    check(lock, "lock output high");
    repeat (4) @(posedge pclk);
    check(irq, "irq on lock");
    read_reg(IRQ, value);
    check(value == IRQ_LOCK, "IRQ shows the lock change alone");
    read_reg(CODES, codes);
    check(!codes[31], "CODES snapshot fresh");
    check(codes[3:0] == band && codes[9:4] == acq, "CODES match the bank codes");
    read_reg(STATUS, value);
    check((value & (ST_PENDING | ST_RUNNING | ST_SNAP_OUT)) == ST_RUNNING, "STATUS running, nothing pending");
    end_case("power_up_lock");

    begin_case("reference_lost_in_lock");
    write_reg(IRQ, 32'h1F);
    analog.ref_on = 1'b0;
    wait_status(ST_LOCK | ST_REF_LOST, ST_REF_LOST, 50, met);
    check(met, "lock falls and REF_LOST sets without a reference");
    check(!lock, "lock output low");
    repeat (4) @(posedge pclk);
    check(irq, "irq on the lost reference");
    read_reg(IRQ, value);
    check(value == (IRQ_LOCK | IRQ_REF_LOST), "IRQ shows the lost reference and the lock change");
    read_reg(IRQ, value);
    check(value == (IRQ_LOCK | IRQ_REF_LOST), "reading IRQ clears nothing");
    write_reg(IRQ, IRQ_REF_LOST);
    read_reg(IRQ, value);
    check(value == IRQ_LOCK, "writing one bit clears that bit alone");
    apb(1'b0, CODES, 32'd0, codes, error, hung);
    check(!hung && !error, "CODES read completes without a reference");
    check(codes[31], "CODES marked stale after the timeout");
    read_reg(STATUS, value);
    check((value & ST_SNAP_OUT) != 0, "STATUS shows the snapshot timeout");
    write_reg(IRQ, IRQ_LOCK);
    repeat (4) @(posedge pclk);
    check(!irq, "irq falls once every bit is cleared");
    analog.ref_on = 1'b1;
    wait_status(ST_LOCK | ST_REF_LOST, ST_LOCK, LOCK_POLLS, met);
    check(met, "lock returns with the reference");
    read_reg(CODES, codes);
    check(!codes[31], "CODES fresh again");
    end_case("reference_lost_in_lock");

    begin_case("band_search_fails");
    restart();
    analog.f_shift = -700.0e6;
    power_up(met);
    check(!met, "no lock below the bank's range");
    read_reg(STATUS, value);
    check((value & ST_BAND_FAIL) != 0, "BAND_FAIL set");
    check(value[10:8] == 3'd2, "fail cause is the low range end");
    read_reg(IRQ, value);
    check((value & IRQ_BAND_FAIL) != 0, "IRQ shows the band failure");
    check(irq, "irq on the band failure");
    end_case("band_search_fails");

    begin_case("dco_dead_in_lock");
    restart();
    power_up(met);
    check(met, "lock before the DCO stops");
    write_reg(IRQ, 32'h1F);
    analog.dco_on = 1'b0;
    wait_status(ST_LOCK | ST_DCO_DEAD, ST_DCO_DEAD, 100, met);
    check(met, "DCO_DEAD set and lock low");
    read_reg(IRQ, value);
    check((value & IRQ_DCO_DEAD) != 0, "IRQ shows the dead DCO");
    end_case("dco_dead_in_lock");

    begin_case("ctrl_write_without_reference");
    restart();
    write_reg(CTRL, CTRL_BIAS);
    analog.ref_on = 1'b0;
    repeat (20) @(posedge pclk);
    write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
    repeat (100) @(posedge pclk);
    read_reg(STATUS, value);
    check((value & ST_PENDING) != 0, "PENDING while the reference is absent");
    check((value & ST_RUNNING) == 0, "loop not running without a reference");
    check(bias_en, "bias stays on while the loop waits");
    analog.ref_on = 1'b1;
    wait_status(ST_PENDING, 32'd0, 20, met);
    check(met, "PENDING clears once the reference returns");
    wait_status(ST_LOCK, ST_LOCK, LOCK_POLLS, met);
    check(met, "lock after the posted write lands");
    end_case("ctrl_write_without_reference");

    begin_case("settings_and_errors");
    restart();
    write_reg(BAND, 32'hFFFF_FFF5);
    read_reg(BAND, value);
    check(value == 32'h5, "BAND keeps its four bits");
    write_reg(GEARS, 32'h0040_2060);
    read_reg(GEARS, value);
    check(value == 32'h0040_2060, "GEARS reads back");
    apb(1'b0, 8'h40, 32'd0, value, error, hung);
    check(error && !hung, "unmapped read answers with pslverr");
    apb(1'b1, 8'h06, 32'd1, value, error, hung);
    check(error && !hung, "misaligned write answers with pslverr");
    apb(1'b1, STATUS, 32'h1F, value, error, hung);
    check(error, "write to STATUS answers with pslverr");
    write_reg(CTRL, CTRL_BIAS | CTRL_ENABLE);
    apb(1'b1, BAND, 32'h3, value, error, hung);
    check(error, "BAND write refused while the loop runs");
    read_reg(BAND, value);
    check(value == 32'h5, "refused write leaves BAND");
    apb(1'b1, CTRL, CTRL_BIAS | CTRL_ENABLE | CTRL_SEARCH, value, error, hung);
    check(error, "SEARCH_EN change refused while the loop runs");
    write_reg(CTRL, CTRL_BIAS);
    check(bias_en, "bias stays on with the loop disabled");
    write_reg(BAND, 32'h3);
    read_reg(BAND, value);
    check(value == 32'h3, "BAND written once the loop is disabled");
    end_case("settings_and_errors");

    begin_case("warm_up_after_bias");
    restart();
    write_reg(CTRL, CTRL_BIAS | CTRL_SEARCH | CTRL_ENABLE);
    repeat (4) @(posedge pclk);
    check(!dut.enable, "loop held while the reference buffer settles");
    read_reg(STATUS, value);
    check((value & ST_RUNNING) == 0, "RUNNING clear within 16 reference cycles");
    repeat (20) @(posedge pclk);
    read_reg(STATUS, value);
    check((value & ST_RUNNING) != 0, "RUNNING set after the warm-up");
    end_case("warm_up_after_bias");

    if (failed_cases == "") failed_cases = " none";
    $display("failed cases:%s", failed_cases);
    $display("logic_cases %0d", cases);
    $display("logic_failures %0d", failures);
    $finish;
  end

endmodule
