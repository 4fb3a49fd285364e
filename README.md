# Trisco

Trisco is a 3.2 GHz clock-generator IP for the PHY of a wide stacked-memory interface, on IHP SG13G2 at 1.2 V. It is a digital sub-sampling integer-N PLL: an LC DCO at 32 times a 100 MHz reference, tuned by two digital loops that share it. A coarse TDC loop acquires frequency through a divide-by-32. A StrongArm sampler, clocked by the reference, then samples the DCO tank directly and steers it through a bang-bang loop whose proportional path drives varactors with no logic in between. The supply is shared with thousands of switching I/O and logic cells, so every path that no loop corrects is current-mode or runs from a quiet rail.

```
 ref_in ─► ref_buf (CML, AC-coupled CMOS) ─┬──────────► sampler (StrongArm, SR latch) ◄── DCO tank (AC-coupled)
                                           │                  │ early/late
                                           │                  ├─► dco_bank_fine: gear and tracking varactors
                                           ▼                  ▼
                                     tdc (two delay lines)  logic: H1 gears ─► DSM ─► dac4 ─► vfine varactor
                                           ▲                logic: TDC decode ─► H2 ─► dco_bank_acq (6 bit)
                                           │                logic: sequencer ─► dco_bank_coarse (4 bit)
 DCO ─► cml2cmos ─► tspc_div2 ─► tspc_div2 ─► div8 (Johnson, retimed) ─┘
   │
   └─► cml_buf ─► out_drv ─► clk_out_p/n          bias (beta multiplier) ─► tails, DAC refs, vctl, vdrv
```

## Results

Every figure below names the run that made it. The DCO core and coarse bank are simulated from their extracted layouts, the tank routes outside them as estimated loads at the DCO level, and every other analog block from its schematic with estimated wire loads. "CI aeefa25" is `signoff run` of both configurations in a clean-clone run of `.ci/run` on commit aeefa25, in which every bench ran at every corner it has and nothing else ran on the machine. A run named `bench X` is the command that `signoff/trisco.toml` gives that bench. Random jitter and phase noise are estimates. The datasheet (`doc/datasheet.md`) gives every row at every corner with its netlist kind.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| DCO range, all capacitance in / out | 2.902 / 3.689 GHz (typ), 2.822 / 3.625 (slow), 2.955 / 3.751 (fast) | at most 3.12 / at least 3.28 GHz | bench `dco` of both configurations, CI aeefa25 | extracted core and coarse bank, estimated tank wiring, with the real bias, rails and next stages |
| Least overlap of adjacent coarse bands | 624 % (typ), 474 % (slow), 903 % (fast) | at least 20 % | bench `dco` of both configurations, CI aeefa25 | extracted core and coarse bank, estimated tank wiring |
| Divide-by-32 top frequency | 4.4 GHz or more at every corner (top of the sweep) | at least 3.6 GHz | bench `div`, CI aeefa25 | transistors |
| TDC step | 0.500 ns (typ) | 0.45 to 0.55 ns at typical | bench `tdc`, CI aeefa25 | transistors |
| Static phase error, 30 mismatch samples at slow | mean +-3 sigma from -2.24 to 2.70 ps | within +-5 ps | bench `sampler`, CI aeefa25 | transistors, sampler driven with the swing of a loaded run of the extracted DCO at the band that the bench finds at its corner |
| Lock, settling run from a fast relock | began 30.4 / 29.5 / 29.7 ps from the decision point (typ / slow / fast), and the last 16 cycles spanned 4.04 / 2.82 / 3.94 ps with their mean 0.03 / 0.24 / 0.11 ps from it; no count error | at most 20 ps peak-to-peak over the last 16 cycles, no count error | bench `loop`, CI aeefa25 | behavioural DCO and divider fitted to the corner's short runs of the extracted DCO and the divider; bias, DAC, reference buffer, sampler and TDC transistors; logic RTL by d_cosim |
| Lock, whole loop on transistors, logic released at 80 ns | began 21.8 ps from the decision point (-8.0 ps) at typ, and the last 16 cycles spanned 3.91 ps with their mean 0.08 ps from it; no count error; 35.8 min wall and 36.8 CPU-minutes with other simulations beside it | at most 20 ps peak-to-peak over the last 16 cycles, no count error | `make loop` at typ, commit 41e747b | transistors with the extracted DCO core and coarse bank and the estimated tank wiring, logic RTL by d_cosim |
| Ten cycles in gear B, two runs 55 ps either side of the decision point | every correction against the error at every corner, the first closed cycle included: difference from 109.3 to 74.6 ps (typ), 109.5 to 79.6 (slow), 109.9 to 60.5 (fast); no count error | no count error, every correction against the error | bench `cycles`, CI aeefa25 | transistors with the extracted DCO, logic RTL by d_cosim |
| Analog power | 15.44 mW (typ), 12.13 (slow), 19.05 (fast) | at most 36 mW with the logic | bench `cycles`, CI aeefa25 | transistors with the extracted DCO |
| Analog power by block | DCO 6.22, bias 2.96, `out_drv` 2.92, `cml_buf` 1.46, `cml2cmos` 0.73, sampler 0.52, `ref_buf` 0.26, two TSPC stages 0.19, `div8` 0.11, TDC 0.06, DAC below 0.001; 15.43 mW in all at typ | none of their own (plan's budget 15.5 mW analog) | `make power` at typ, commit ade98c3 | transistors with the extracted DCO, each block on its own sense source |
| Logic power at 100 MHz | 11.33 mW (typ), about 90 % registers and clock tree, against the plan's budget of 2.5 mW (listed) | none of its own; adds to the total | bench `flow`, CI aeefa25 | routed netlist with its parasitics, typical Liberty, OpenSTA's estimate at an input activity of 0.1 a cycle |
| Total power | 26.77 mW (typ), analog 15.44 plus logic 11.33 | at most 36 mW (goal) | benches `cycles` and `flow`, CI aeefa25 | as its two parts |
| Acquisition loop phase margin and bandwidth | 65.0 deg and 2.63 MHz (typ), 60.8 and 1.68 (slow), 64.8 and 4.77 (fast) | at least 45 deg, at most 10 MHz | bench `model`, CI aeefa25 | model: sampled loop with the corner's TDC step and acquisition gain from transistor runs |
| Bang-bang bandwidth | 6.08 MHz (typ), 6.31 (slow), 5.34 (fast), with a typed-in estimate of 0.3 ps rms of sampler noise and no DCO noise (listed) | 2 to 8 MHz | bench `model`, CI aeefa25 | model, jitter transfer of the noisy SystemVerilog model, gains from runs of the extracted DCO |
| Random jitter, 10 kHz to 50 MHz | 0.295 ps rms at typ, an estimate: DSM quantisation 0.195, reference source 0.174 (an assumed -150 dBc/Hz floor), reference buffer 0.093, bang-bang limit cycle 0.084, DCO 0.050, sampler 0.014 ps | at most 1.5 ps (stretch 1.2), at typical | bench `model` (noise budget), CI aeefa25 | estimate from `.noise` at bias points and charge-kick sensitivities of the extracted DCO (its tank loaded by 20 fF in place of the next stages, listed) and the schematics, through the linearised loop |
| Lock time from the release of `presetn`, band search included | 11.84 us (typ), 12.00 (slow), 11.53 (fast), the worst of eight starts with the C driver's writes, the bias start-up and the shipped settings; the worst slow start spent 0.43, 2.17, 1.59, 2.45, 1.24, 0.73 and 3.38 us in start, band search, acquisition, gears A, B and C and tracking to `lock` | at most 15 us (13.5 us with the budget's 10 % margin) | bench `model`, CI aeefa25 | model, bias start-up from a transistor run at the corner |
| Supply-induced jitter, 10 mV peak at 10 MHz | 2.44 ps (typ), 1.80 (slow), 2.98 (fast) peak-to-peak; the 2 ps stretch goal is met at slow only | at most 4 ps | bench `model`, CI aeefa25 | model, with pushing of the extracted DCO, the reference path and the output path from ripple runs on transistors |
| Model against transistors, 15 ps phase step | not measured: the row reads the `cycles` bench, which does not print it yet (listed); the former `agree` bench, a Python replay of gear B, gave 8.8 % (typ), 24.8 % (slow) and 4.8 % (fast) in the CI run of commit 280c75d | at most 20 % | bench `cycles`, CI aeefa25 | model and transistors |
| Logic bench | 54 cases, 0 failures, 0 unknown output bits after reset, 0 C-driver failures | 0, at least 6, 0, 0 | bench `logic`, CI aeefa25 | RTL with the real-number model (hand-written test parameters) |
| Routed logic | 0 routing violations; setup slack +0.174 ns and hold slack +0.047 ns at slow (1.08 V, 125 C), +2.514 and +0.052 ns at fast (1.32 V, -40 C), 5 % derate; 8,749 cells (1,023 registers), 133,522 um2 of cells in a 269,453 um2 core (50 % utilisation) | 0 violations, no negative slack | bench `flow`, CI aeefa25 | routed netlist of the kit's stock OpenROAD flow with its extracted parasitics, one Liberty at a time |
| Routed logic, gate-level run | fails: 1 case passed, 11 failed, 1 unfinished, 3 not reached (listed) | | `make gls` on the netlist of `make flow` (flow settings of commit d7e62ca) | routed netlist under Verilator |
| Reference path, decision-instant shift under a 10 MHz ripple | 0.0018 (typ), 0.0048 (slow), 0.0042 (fast) ps/mV with `make ref-path`, and 0.0029, 0.0056 and 0.0059 ps/mV from the model bench's five-edge runs (CI aeefa25); the former buffer gave 0.227 and 0.694 | 0.04 ps/mV (budget) | `make ref-path` (before the DCO was drawn); bench `model`, CI aeefa25 | transistors |
| Driver rail `vdrv` | moves 0.47 mV (typ) and 0.67 mV (slow) with every gear switching, recovers in 7 and 11 ns; passes 1/49, 1/37 and 1/65 of a 10 MHz vdd ripple; with the split gear varactors (before their final driver gates) 0.46 mV, 8.6 ns and 1/49 at typ | 1 mV, 50 ns, 1/30 (budget) | `make rail` | transistors, schematic DCO |
| Gear steps about the frequency held before the gear, decisions alternating | mean +0.12 % (gear B), +1.5 % (gear C) and +4.6 % (eight tracking units) of the step from the gear-off frequency at typ, against -50.7, -53.3 and -51.5 % with the former one-sided varactors | within 10 % of the step (design review) | `make gear-steps` at typ, commit c421795 | transistors, schematic DCO |
| DCO pushing at 10 MHz, through the core, bias and drivers | 22.5 MHz/V at 129 deg (typ), 15.8 at 139 (slow), 28.0 at 126 (fast), an estimate fitted to a 24 ns pair of ripple runs | none of its own; enters supply-induced jitter | bench `model`, CI aeefa25 | extracted core and coarse bank, other blocks transistors |
| Output path delay per volt, 10 MHz ripple | 0.0029 (typ), 0.0051 (slow), 0.0015 (fast) ps/mV | 0.02 ps/mV (budget) | bench `model`, CI aeefa25 | transistors |
| CI | aeefa25: `.ci/run` exited 0 in 40.0 min on 8 cores with nothing else running, 198 CPU-minutes by `/usr/bin/time`. `signoff/dco.toml` gave SIGNOFF PASS (zero DRC errors, LVS match, the three drawn-DCO rows met at every corner, the layout fault caught). `signoff/trisco.toml` gave SIGNOFF OPEN: 28 of its 29 rows met at every corner where they apply, the model's agreement not built as the row now reads it (listed), the total-power goal met, and its three planted faults caught. The benches took 167 CPU-minutes, 195 with the faults' reruns | 30 minutes on 8 cores (aim, listed), 200 CPU-minutes | `.ci/run` on a clean clone | |

`signoff/trisco.toml` prints SIGNOFF OPEN, not SIGNOFF PASS: the rows and items that are not met or not built stand in `signoff/pending`, each with its figure, and CI prints that list. Only a last line of SIGNOFF PASS is signed off.

## Two commands

Run the whole closed loop on transistors at typical, with its lock figures and the lock-transient plot (`doc/img/lock_transient.png`). From a clean clone it was seen to take 78 minutes, the builds, preset and placement runs included, of which the closed run took about 35, and it prints nothing while the closed run goes on:

```
make loop
```

Run what CI runs: netlists, the drawn cells' GDS and their merged extraction, the cosimulation library, the measurement and model tests, a Yosys check for latches and combinational loops, the logic testbench, then `signoff run signoff/dco.toml` and `signoff run signoff/trisco.toml` with every bench, the stock OpenROAD flow and the planted faults:

```
make test
```

`.ci/run` installs the Debian and Python packages and calls `make test`. On a clean clone of commit aeefa25 `.ci/run` took 40 minutes on 8 cores (see CI time per bench).

## Tools

The IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`); ngspice 45 with XSPICE and `d_cosim`; xschem; Magic, Netgen and KLayout (with its Python module, for the layout pictures); Verilator and Icarus Verilog; Yosys with `read_slang`; OpenROAD and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (default `/opt/orfs/flow`); Python 3 with the packages in `requirements.txt`; and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## CI time per bench

Wall and CPU minutes of each bench at each corner in the clean-clone run of commit aeefa25 on this machine's 8 cores, every bench of a configuration sharing the cores and nothing else running (each bench prints `bench_wall_min` and `bench_cpu_min`):

| Bench | typ | slow | fast | CPU-minutes |
|---|---|---|---|---|
| `dco` of `signoff/dco.toml` | 6.4 / 6.4 | 6.0 / 6.0 | 6.5 / 6.5 | 18.9 |
| `dco` | 8.2 / 6.9 | 7.5 / 6.4 | 7.9 / 6.9 | 20.2 |
| `div` | 2.2 / 2.2 | 2.1 / 2.1 | 2.4 / 2.4 | 6.7 |
| `tdc` | 1.3 / 1.3 | | | 1.3 |
| `sampler` (30 samples at slow, side by side) | | 0.26 to 0.39 wall each | | 8.7 |
| `loop` | 5.8 / 5.3 | 5.1 / 4.9 | 6.0 / 5.4 | 15.6 |
| `cycles` | 9.2 / 11.4 | 10.5 / 13.0 | 10.3 / 14.2 | 38.6 |
| `model` (with the noise budget at typ) | 8.5 / 10.7 | 7.5 / 8.8 | 7.4 / 9.3 | 28.7 |
| `logic` (no corner) | 0.8 / 0.7 | | | 0.7 |
| `flow` (no corner, 3 threads) | 14.7 / 27.9 | | | 27.9 |
| Planted faults: `model` again at three corners (`track_unit_wide`), `tdc` (`tdc_short_loads`), `logic` (`irq_clear_all`) | | | | 28.1 |

The benches add up to 167 CPU-minutes (149 for `signoff/trisco.toml` and 19 for `signoff/dco.toml`), and to 195 with the planted faults' reruns, within the 200 that lets CI land within 120 minutes on a 2-core machine; the whole of `.ci/run` took 198 CPU-minutes. The margin is small: the same benches, without the flow, took 207 CPU-minutes in the clean-clone run of commit d738507 and 228 in that of commit ba29f54 on this workplace's machines, so the CPU time that a bench reports grows with the machine and its load. The clean-clone run of commit 7966bb3, which changed only documents, ran on a slower machine here and took 90.8 minutes and 454 CPU-minutes (benches 387, 449 with the faults' reruns), every bench 2.1 to 2.6 times slower in CPU time than above, with the same rows met, so on such a machine the budget is missed (listed in `signoff/pending`). The levers used so far: the `loop` bench is the settling run with a behavioural DCO and divider that the specification allows, fitted to seven 5 ns DCO runs; the `cycles` bench runs ten reference cycles from short preset runs; the noise budget's DCO decks load the tank with 20 fF in place of the next stages and run at typical only (about 2 CPU-minutes); the flow runs once, on 3 threads; and the fault that moves a model row reruns only the `model` bench. The wall time, 40 minutes, is over the aim of 30, because the two configurations run one after the other and the flow bench's detailed routing takes 9 of its 15 minutes (listed in `signoff/pending`). Each bench's `minutes` in `signoff/trisco.toml` is at least twice its wall time above, but not in the run of commit 7966bb3: there the `flow` bench took 31.1 of its 60 minutes of wall time (62.5 CPU-minutes), so on a busier or 2-core machine it can reach its limit and fail CI (listed in `signoff/pending`); the other benches took at most 38 % of theirs (`cycles` at slow, 22.5 of 60), and the planted faults' reruns 20.5 minutes together, whose walls one by one were not kept.

## Make targets

Targets that take `CORNER=typ|slow|fast` run at that corner (default typ). Every run folder is under `build/run/make/`.

| Target | What it runs |
|---|---|
| `make test` | everything CI runs (see Two commands) |
| `make loop` | the whole loop on transistors from a fast relock in gear B: two preset runs and a placement run with the logic in reset, then the closed run with the logic released at 80 ns; lock figures, and the lock-transient plot at typical |
| `make cycles` | the `cycles` bench at one corner |
| `make relock` | the `loop` bench's behavioural settling run at one corner |
| `make settle` | the behavioural normal start from reset at typical (10 us), and the settling plot |
| `make timed` | a timed 100 ns run of the whole transistor loop at typical |
| `make noise` | the random-jitter budget alone at one corner with its DCO runs, and the phase-noise plot (`doc/img/phase_noise.png` at typical) |
| `make power` | the analog supply power by block in lock, each block on its own sense source |
| `make -j3 presets` | the `dco` bench at every corner on the extracted cells, the loop deck's codes for 3.2 GHz, and the tuning plot |
| `make pushing`, `make ref-path`, `make out-path` | the DCO's pushing, the reference path's and the output path's delay under supply ripple |
| `make rail`, `make rail-fine` | the quiet rails with every gear switching, and with the fine bank alone for 640 ns |
| `make gear-steps` | the DCO with each gear's decisions alternating, against a run with every gear off |
| `make bias-bench`, `make dac-bench` | the bias block and the DAC alone |
| `make crossings` | the shortest block benches once at the crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors) |
| `make flow` | the logic through the kit's stock OpenROAD flow (`flow/run.sh`, work in `build/flow/make`) |
| `make gls` | the routed netlist of `make flow` in the logic testbench around the loop model, under Verilator |
| `make model`, `make model-run PARAMS=file OUT=folder` | the loop model's Verilator build, and the model on a parameter file |
| `make netlists`, `make layout`, `make extracted`, `make layout-png` | netlists from the schematics, the drawn cells' GDS, their merged extraction, and the layout picture |
| `make cosim`, `make logic-lint`, `make logic-test`, `make pytest` | the cosimulation library, the Yosys latch and loop check, the logic testbenches, and the Python tests |

The shipped settings live in `sw/trisco_defaults.toml`: after you change one, `python3 -m trisco.defaults` writes the register reset values (`rtl/trisco_defaults.svh`) and the C driver's defaults (`sw/trisco_defaults.h`) again, and the unit tests fail while either is stale.

## What the benches run

The `loop` bench is the settling run that the specification allows in place of the whole transistor loop, which takes over 30 minutes a corner. It fits the behavioural DCO to seven 5 ns runs of `benches/model_dco.sp` at the corner. The coarse bank's two end codes pick the band nearest 3.2 GHz, and the base setting, a lower acquisition word, gear B late and early and a higher DAC code are then run in that band. One 22 ns run of the divider at 3.2 GHz gives its delay. Gear C and tracking are not fitted, so the bench fails if the run leaves gear B. Two short runs of the transistor DAC give the acquisition word and DAC word for 3.2 GHz, and one 160 ns run with the modulator dithering corrects the DAC word, because the DAC's mean under dither differs from its static transfer. The reference buffer's slow nodes start at their running values, found from that dither run and an 80 ns run of the buffer alone, and vfine starts at the DAC's mean under dither. The bench aligns the divider's edge with the reference's, releases the logic at 2 ns, starts the DCO 30 ps late against the sampler's decision point and runs 420 ns. The figures count only if the run began at least 20 ps from the decision point and the mean of the last 16 cycles ended within 5 ps of it.

The `cycles` bench runs ten reference cycles of the whole transistor loop twice, from presets found by two runs with the logic in reset (25 ns at DAC code 6, and 15 ns at code 10 moved by the first run's drift after 15 ns), in gear B, with the DCO 55 ps early against the decision point in one run and 55 ps late in the other. Their difference, cycle by cycle, is the correction, and the trapezoidal rule's frequency shift, the run's own offset and the reference buffer's start-up drift cancel in it.

The `model` bench measures every block the model needs through short transistor runs of its own at the corner (the DCO from the real bias with its real loads, one setting a run, the TDC, the sampler, the output path), writes the parameter file, computes the acquisition loop's margin and bandwidth and runs the SystemVerilog model (`model/README.md`). Pushing, the reference path and the output path are measured under the specification's 10 mV, 10 MHz ripple on vdd, as amplitude and phase, because every rail is RC-filtered and a static step passes the filters whole. Each gear's step is taken from an early and a late run against the gear-off run, with the middle of the two as a measured centre, because the tracking units' halves are not equal. A short run of the bias block gives its start-up time at the corner. Lock time runs through `trisco_logic` from the release of `presetn`, with the C driver's `trisco_open` and `trisco_power_up` over APB at a 100 MHz `pclk` through Verilator DPI, the DCO and the reference held off until the bias tails have settled, and the settings that the registers reset to. The bench prints those settings, each start's time in every state and the worst start. It then runs the model's own cases at the corner: capture from the handover bound, each gear entered from the state that the gear before leaves, relock from stored codes 13 MHz and 2 MHz off with the phase checked whenever `lock` is high, a divided edge held on a TDC threshold or a Johnson step under ripple, a relock with the divided edge 0.1 and 0.2 ns either side of the reference, gear B handed the largest residual that gear A's balance rule admits, starts one neighbouring harmonic away, a time-out, and re-centring, which the case enables on purpose. The `agree` bench, which compared a Python replay of gear B with the transistors, is no longer run, because the model's agreement now comes from the `cycles` bench, which does not print it yet. The `logic` bench runs the APB top and core around the real-number models in Verilator and Icarus, and the C driver through Verilator DPI.

`make loop` runs the whole loop on transistors from a fast relock at one corner, as a make target: two preset runs and a placement run with the logic in reset, then the closed run, with the logic released at 80 ns. It writes the lock-transient plot at typical. `make relock` runs the `loop` bench's settling run by hand.

At typical the `model` bench also runs the noise budget (`trisco/noise.py`), which gives `model.rj_ps`, an estimate. The DCO's impulse sensitivity comes from two transients of 20 small charge kicks each, of opposite signs, and its device noise from `.noise` at eight bias points through one DCO cycle, weighted by the sensitivity there. The reference buffer's and the sampler's noise come from `.noise` at their switching and decision points over the slope of the edge they time, the modulator's quantisation passes through the DAC's step and pole, and the bang-bang detector is linearised from the total timing noise at the sampler. The sources are combined through the loop's transfer with the gains that the bench measured, from 10 kHz to 50 MHz. The external reference is an assumed white floor of -150 dBc/Hz. The SystemVerilog model's noise sources do not read these figures yet, so the bang-bang bandwidth still rests on a typed-in sampler noise (listed).

The `flow` bench runs `flow/run.sh`: the logic (`trisco_logic`, the loop core, the APB register block and the synchronisers) through the kit's stock OpenROAD flow for ihp-sg13g2, repaired at its slow and fast Liberty together with a 5 % derate and a 50 ps hold margin. It reads the detailed router's violation count, and judges the routed netlist with its extracted parasitics in OpenSTA with one Liberty loaded at a time: the setup and hold slack at slow and at fast, and the power at typical with every clock at 100 MHz and every data input toggling once in ten cycles. It fails when a report is missing or a figure is not read.

## Plots

![Lock transient](doc/img/lock_transient.png)

The whole loop on transistors at typical (`make loop`, commit 41e747b, extracted DCO core and coarse bank with the estimated tank wiring), from the edge where it closes in gear B.

![Settling run](doc/img/settling.png)

The behavioural normal start at typical (`make settle`, 10 us, run folder `build/run/make/settle`, logic of commit fb971b5, before the DCO was drawn), with the DCO and divider fitted to their benches and the bias, DAC, reference buffer, sampler and TDC as transistors. Gears A and B hand over three times, but gear C makes runs of up to 19 decisions against its bound of 6, times out twice and does not reach tracking, so `lock` does not rise (see the note on gear C's inherited ripple). This is an open item of the release.

![DCO tuning](doc/img/dco_tuning.png)

The DCO's 16 coarse bands against the acquisition word at typical (`make -j3 presets` on commit 088d416, the `dco` bench on the extracted core and coarse bank with the estimated tank wiring).

![Phase noise by source](doc/img/phase_noise.png)

Phase noise of the locked output by source from 10 kHz to 50 MHz at typical, an estimate of the noise budget (`make noise` on commit 84dc954, DCO core and coarse bank extracted, every other block a schematic). The free-running DCO reaches -121.3 dBc/Hz at 1 MHz, and the external reference is an assumed -150 dBc/Hz floor, not a simulation.

![Routed logic](doc/img/logic_layout.png)

The logic (`trisco_logic`) routed by the kit's stock OpenROAD flow, the flow's own final picture scaled to 480 pixels (bench `flow`, CI aeefa25).

## Drawn DCO

![Drawn DCO](doc/img/dco_layout.png)

The DCO core (left) and its coarse bank (right) are the one drawn analog block, each a short Magic script under `layout/` that places the kit's devices and draws the wires and labels (`make layout`, picture by `make layout-png`). The coil stays outside as its pi model and joins the core's `outp`, `outn` and `ct` pins on the top edge.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| `dco_core` | 139.4 x 82.4 | 11487 | 500.2 |
| `dco_bank_coarse` | 188.0 x 45.3 | 8514.5 | 582.8 |

The figures are from `signoff run signoff/dco.toml --only drc,lvs,pex` on commit c24cb7a (zero DRC errors in the kit's deck and an LVS match for both cells). The cross-coupled pair is split into four parts placed common-centroid and mirrored about the tank's axis, with the tail source and its filter below it, and the fixed tank capacitor is two units each way round so that both tank nodes carry the same plate parasitics. The bank's 15 units are identical, each a pair of capacitors mirrored about the axis with the switch between them, on two equal TopMetal1 buses, with the largest bit at the end meant for the tank connection (the level that joins the core and bank is not drawn).

Every bench of both configurations simulates these two cells from Magic's extraction, capacitance only, merged into whole devices by `make extracted` (see the note on extracted DCO netlists): fingers into multi-finger transistors as the kit's model expects them, resistor pieces into whole resistors, and each floating resistor body taken out by the star-mesh transform. The other blocks are still schematics with estimated wire loads. The tank routes that neither cell holds (core to bank, the coil's leads and centre tap, and the taps to the acquisition and fine banks, the sampler, `cml2cmos` and `cml_buf`) are estimates at the DCO level, sized from a floorplan of the drawn cells (see the note on the tank wiring estimate).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a schematic |
| `layout/` | Magic scripts of the drawn DCO core and coarse bank |
| `spice/` | Levels above the leaves (`dco`, `div32`, `out_path`, `pll_analog`) and the coil model |
| `rtl/`, `cosim/` | Loop logic and APB register block in SystemVerilog, and the core's wrapper for `d_cosim` |
| `model/sv/` | Real-number SystemVerilog models of the analog blocks and the loop model's runner |
| `sw/` | C register header and bring-up driver |
| `benches/` | ngspice decks |
| `trisco/` | Bench runner, measurements, the noise budget and the flow bench (Python) |
| `flow/` | The logic's configuration, constraints and hooks for the kit's stock OpenROAD flow, and its run script |
| `model/spice/` | Behavioural DCO and divider for settling runs |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table, design notes (`doc/notes/`), plots |
| `tests/` | Measurement tests, logic testbenches, test cases and planted faults |
