// Binary band search

module band_search (
  input  logic       clk,
  input  logic       rst,
  input  logic       start,
  input  logic       abort,
  input  logic [4:0] step,
  output logic [3:0] band,
  output logic       done,
  output logic       fail,
  output logic [2:0] cause
);

  localparam int SETTLE = 4;

  // Reference cycles a measurement
  // The count of quarter periods over 32 cycles resolves 12.5 MHz and reads
  // within one count of the true error. The neighbour check then keeps a band
  // within half a band step (up to 20 MHz) plus two counts, far inside the
  // acquisition bank's reach, and six measurements take 216 cycles.
  localparam int WINDOW = 32;

  // Quarter periods a reference cycle at 32 times the reference
  localparam int RATE = 8;

  // Reach of the acquisition word from mid-scale, in counts (12.5 MHz each)
  // The 6-bit bank spans about +-115 MHz at slow; H2's proportional term takes
  // up to 12 words (43 MHz) of that, leaving about 70 MHz. A band passes on at
  // most 4 counts, so it is less than 62.5 MHz off, and fails on 5 or more,
  // so it is more than 50 MHz off, beyond what a good DCO leaves.
  localparam int REACH = 4;

  localparam logic [2:0] CAUSE_LOW    = 3'd2;
  localparam logic [2:0] CAUSE_HIGH   = 3'd3;
  localparam logic [2:0] CAUSE_REACH  = 3'd4;

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

  phase_t             phase;
  logic [2:0]         stage;
  logic [3:0]         result;
  logic [3:0]         trial;
  logic [7:0]         timer;
  logic [11:0]        count;
  logic [11:0]        total;
  logic signed [12:0] error;
  logic [12:0]        error_size;
  logic [3:0]         best;
  logic signed [12:0] best_error;
  logic [12:0]        best_size;
  logic               slow;
  logic [3:0]         kept;
  logic [3:0]         chosen;
  logic signed [12:0] chosen_error;
  logic [12:0]        chosen_size;

  assign total      = count + 12'(step);
  assign error      = $signed({1'b0, total}) - 13'(WINDOW * RATE);
  assign error_size = error < 0 ? 13'(-error) : 13'(error);
  assign best_size  = best_error < 0 ? 13'(-best_error) : 13'(best_error);
  assign slow       = error < 0;

  // Keep the trial bit while the DCO is still slow there
  assign kept = slow ? trial : result;

  // Keep the neighbour only when it is strictly closer
  always_comb begin
    if (stage == 3'd5 && error_size < best_size) begin
      chosen       = trial;
      chosen_error = error;
    end else begin
      chosen       = best;
      chosen_error = best_error;
    end
    chosen_size = chosen_error < 0 ? 13'(-chosen_error) : 13'(chosen_error);
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      phase      <= IDLE;
      stage      <= '0;
      result     <= '0;
      trial      <= '0;
      timer      <= '0;
      count      <= '0;
      best       <= '0;
      best_error <= '0;
      band       <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cause      <= '0;
    end else if (start) begin
      phase  <= SETTLING;
      stage  <= '0;
      result <= '0;
      trial  <= 4'b1000;
      band   <= 4'b1000;
      timer  <= 8'(SETTLE);
      done   <= 1'b0;
      fail   <= 1'b0;
      cause  <= '0;
    end else if (abort) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      case (phase)
        SETTLING: begin
          count <= '0;
          if (timer == 8'd1) begin
            phase <= COUNTING;
            timer <= 8'(WINDOW);
          end else
            timer <= timer - 8'd1;
        end

        COUNTING: begin
          count <= total;
          timer <= timer - 8'd1;
          if (timer == 8'd1) begin
            phase <= SETTLING;
            timer <= 8'(SETTLE);
            stage <= stage + 3'd1;
            if (stage < 3'd3) begin
              // Try the next bit down
              result <= kept;
              trial  <= kept | (4'b0100 >> stage);
              band   <= kept | (4'b0100 >> stage);
            end else if (stage == 3'd3) begin
              // Measure the band found
              result <= kept;
              trial  <= kept;
              band   <= kept;
            end else if (stage == 3'd4 && ((slow && trial != 4'd15) || (error > 0 && trial != 4'd0))) begin
              // Measure the neighbour on the side of the error
              best       <= trial;
              best_error <= error;
              trial      <= slow ? trial + 4'd1 : trial - 4'd1;
              band       <= slow ? trial + 4'd1 : trial - 4'd1;
            end else begin
              // Keep the closer band and judge its error
              phase <= IDLE;
              done  <= 1'b1;
              if (stage == 3'd4) begin
                band <= trial;
                if (error_size > 13'(REACH)) begin
                  fail  <= 1'b1;
                  cause <= (trial == 4'd15 && slow) ? CAUSE_HIGH
                         : (trial == 4'd0 && error > 0) ? CAUSE_LOW : CAUSE_REACH;
                end
              end else begin
                band <= chosen;
                if (chosen_size > 13'(REACH)) begin
                  fail  <= 1'b1;
                  cause <= (chosen == 4'd15 && chosen_error < 0) ? CAUSE_HIGH
                         : (chosen == 4'd0 && chosen_error > 0) ? CAUSE_LOW : CAUSE_REACH;
                end
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
