// APB register block

module apb_regs #(
  parameter logic [31:0] ID              = 32'h5452_0001,
  // Reset words, given by trisco_logic from the shipped settings
  parameter logic [4:0]  CTRL_RESET      = '0,
  parameter logic [3:0]  BAND_RESET      = '0,
  parameter logic [21:0] ACQ_COEF_RESET  = '0,
  parameter logic [31:0] BB_COEF_RESET   = '0,
  parameter logic [23:0] GEARS_RESET     = '0,
  parameter logic [23:0] REVERSALS_RESET = '0,
  parameter logic [30:0] LOCK_CFG_RESET  = '0
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [4:0]  ctrl,
  output logic [3:0]  band,
  output logic [21:0] acq_coef,
  output logic [31:0] bb_coef,
  output logic [23:0] gears,
  output logic [23:0] reversals,
  output logic [30:0] lock_cfg,
  output logic        config_send,
  input  logic        config_busy,
  input  logic        config_pending,

  input  logic        lock,
  input  logic        ref_lost,
  input  logic        band_fail,
  input  logic        dco_dead,
  input  logic        timeout,
  input  logic        timeout_event,
  input  logic [2:0]  fail_cause,
  input  logic [1:0]  timeout_gear,
  input  logic        running,
  input  logic        recentring,

  output logic        snap_start,
  input  logic        snap_done,
  input  logic        snap_timed_out,
  input  logic [48:0] snap_data,

  output logic        bias_en,
  output logic        irq
);

  localparam logic [7:0] A_ID        = 8'h00;
  localparam logic [7:0] A_CTRL      = 8'h04;
  localparam logic [7:0] A_STATUS    = 8'h08;
  localparam logic [7:0] A_IRQ       = 8'h0C;
  localparam logic [7:0] A_IRQ_EN    = 8'h10;
  localparam logic [7:0] A_BAND      = 8'h14;
  localparam logic [7:0] A_ACQ_COEF  = 8'h18;
  localparam logic [7:0] A_BB_COEF   = 8'h1C;
  localparam logic [7:0] A_GEARS     = 8'h20;
  localparam logic [7:0] A_REVERSALS = 8'h24;
  localparam logic [7:0] A_LOCK_CFG  = 8'h28;
  localparam logic [7:0] A_CODES     = 8'h2C;
  localparam logic [7:0] A_INTEG     = 8'h30;

  localparam int ENABLE = 0;
  localparam int BIAS   = 1;

  logic        access;
  logic        write;
  logic        mapped;
  logic        read_only;
  logic        config_reg;
  logic        refused;
  logic        codes_read;
  logic        started;
  logic        dirty;
  logic [4:0]  pending_irq;
  logic [4:0]  irq_en;
  logic [4:0]  events;
  logic        lock_q;
  logic        ref_lost_q;
  logic        band_fail_q;
  logic        dco_dead_q;
  logic [31:0] status;

  // Decode the access
  assign access = psel && penable;

  always_comb begin
    mapped     = 1'b1;
    read_only  = 1'b0;
    config_reg = 1'b0;
    case (paddr)
      A_ID, A_STATUS, A_CODES, A_INTEG: read_only = 1'b1;
      A_CTRL, A_IRQ, A_IRQ_EN: ;
      A_BAND, A_ACQ_COEF, A_BB_COEF, A_GEARS, A_REVERSALS, A_LOCK_CFG: config_reg = 1'b1;
      default: mapped = 1'b0;
    endcase
  end

  // Refuse loop settings while the loop runs
  // The core takes its settings as constants once enabled, so a change under
  // a running loop would move it in the middle of a sequence.
  always_comb begin
    refused = 1'b0;
    if (pwrite && ctrl[ENABLE]) begin
      if (config_reg)
        refused = 1'b1;
      else if (paddr == A_CTRL && pwdata[ENABLE] && pwdata[4:2] != ctrl[4:2])
        refused = 1'b1;
    end
  end

  // Hold CODES reads until the snapshot returns or times out
  assign codes_read = access && !pwrite && paddr == A_CODES;
  assign snap_start = codes_read && !started;
  assign pready     = !codes_read || (started && snap_done);
  assign pslverr    = access && pready && (!mapped || (pwrite && read_only) || refused);
  assign write      = access && pwrite && mapped && !read_only && !refused;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n)
      started <= 1'b0;
    else if (codes_read && !pready)
      started <= 1'b1;
    else
      started <= 1'b0;
  end

  // Raise a reversal count under 8 to 8
  // Every window that a gear judges must last eight runs at its bound.
  function automatic logic [7:0] at_least_eight(input logic [7:0] count);
    return count < 8'd8 ? 8'd8 : count;
  endfunction

  // Configuration registers
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= CTRL_RESET;
      band      <= BAND_RESET;
      acq_coef  <= ACQ_COEF_RESET;
      bb_coef   <= BB_COEF_RESET;
      gears     <= GEARS_RESET;
      reversals <= REVERSALS_RESET;
      lock_cfg  <= LOCK_CFG_RESET;
      irq_en    <= '0;
    end else if (write) begin
      case (paddr)
        A_CTRL:      ctrl      <= pwdata[4:0];
        A_IRQ_EN:    irq_en    <= pwdata[4:0];
        A_BAND:      band      <= pwdata[3:0];
        A_ACQ_COEF:  acq_coef  <= pwdata[21:0] & 22'h3F_373F;
        A_BB_COEF:   bb_coef   <= pwdata & 32'hFF7F_FFFF;
        A_GEARS:     gears     <= pwdata[23:0];
        A_REVERSALS: reversals <= {at_least_eight(pwdata[23:16]), at_least_eight(pwdata[15:8]),
                                   at_least_eight(pwdata[7:0])};
        A_LOCK_CFG:  lock_cfg  <= pwdata[30:0] & 31'h7F3F_01FF;
        default: ;
      endcase
    end
  end

  assign bias_en = ctrl[BIAS];

  // Post every configuration write to the reference domain
  // A write in the cycle that the handshake takes the word keeps dirty set,
  // so the newer word follows.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n)
      dirty <= 1'b1;
    else if (write && paddr != A_IRQ && paddr != A_IRQ_EN)
      dirty <= 1'b1;
    else if (!config_busy)
      dirty <= 1'b0;
  end

  assign config_send = dirty;

  // Detect status events
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q      <= 1'b0;
      ref_lost_q  <= 1'b0;
      band_fail_q <= 1'b0;
      dco_dead_q  <= 1'b0;
    end else begin
      lock_q      <= lock;
      ref_lost_q  <= ref_lost;
      band_fail_q <= band_fail;
      dco_dead_q  <= dco_dead;
    end
  end

  assign events = {dco_dead && !dco_dead_q, timeout_event, band_fail && !band_fail_q,
                   ref_lost && !ref_lost_q, lock != lock_q};

  // Set interrupt bits on events, clear them by writing ones
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      pending_irq <= '0;
      irq         <= 1'b0;
    end else begin
      if (write && paddr == A_IRQ)
        pending_irq <= (pending_irq & ~pwdata[4:0]) | events;
      else
        pending_irq <= pending_irq | events;
      irq <= |(pending_irq & irq_en);
    end
  end

  // Read back
  assign status = {16'd0, 1'b0, recentring, timeout_gear, 1'b0, fail_cause,
                   running, snap_timed_out, dirty || config_busy || config_pending, timeout, dco_dead, band_fail,
                   ref_lost, lock};

  always_comb begin
    case (paddr)
      A_ID:        prdata = ID;
      A_CTRL:      prdata = {27'd0, ctrl};
      A_STATUS:    prdata = status;
      A_IRQ:       prdata = {27'd0, pending_irq};
      A_IRQ_EN:    prdata = {27'd0, irq_en};
      A_BAND:      prdata = {28'd0, band};
      A_ACQ_COEF:  prdata = {10'd0, acq_coef};
      A_BB_COEF:   prdata = bb_coef;
      A_GEARS:     prdata = {8'd0, gears};
      A_REVERSALS: prdata = {8'd0, reversals};
      A_LOCK_CFG:  prdata = {1'b0, lock_cfg};
      A_CODES:     prdata = {snap_timed_out, snap_data[30:0]};
      A_INTEG:     prdata = {snap_timed_out, 13'd0, snap_data[48:31]};
      default:     prdata = '0;
    endcase
  end

endmodule
