// Trisco driver testbench for Verilator

`timescale 1ns / 1ps

module trisco_driver_tb;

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

  bit          next_psel;
  bit          next_penable;
  bit          next_pwrite;
  int          next_paddr;
  int          next_pwdata;
  bit          finished;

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

  // Hand each pclk edge to the C driver, which returns the next bus state
  import "DPI-C" context function void driver_cycle(
    input int prdata, input bit pready, input bit pslverr,
    output bit psel, output bit penable, output bit pwrite, output int paddr, output int pwdata,
    output bit finished);

  always @(posedge pclk) begin
    driver_cycle(prdata, pready, pslverr, next_psel, next_penable, next_pwrite, next_paddr,
                 next_pwdata, finished);
    psel    <= next_psel;
    penable <= next_penable;
    pwrite  <= next_pwrite;
    paddr   <= 8'(next_paddr);
    pwdata  <= next_pwdata;
    if (finished) $finish;
  end

  // Controls of the analog side for the C cases
  export "DPI-C" function sim_reset;
  export "DPI-C" function sim_reference;
  export "DPI-C" function sim_dco;
  export "DPI-C" function sim_shift;
  export "DPI-C" function sim_irq;
  export "DPI-C" function sim_lock;

  function void sim_reset(input int asserted);
    presetn = asserted == 0;
  endfunction

  function void sim_reference(input int on);
    analog.ref_on = on != 0;
  endfunction

  function void sim_dco(input int on);
    analog.dco_on = on != 0;
  endfunction

  function void sim_shift(input real hertz);
    analog.f_shift = hertz;
  endfunction

  function int sim_irq();
    return int'(irq);
  endfunction

  function int sim_lock();
    return int'(lock);
  endfunction

endmodule
