# Static supply steps overstate the ripple paths

In the CI run of commit 4386eeb the model bench gave no supply-jitter figure at any corner, because the loop model lost lock under the 10 mV, 10 MHz ripple. The bench took the DCO's pushing and the reference path's sensitivity from static supply steps of 20 mV. A static step passes the RC-filtered rails (`vctl`, the DAC references, the local rails of `ref_buf`) whole, so it gave -44 to -88 MHz/V of pushing and 0.19 to 0.38 ps/mV for the reference path. At 10 MHz those rails pass a small share of the ripple, and `make ref-path` gives 0.0018 to 0.0048 ps/mV for the same path.

## Fix

The model bench now measures every ripple path under a 10 mV peak, 10 MHz ripple on vdd at its own corner, and the loop model takes an amplitude and a phase for each path.

| Path | Run | What is fitted |
|---|---|---|
| DCO pushing | `benches/model_dco.sp`, a pair of 24 ns runs with every supply rippled from 5 ns on, with opposite signs | the pair's tank-edge difference against a term that follows the ripple at once and one that integrates it, evaluated at 10 MHz |
| Reference path | `benches/model_ref_path.sp`, five reference edges 60 ns after the start, the decision flip of each edge bisected at both ripple signs | the ripple-frequency component of the flip difference |
| Output path | `benches/model_out_path.sp`, one 60 ns run | the ripple-frequency component of the delay after 20 ns |

## Limits of the short runs

A DCO run costs about 2 to 4 CPU-seconds a nanosecond, so a DCO run over several ripple periods does not fit in the bench, and the integrating term of the short pair is an estimate. At typical, a 155 ns pair at 12 ps steps (run once outside CI) gave 20 to 29 MHz/V at 140 to 155 degrees, depending on the window, against 23.4 MHz/V at 129 degrees from the short fit. The share that follows the ripple at once is about -14 MHz/V.

The reference path's ripple must not leave an offset on its filtered rails, because with five edges a drifting offset reads as ripple. A ripple that starts at full amplitude leaves an offset of 0.2 to 0.35 ps between the passes, and at fast it raised the figure to 0.016 ps/mV. The deck therefore gives the first half-period half the amplitude, after which the ripple's integral has no mean. The bisection resolves about 0.01 ps, and the figure is good to about 30 %, which is under 0.03 ps of the supply-jitter sum.

The divider delay moves by about 1.4 ps/mV with the ripple, so the bench takes it as the mean of the two ripple runs.

The output path has no filtered rail. Its ripple figure at typical is 0.0028 ps/mV from a 250 ns run and 0.0029 ps/mV from the 60 ns run, against 0.0037 ps/mV from the static steps of `make out-path`.
