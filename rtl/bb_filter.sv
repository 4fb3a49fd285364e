// Bang-bang loop filter H1

module bb_filter (
  input  logic              clk,
  input  logic              rst,
  input  logic              early,
  input  logic              late,
  input  logic [2:0]        state,
  input  logic              load,
  input  logic              preset,
  input  logic [7:0]        integ_cfg,
  input  logic [5:0]        ratio,
  input  logic [7:0]        fraction,
  input  logic [1:0]        step_a,
  input  logic [3:0]        alpha_shift_a,
  input  logic [3:0]        alpha_shift_b,
  input  logic [3:0]        alpha_shift_c,
  input  logic [3:0]        alpha_shift_t,
  output logic signed [2:0] acq_step,
  output logic              decision_valid,
  output logic              decision_early,
  output logic [17:0]       integ,
  output logic              rail
);

  localparam int FRAC = 14;
  localparam logic [2:0] GEAR_A = 3'd2;
  localparam logic [2:0] GEAR_B = 3'd3;
  localparam logic [2:0] GEAR_C = 3'd4;
  localparam logic [2:0] TRACK  = 3'd5;

  logic               active;
  logic               lower;
  logic               raise;
  logic [3:0]         shift;
  logic [17:0]        alpha;
  logic [18:0]        up;
  logic [18:0]        down;
  logic [17:0]        integ_next;
  logic               saturated;
  logic [13:0]        carried;
  logic [18:0]        preset_sum;
  logic [2:0]         state_q;
  logic               seen;
  logic               last_early;
  logic               armed;
  logic               reversal;
  logic               hold;

  // Ignore a decision whose outputs agree
  assign decision_valid = early ^ late;
  assign decision_early = early;

  // Select the gear coefficient
  always_comb begin
    case (state)
      GEAR_A:  shift = alpha_shift_a;
      GEAR_B:  shift = alpha_shift_b;
      GEAR_C:  shift = alpha_shift_c;
      default: shift = alpha_shift_t;
    endcase
  end

  assign active = state == GEAR_A || state == GEAR_B || state == GEAR_C || state == TRACK;
  assign alpha  = (shift > 4'(FRAC)) ? 18'd0 : (18'd1 << (4'(FRAC) - shift));

  // Step the integrator down when early, up when late
  assign up   = {1'b0, integ} + {1'b0, alpha};
  assign down = {1'b0, integ} - {1'b0, alpha};

  // Hold each gear's integral until its first reversal
  // A gear inherits a phase error that takes many equal decisions to slew out,
  // and integrating them winds the integral far past the frequency error.
  assign reversal = decision_valid && seen && early != last_early && state == state_q;
  assign hold     = !((armed && state == state_q) || reversal);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state_q    <= '0;
      seen       <= 1'b0;
      last_early <= 1'b0;
      armed      <= 1'b0;
    end else begin
      state_q <= state;
      if (state != state_q) begin
        armed      <= 1'b0;
        seen       <= decision_valid;
        last_early <= early;
      end else begin
        if (reversal)
          armed <= 1'b1;
        if (decision_valid) begin
          seen       <= 1'b1;
          last_early <= early;
        end
      end
    end
  end

  assign lower = active && !hold && decision_valid && early;
  assign raise = active && !hold && decision_valid && !early;
  assign saturated = (lower && down[18]) || (raise && up[18]);

  assign integ_next = lower ? (down[18] ? '0 : down[17:0])
                    : raise ? (up[18] ? '1 : up[17:0])
                    : integ;

  // Carry the acquisition fraction over in DAC LSBs
  // ratio holds K_acq/K_DAC with four fractional bits (43 gives 2.6875).
  assign carried    = fraction * ratio;
  assign preset_sum = {1'b0, integ_cfg, 10'd0} + {3'b000, carried, 2'b00};

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      integ <= '0;
      rail  <= 1'b0;
    end else if (load) begin
      integ <= {integ_cfg, 10'd0};
      rail  <= 1'b0;
    end else if (preset) begin
      integ <= preset_sum[18] ? '1 : preset_sum[17:0];
      rail  <= preset_sum[18];
    end else begin
      integ <= integ_next;
      rail  <= saturated;
    end
  end

  // Step the held acquisition word in gear A
  always_comb begin
    if (state == GEAR_A && decision_valid)
      acq_step = early ? -$signed({1'b0, step_a}) : $signed({1'b0, step_a});
    else
      acq_step = '0;
  end

endmodule
