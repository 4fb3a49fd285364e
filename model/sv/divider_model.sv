// Divide-by-32

`timescale 1ns / 1fs

// Two divide-by-2 stages feed a Johnson divide-by-8 of four bits, so its state
// steps every fourth DCO cycle. div_clk is the retiming flop's output, which
// takes the top bit on the same divide-by-4 clock and so rises one step after
// it, at the change from state 4 to state 5. The state follows the DCO's whole
// cycle count c as step (c / 4 + 5) mod 8, so that div_clk rises where c is a
// multiple of 32, and every step lands div_delay after the DCO cycle that
// caused it. The DCO (u_dco) is found by name in the enclosing harness.
module divider_model (
  output logic       div_clk,
  output logic [3:0] div_state
);

  import model_params::*;

  localparam real TOLERANCE = 1e-5;

  real target;
  logic [3:0] previous;

  // DCO cycles by which a testbench moves the divider against the DCO
  real edge_shift = 0.0;

  function automatic logic [3:0] johnson(real count);
    int step;
    step = (int'($floor(count / 4.0 + 0.5)) + 5) % 8;
    if (step < 0)
      step += 8;
    return (step <= 4) ? 4'((1 << step) - 1) : 4'(4'b1111 << (step - 4));
  endfunction

  // Wait until the DCO's phase reaches a count, in at most eight steps
  task automatic wait_for_count(real count);
    real now;
    real remaining;
    real frequency;
    for (int i = 0; i < 8; i++) begin
      now = now_seconds();
      remaining = count - u_dco.phase_at(now);
      if (remaining <= TOLERANCE)
        return;
      frequency = u_dco.frequency_at(now);
      assert (frequency > 0.0)
        else $fatal(1, "DCO frequency %g Hz is not positive", frequency);
      #(remaining / frequency * 1e9);
    end
  endtask

  initial begin
    div_state = 4'b0000;
    div_clk = 1'b0;
    #0.5;
    assert (div_delay < 4.0 / f_dco())
      else $fatal(1, "div_delay %g s is over four DCO cycles", div_delay);
    target = 4.0 * ($floor(u_dco.phase_at(now_seconds()) / 4.0) + 1.0);
    previous = johnson(target - 8.0);
    div_state = johnson(target - 4.0);
    div_clk = previous[3];
    forever begin
      wait_for_count(target + edge_shift);
      #(div_delay * 1e9);
      div_clk = div_state[3];
      div_state = johnson(target);
      target += 4.0;
    end
  end

endmodule
