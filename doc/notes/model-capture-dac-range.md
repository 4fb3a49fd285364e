# Capture from the handover bound runs the fine DAC out of range

The model's capture case hands over from acquisition to gear A with the largest frequency error that the handover rule lets through, from eight start phases and both signs. The 16-zero bound is Δ_TDC·f0/(16·T_ref), 10 MHz at typical and 15.8 MHz at slow. Because the zeros count only after a code of ±1, whose proportional kick and integral step speed the edge across the zero bin, the largest error that still hands over is that bound less (α + β/16)·K_acq, and the case runs at 95 % of it: 8.2 MHz at typical, 13.8 MHz at slow and 4.7 MHz at fast.

With the hand-written test parameters, every run at fast settled within half a DCO cycle of its handover phase. At typical 10 of the 16 runs failed: nine drove the modulator's input outside its stable range and three slipped by more than half a cycle (worst 1.14 cycles). At slow all 16 slipped by 0.4 to 4.0 cycles, and four of them had not regained lock after 25 us.

Gear A's proportional step is taken from the acquisition word and never integrated, so the whole residual has to be gathered by the H1 integrator into the 4-bit DAC. The DAC covers about ±6.5 LSB of 1.44 MHz (about ±9.4 MHz at typical) around mid-scale, and less on the side towards which the preset already leans, which is short of the typical residual and far short of the slow one. The integrator reaches the modulator's clamp, gear A then advances with a residual that gear B cannot hold, gear B slips and times out, and the loop settles one or more crossings away. The re-centring ramp, which carries whole acquisition LSBs out of the integrator, runs only once `lock` is high, so it cannot help during the gears.

The fix belongs in the logic: carry whole acquisition LSBs from the integrator into the word during gear A as well (the architecture's remedy for the slow-corner bound), or let H2 take up the integral in gear A. The capture case stays in the model runner and fails until then.

## Fix

The H1 integrator now carries a whole acquisition word into the held word in gear A. When the integrator passes mid-scale by more than `ratio` DAC codes (K_acq/K_DAC, four fractional bits), the held word moves by one and `ratio` codes leave the integrator in the same edge, so the DCO's frequency stays put while the DAC returns towards mid-scale. The carry goes through the acquisition filter's `nudge`, because gear A's own step is a one-cycle kick on the word and is never held. It is inhibited where the word could not follow within gear A's step of either range end.

With the carry, the model run from the parameters of the CI run of commit 4386eeb gave a lock time of 10.36, 12.02 and 12.10 us at typical, slow and fast (model/sv/run.py, eight start phases), where slow had given no figure. The capture case now locks from every start, but still slips by up to 1.8 cycles at typical and 2.1 at slow, against half a cycle.
