# Gear C inherited gear B's integral ripple and held it through a run that never reversed

## Failure

The behavioural normal start at typical (`make settle`, 8 us, logic of commit 925a35f) passed gears A and B, entered gear C, timed out back to gear A after 200 cycles, passed A and B again and entered gear C at 6.93 us. There it made one run of 107 early-or-late decisions, all the same, to the end of the run, and never reached tracking.

## Cause

Read from the run's waves (decision at each reference edge, phase from the DCO's cycle count): in the second gear C stay the sampler decided late on every edge, the DCO ran with gear C's step added (+125 kHz in the fit) and the phase still fell behind by 0.045 cycles a microsecond, so the frequency without the step sat about 170 kHz low. Gear B's own decisions had balanced (27 early and 25 late in its last 52 cycles, and its mean frequency 48 kHz low with its ±0.6 MHz step), but gear B's integral steps 2^-5 of a DAC LSB (about 48 kHz at typical) on every decision, so at the handover it sits up to a run's worth of steps from its mean. Gear C took that integral over, and its proportional step could not turn the phase round. In the first gear C stay of the same run the frequency without the step was within 10 kHz of 3.2 GHz, and gear C held the phase for 198 cycles (it then timed out for want of reversals inside its bound).

Each gear holds its H1 integral from its entry until the sampler's first reversal, so that the slew of an inherited phase error does not wind it up (see the note on gear B's windup). A gear whose inherited frequency error exceeds its own proportional step never reverses, so the integral that would remove the error never starts: the loop waits for the dwell time-out with the phase running away.

## Fix

Two changes in `rtl/bb_filter.sv`:

- Gears C and tracking start from the integral's mean. On their entry the integral is loaded with the midpoint of the previous gear's last whole run, between its values at the last two reversals, whatever part of the present run has passed. A limit cycle's integral rides a triangle about its mean, so the midpoint of a whole run is that mean, and gear C no longer inherits up to half of gear B's triangle (240 kHz peak to peak for runs of five). This is for the integral what the half-capacitance rest of the gear varactors is for the proportional step.
- The hold also ends on the fortieth valid decision after the entry (`HOLD_RUN`). Forty lies above the longest slew that the integral step sizes allow for (38 decisions, gear B after a gear A step of five words), so a slew still stays out of the integral, and a longer run is a frequency error that the integral must take. At gear C's step of 2^-8 of a DAC LSB (about 5 kHz a decision at typical) the 45 kHz left beyond the proportional step is gone in about nine decisions.

The core testbench (`make logic-test`) checks both: gear B driven with runs of three (a triangle of three integral steps) hands gear C the triangle's midpoint, and gear B held by late decisions from its entry first steps its integral on the fortieth decision and then on every one.

The loop model without noise (sampler noise 0, hand-written typical parameters of `tests/cases`, eight start phases from this start with no band search) locked after 7.37 to 8.39 us with the bounded hold alone and with both changes, with gear C left after its 73-cycle window every time; model runs, not a figure of any row.

## Runs after the fix

`make settle` at typical, 10 us, behavioural DCO and divider fitted to the corner's dco and div bench runs, transistor bias, DAC, reference buffer, sampler and TDC, logic RTL by d_cosim:

| Logic | Result |
|---|---|
| Bounded hold alone (commit 11cca7f, 119 CPU-minutes) | acquisition at 0.17 us, gear A at 1.21 us, gear B at 1.92 us, gear C at 2.41 us. Gear C stayed its 200 cycles with runs of up to 21 decisions, against its bound of 6, and timed out into gear A at 4.41 us. The same came twice more: gear C at 5.90 us (runs of up to 11, time-out at 7.89 us) and at 9.36 us. No tracking and no `lock` by 10 us; mean frequency error over the last 200 ns 21 kHz. No gear C run was longer than 21, so the hold no longer stalls it. |
| Both changes (commit fb971b5, 118 CPU-minutes) | the same path: acquisition at 0.17 us, gear A at 1.21 us, gear B at 1.92 us, gear C at 2.41, 5.75 and 9.03 us. Gear C timed out twice after its 200 cycles, with runs of up to 19 and 13 (5 of 61 and 7 of 67 runs over its bound of 6), and had runs of up to 12 in its last 97 cycles. No tracking and no `lock` by 10 us; mean frequency error over the last 200 ns -11 kHz. |

In both runs gear C's DAC codes were 7, 8 and 9 (mean about 7.9), and its runs were 1 to 6 long with a few of 7 to 21, where the loop model without noise gives runs of 1 to 3 in gear C from the same start. The runs below put the cause in the transistor DAC path; the DAC's glitch on the carry from code 7 to 8, the first suspect, is not the whole of it.

## The DAC path as the cause

Three scratch runs, logic of commit fb971b5, typical, 2.5 us each. Their deck is `benches/settle.sp` started as a fast relock in gear B from the codes the normal start held in gear C (band 9, word 38, integrator 126, that is DAC code 7.875); the three differ from each other only in the DAC. None of the decks is committed.

| DAC | Result |
|---|---|
| transistor `dac4`, as in `make settle` (33 CPU-minutes) | gear B, after its first slew of 36 decisions, kept making runs of 11 to 22 decisions (a slow relaxation with codes 7 to 12) and never qualified; time-out into gear A at 2.02 us |
| the hand-written typical file's static transfer (0.587 V at code 8, 36.7 mV a code) behind a 54 ns pole (26 CPU-minutes) | gear B qualified after its first slew, gear C at 1.34 us left after its 73-cycle window with runs of at most 4, tracking at 2.07 us with runs of at most 5, 72 Hz from 3.2 GHz over the last 200 ns; `lock` needs 336 cycles of tracking and the run ended after 43 |
| the trial `dac4` of branch dac13 (pass gates a quarter as wide, stronger complement drivers for the two lower bits; 29.5 CPU-minutes) | the same as the transistor `dac4`: runs of 10 to 22 with codes 7 to 12, time-out into gear A at 2.02 us |

So the long runs come from the transistor DAC and what it draws on, not from the logic. With the transistor DACs the codes walk from 7 to 12 in long runs, while the ideal one holds them at 7 and 8. The trial DAC cut the mean offset under a 7-to-8 toggle from -16.1 to -4.9 mV (see the note on the DAC under dither) and changed nothing here, so that offset is not the whole cause. The remaining suspects are the references `vrefh` and `vrefl` from the bias block, which the ideal DAC does not use, and the DAC's output dynamics under dither. Neither has been run apart yet.
