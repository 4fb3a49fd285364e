# Static supply steps overstate the ripple paths

In the CI run of commit 4386eeb the model bench gave no supply-jitter figure at any corner, because the loop model lost lock under the 10 mV, 10 MHz ripple. The bench took the DCO's pushing and the reference path's sensitivity from static supply steps of 20 mV. A static step passes the RC-filtered rails (`vctl`, the DAC references, the local rails of `ref_buf`) whole, so it gave -44 to -88 MHz/V of pushing and 0.19 to 0.38 ps/mV for the reference path. At 10 MHz those rails pass a small share of the ripple, and `make ref-path` gives 0.0018 to 0.0048 ps/mV for the same path.

The model bench now measures every ripple path under a 10 mV peak, 10 MHz ripple on vdd at its own corner:

| Path | Run | What is fitted |
|---|---|---|
| DCO pushing | `benches/model_dco.sp`, a pair of 30 ns runs whose ripple starts at 5 ns with opposite signs, with every supply rippled | the pair's tank-edge difference against a term that follows the ripple at once and one that integrates it, evaluated at 10 MHz |
| Reference path | `benches/model_ref_path.sp`, five reference edges 40 ns after the start, the decision flip of each edge bisected at both ripple signs | the ripple-frequency component of the flip difference |
| Output path | `benches/model_out_path.sp`, one 60 ns run | the ripple-frequency component of the delay after 20 ns |

A DCO run costs about 2 CPU-seconds a nanosecond, so a DCO run over several ripple periods does not fit in the bench, and the short pair leaves the integrating term as an estimate. At typical, a 155 ns pair at 12 ps steps (outside CI) gave 20 to 29 MHz/V at 140 to 155 degrees, depending on the window, against 22.5 MHz/V at 133 degrees from the short fit. The fast share alone is about -14 MHz/V, from the core on the rippled supply.

The output path has no filtered rail. Its ripple figure at typical is 0.0028 ps/mV from a 250 ns run and 0.0029 ps/mV from the 60 ns run, against 0.0037 ps/mV from the static steps of `make out-path`.
