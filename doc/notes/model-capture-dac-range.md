# Capture from the handover bound runs the fine DAC out of range

The model's capture case starts gear A with the frequency error that 16 zero TDC codes still allow (Δ_TDC·f0/(16·T_ref), 10 MHz at typical and 15.8 MHz at slow), from eight start phases and both signs. With the hand-written test parameters, 7 of the 16 runs at typical either slipped by half a DCO cycle or more (worst 1.03 cycles) or drove the modulator's input outside its stable range, and at slow 13 of the 16 slipped by 0.9 to 2.2 cycles, four of them without regaining lock in 25 us. At fast (6.4 MHz bound) every run settled within half a cycle.

Gear A's proportional step is taken from the acquisition word and never integrated, so the whole residual has to be gathered by the H1 integrator into the 4-bit DAC. The DAC covers about ±6.5 LSB of 1.44 MHz (about ±9.4 MHz at typical) around its preset, which is just short of the typical bound and far short of the slow one. The integrator reaches the modulator's clamp, gear A then advances with a residual that gear B cannot hold, gear B slips and times out, and the loop settles one or two crossings away. The re-centring ramp, which carries whole acquisition LSBs out of the integrator, runs only once `lock` is high, so it cannot help during the gears.

The fix belongs in the logic: carry whole acquisition LSBs from the integrator into the word during gear A as well (the architecture's remedy for the slow-corner bound), or let H2 take up the integral in gear A. The capture case stays in the model runner and fails until then.
