// Stand-in loop core for the logic testbenches

// Behavioural only. It has the loop core's ports and flags, counts the
// divided clock to search the band and to hold a frequency lock, and watches
// for a missing reference or DCO, so that the register block and its
// crossings can be tested before the loop core itself is wired in.
module trisco_core (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic [3:0]  div_state,
  input  logic        early,
  input  logic        late,
  input  logic [2:0]  lead,
  input  logic [2:0]  lag,
  input  logic        enable,
  input  logic        search_en,
  input  logic        relock,
  input  logic        recentre_en,
  input  logic [3:0]  band_cfg,
  input  logic [5:0]  acq_cfg,
  input  logic [2:0]  acq_alpha_shift,
  input  logic [1:0]  acq_beta_shift,
  input  logic [5:0]  ratio_cfg,
  input  logic [3:0]  alpha_shift_a,
  input  logic [3:0]  alpha_shift_b,
  input  logic [3:0]  alpha_shift_c,
  input  logic [3:0]  alpha_shift_t,
  input  logic [3:0]  units,
  input  logic [2:0]  step_a,
  input  logic [7:0]  integ_cfg,
  input  logic [7:0]  dwell_a,
  input  logic [7:0]  dwell_b,
  input  logic [7:0]  dwell_c,
  input  logic [7:0]  reversals_a,
  input  logic [7:0]  reversals_b,
  input  logic [7:0]  reversals_c,
  input  logic [7:0]  lock_hold,
  input  logic [5:0]  lock_run,
  input  logic [6:0]  loss_run,
  output logic [3:0]  band,
  output logic [5:0]  acq,
  output logic [3:0]  trim,
  output logic [1:0]  gear,
  output logic [3:0]  beta,
  output logic [3:0]  dac,
  output logic        lock,
  output logic [3:0]  state,
  output logic        ref_lost,
  output logic        dco_dead,
  output logic        band_fail,
  output logic [2:0]  fail_cause,
  output logic        timeout,
  output logic [1:0]  timeout_gear,
  output logic [17:0] integ_word
);

  localparam logic [3:0] START  = 4'd0;
  localparam logic [3:0] SEARCH = 4'd1;
  localparam logic [3:0] ACQUIRE = 4'd2;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] FAILED = 4'd8;
  localparam int WINDOW = 64;

  logic [1:0] sync;
  logic       rst;
  logic [7:0] div_count;
  logic [7:0] div_seen;
  logic [7:0] window;
  logic [7:0] edges;
  logic       window_end;
  logic [2:0] bit_index;
  logic [3:0] trial;
  logic [7:0] held;
  logic       ref_toggle;
  logic [1:0] ref_toggle_div;
  logic       ref_toggle_seen;
  logic [3:0] quiet;
  logic       locked;
  logic [1:0] ref_lost_ref;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      sync <= '0;
    else
      sync <= {sync[0], 1'b1};
  end

  assign rst = !sync[1];

  // Count divided-clock edges in the divided domain
  always_ff @(posedge div_clk or posedge rst)
    if (rst) div_count <= '0;
    else div_count <= div_count + 8'd1;

  // Watch the reference from the divided domain
  always_ff @(posedge ref_clk or posedge rst)
    if (rst) ref_toggle <= 1'b0;
    else ref_toggle <= !ref_toggle;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_toggle_div  <= '0;
      ref_toggle_seen <= 1'b0;
      quiet           <= '0;
      ref_lost        <= 1'b0;
    end else begin
      ref_toggle_div  <= {ref_toggle_div[0], ref_toggle};
      ref_toggle_seen <= ref_toggle_div[1];
      if (ref_toggle_div[1] != ref_toggle_seen)
        quiet <= '0;
      else if (quiet != 4'd15)
        quiet <= quiet + 4'd1;
      ref_lost <= quiet >= 4'd8;
    end
  end

  // Count edges over a window of reference cycles
  // The stand-in reads the divided counter across domains without a handshake.
  assign window_end = window == 8'(WINDOW - 1);

  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      window   <= '0;
      div_seen <= '0;
      edges    <= '0;
    end else begin
      window <= window_end ? 8'd0 : window + 8'd1;
      if (window_end) begin
        edges    <= div_count - div_seen;
        div_seen <= div_count;
      end
    end
  end

  // Restart acquisition after a lost reference
  always_ff @(posedge ref_clk or posedge rst)
    if (rst) ref_lost_ref <= '0;
    else ref_lost_ref <= {ref_lost_ref[0], ref_lost};

  // Search, acquire and hold a frequency lock
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      state      <= START;
      trial      <= '0;
      bit_index  <= '0;
      band_fail  <= 1'b0;
      fail_cause <= '0;
      dco_dead   <= 1'b0;
      held       <= '0;
      acq        <= '0;
      locked     <= 1'b0;
    end else if (!enable) begin
      state  <= START;
      locked <= 1'b0;
      held   <= '0;
    end else if (ref_lost_ref[1] && state == LOCKED) begin
      locked <= 1'b0;
      held   <= '0;
      state  <= ACQUIRE;
    end else if (window_end) begin
      case (state)
        START: begin
          band_fail  <= 1'b0;
          fail_cause <= '0;
          dco_dead   <= 1'b0;
          acq        <= acq_cfg;
          trial      <= search_en ? 4'b1000 : band_cfg;
          bit_index  <= 3'd3;
          state      <= search_en ? SEARCH : ACQUIRE;
        end
        SEARCH: begin
          if (edges == 0) begin
            dco_dead   <= 1'b1;
            band_fail  <= 1'b1;
            fail_cause <= 3'd1;
            state      <= FAILED;
          end else begin
            if (edges < 8'(WINDOW))
              trial[bit_index] <= 1'b0;
            if (bit_index == 0) begin
              if (edges > 8'(WINDOW + 1) && trial == 4'd15 || edges < 8'(WINDOW - 1) && trial == 4'd1) begin
                band_fail  <= 1'b1;
                fail_cause <= edges > 8'(WINDOW) ? 3'd3 : 3'd2;
                state      <= FAILED;
              end else
                state <= ACQUIRE;
            end else begin
              bit_index <= bit_index - 3'd1;
              trial[bit_index - 3'd1] <= 1'b1;
            end
          end
        end
        ACQUIRE, LOCKED: begin
          if (edges == 0) begin
            dco_dead <= 1'b1;
            locked   <= 1'b0;
            state    <= FAILED;
          end else if (edges > 8'(WINDOW) && acq != 0)
            acq <= acq - 6'd1;
          else if (edges < 8'(WINDOW) && acq != '1)
            acq <= acq + 6'd1;
          if (edges == 8'(WINDOW)) begin
            if (held != 8'd2) held <= held + 8'd1;
          end else
            held <= '0;
          if (held == 8'd2 && edges == 8'(WINDOW)) begin
            locked <= 1'b1;
            state  <= LOCKED;
          end
        end
        default: ;
      endcase
    end
  end

  // Drop lock at once when the reference goes
  assign lock = locked && !ref_lost;

  assign band         = state == START ? band_cfg : trial;
  assign trim         = 4'd8;
  assign gear         = '0;
  assign beta         = '0;
  assign dac          = integ_cfg[7:4];
  assign timeout      = 1'b0;
  assign timeout_gear = '0;
  assign integ_word   = {integ_cfg, 10'd0};

endmodule
