# Trisco

Trisco is a 3.2 GHz clock-generator IP for the PHY of a wide stacked-memory interface, on IHP SG13G2 at 1.2 V. It is a digital sub-sampling integer-N PLL: an LC DCO at 32 times a 100 MHz reference, tuned by two digital loops that share it. A coarse TDC loop acquires frequency through a divide-by-32. A StrongArm sampler, clocked by the reference, then samples the DCO tank directly and steers it through a bang-bang loop whose proportional path drives varactors with no logic in between. The supply is shared with thousands of switching I/O and logic cells, so every path that no loop corrects is current-mode or runs from a quiet rail.

```
 ref_in ─► ref_buf (CML, last stage CMOS) ─┬──────────► sampler (StrongArm, SR latch) ◄── DCO tank (AC-coupled)
                                           │                  │ early/late
                                           │                  ├─► dco_bank_fine: gear and tracking varactors
                                           ▼                  ▼
                                     tdc (two delay lines)  logic: H1 gears ─► DSM ─► dac4 ─► vfine varactor
                                           ▲                logic: TDC decode ─► H2 ─► dco_bank_acq (6 bit)
                                           │                logic: sequencer ─► dco_bank_coarse (4 bit)
 DCO ─► cml2cmos ─► tspc_div2 ─► tspc_div2 ─► div8 (Johnson, retimed) ─┘
   │
   └─► cml_buf ─► out_drv ─► clk_out_p/n          bias (beta multiplier) ─► tails, DAC references, vctl
```

## Results

Every figure below is from the schematic netlists (no layout is drawn yet) and names the run that made it. A run named `bench X` is the command that `signoff/trisco.toml` gives that bench, run by hand at the corner named or under `signoff run`.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| DCO range, all capacitance in / out | 2.844 / 3.603 GHz (typ), 2.753 / 3.520 (slow), 2.919 / 3.684 (fast) | at most 3.12 / at least 3.28 GHz | bench `dco`, each corner | transistors |
| Least overlap of adjacent coarse bands | 528 % (typ), 420 % (slow), 715 % (fast) | at least 20 % | bench `dco`, each corner | transistors |
| Divide-by-32 top frequency | 4.4 GHz or more at every corner (top of the sweep) | at least 3.6 GHz | bench `div`, each corner | transistors |
| TDC step | 0.500 ns (typ); 0.789 (slow), 0.320 (fast) | 0.45 to 0.55 ns at typical | bench `tdc` | transistors |
| Static phase error | 0.24 ps without mismatch; over 30 mismatch samples mean 0.31 ps, sigma 0.67 ps, mean +-3 sigma from -1.69 to 2.32 ps (slow) | mean +-3 sigma within +-5 ps over 30 samples at slow | bench `sampler`, slow, under `signoff run` | transistors |
| Lock, settling run from a fast relock | began 28.0 / 29.7 / 30.0 ps from the decision point (typ / slow / fast), and the last 16 cycles spanned 4.50 / 3.78 / 4.89 ps with their mean 0.60 / 0.28 / 0.02 ps from it; no count error | at most 20 ps peak-to-peak over the last 16 cycles, no count error | bench `loop`, each corner, `signoff run` in a CI run on a clean clone | behavioural DCO and divider fitted to benches `dco` and `div` at the corner; bias, DAC, reference buffer, sampler and TDC transistors; logic RTL by d_cosim |
| Lock, whole loop on transistors, logic released at 80 ns once the reference buffer has settled | began 29.6 / 31.6 / 23.7 ps from the decision point (typ / slow / fast), and the last 16 cycles spanned 2.84 / 3.20 / 4.42 ps with their mean 0.19 / 0.13 / 1.58 ps from it; no count error | same | `make loop`, each corner | transistors, logic RTL by d_cosim |
| Ten cycles in gear B, two runs 55 ps either side of the decision point | every correction against the error at typ, slow and fast: the two runs' difference fell from 109.2 to 77.2 ps (typ), 110.2 to 87.5 (slow) and 106.7 to 64.0 (fast); no count error | no count error, every correction against the error | bench `cycles`, each corner, `signoff run` in a CI run on a clean clone | transistors, logic RTL by d_cosim |
| Analog power | 13.3 mW (typ), 10.7 (slow), 15.9 (fast) | at most 36 mW with the logic | bench `cycles`, `signoff run` in a CI run on a clean clone | transistors |
| DCO pushing with the bank drivers | -12.3 / +0.2 MHz/V (typ), -12.0 / +9.2 (slow), -13.9 / -3.0 (fast), all capacitance out / in | 15 MHz/V (budget) | `make pushing` | transistors |
| Output path delay per volt | 0.0039 (typ), 0.0072 (slow) ps/mV | 0.02 ps/mV (budget) | `make out-path` | transistors |
| Reference path delay per volt | 0.195 (typ), 0.425 (slow) ps/mV | 0.04 ps/mV (budget), missed | `make ref-path` | transistors |
| Settling from reset (normal start, 23 MHz off) | gear A at 0.46 us, gear B at 1.42 us, tracking at 2.38 us, 38 kHz mean error over the last 200 ns; `lock` did not rise, because tracking ran in a limit cycle with runs of up to 44 equal decisions | none | `make settle`, typ | behavioural DCO and divider fitted to benches `dco` and `div`, other blocks transistors |
| Time of the whole transistor loop | 39.6 min wall and 46 CPU-minutes at typ, 32 min wall at slow, 48 min wall at fast, for the preset runs, a placement run and 480 ns of closed loop; the closed runs' steps take 3.4 s of CPU a simulated nanosecond with `xtrtol=3`, 6.3 s before | over 30 minutes a corner, so the settling run stands in | `make loop`, each corner, with other runs sharing the cores | transistors |
| CI | 21 min 23 s wall on 8 cores and 140 CPU-minutes; SIGNOFF OPEN. The longest bench was `loop` at fast (14.8 of its 40 minutes), then `cycles` at fast (13.2 minutes) | 30 minutes on 8 cores (aim), 200 CPU-minutes | `.ci/run` on a clean clone | |

The `loop` bench is the settling run that the specification allows in place of the whole transistor loop. Closed after the reference buffer has settled, the transistor loop takes over 30 minutes a corner, and three corners of it would take CI past its 200 CPU-minutes. The bench fits the behavioural DCO and divider to its own runs of the `dco` and `div` benches at the corner, finds the acquisition word and DAC word for 3.2 GHz from short runs of the transistor DAC (up to three of them with the modulator dithering, because the DAC's mean under dither differs from its static transfer), aligns the divider's edge with the reference's, and starts the DCO 30 ps late against the sampler's decision point at the edge where the loop closes in gear B. It releases the logic at 80 ns, once the reference buffer has settled. The figures count only if the run began at least 20 ps from the decision point and the mean of the last 16 cycles ended within 5 ps of it.

The `cycles` bench runs ten reference cycles of the whole transistor loop twice, from presets found by two runs with the logic in reset, in gear B, with the DCO 55 ps early against the decision point in one run and 55 ps late in the other. Their difference, cycle by cycle, is the correction, and the trapezoidal rule's frequency shift, the run's own offset and the reference buffer's start-up drift cancel in it.

`make loop` runs the whole loop on transistors from a fast relock at one corner, as a make target: two preset runs and a placement run with the logic in reset, then the closed run, with the logic released at 80 ns. It writes the lock-transient plot at typical. `make relock` runs the `loop` bench's settling run by hand. The blocks were designed at the block level and then closed in the loop together; the loop was not built up by swapping behavioural blocks for transistors one at a time.

![Lock transient](doc/img/lock_transient.png)

![Settling run](doc/img/settling.png)

![DCO tuning](doc/img/dco_tuning.png)

Random jitter, phase noise, lock time, loop bandwidths and supply-induced jitter need the SystemVerilog model and the noise budget, which are not built yet. They are open items in `signoff/pending`.

## Using the repository

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and `d_cosim`, xschem, Verilator, Icarus Verilog, Yosys, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole closed loop on transistors at typical (about 40 minutes), with its lock figures and the lock-transient plot (`doc/img/lock_transient.png`):

```
make loop
```

Run the tests that CI runs (netlists, cosimulation library, measurement tests, logic testbench, then `signoff run signoff/trisco.toml`):

```
make test
```

`.ci/run` installs the Debian and Python packages and calls `make test`. Other targets, each with `CORNER=typ|slow|fast`: `make cycles`, `make relock` (the `loop` bench's behavioural settling run), `make pushing`, `make ref-path`, `make out-path`, `make bias-bench` and `make dac-bench`. `make settle` runs the behavioural normal start and `make timed` a timed 100 ns transistor run, both at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a schematic |
| `spice/` | Levels above the leaves (`dco`, `div32`, `out_path`, `pll_analog`) and the coil model |
| `rtl/`, `cosim/` | Loop logic in SystemVerilog, and its wrapper for `d_cosim` |
| `benches/` | ngspice decks |
| `trisco/` | Bench runner and measurements (Python) |
| `model/spice/` | Behavioural DCO and divider for settling runs |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `doc/` | Datasheet, design review table, design notes |
| `tests/` | Measurement tests, logic testbench, test cases and planted faults |
