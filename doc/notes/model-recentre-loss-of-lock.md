# Re-centring ramp trips loss of lock

The model's re-centring case drifts the DCO by four acquisition LSB over 500 us while locked, with the ratio K_acq/K_DAC given to the logic 10 % high or low. With the hand-written test parameters, lock fell at every corner (and at typical also with the exact ratio), and the loop then went back through acquisition and gear A, which moved the word by up to 22 LSB and the phase by up to half a DCO cycle.

The phase error itself stayed within 3 ps up to the loss. The cause is the loss-of-lock rule on runs of equal decisions. Each unit of the ramp steps the trim bank at once (K_acq/16, about 237 kHz at typical) and the integrator through the DAC's pole, so every step leaves a phase error of about K·τ_DAC = 4 ps to be removed. Tracking corrects only about 0.13 ps a cycle, so one step takes some 30 equal decisions. The ramp spaces its steps 16 reference cycles apart, so the next step arrives before the last is worked off, and the run grows past the 64 that declares loss of lock.

With the ramp's spacing raised to 64 cycles in a scratch copy of the logic, the same case held lock at typical for the exact ratio and for ±10 %: the peak phase error was 3.9 ps and the longest run 44 decisions. The spacing (or a loss rule that ignores runs while `recentring` is high) is for the logic to change; the case stays in the model runner and fails until then.
