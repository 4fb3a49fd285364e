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
| Loop settling on transistors | not settled in 290 ns: began 39.5 ps from the decision point, crossed it after 23 cycles of gear B, ended 14.4 ps beyond it; 32 DCO cycles in every reference cycle | at most 20 ps peak-to-peak, no count error | bench `loop`, typ | transistors, logic RTL by d_cosim |
| Ten locked cycles | no count error at typ, slow and fast; correction not shown (phase difference 78.2 to 71.2 ps at typ) | no count error, every correction against the error | bench `cycles`, each corner | transistors, logic RTL by d_cosim |
| Analog power | 13.3 mW (typ), 10.7 (slow), 15.9 (fast) | at most 36 mW with the logic | bench `cycles`, typ | transistors |
| DCO pushing with the bank drivers | -12.3 / +0.2 MHz/V (typ), -12.0 / +9.2 (slow), -13.9 / -3.0 (fast), all capacitance out / in | 15 MHz/V (budget) | `make pushing` | transistors |
| Output path delay per volt | 0.0039 (typ), 0.0072 (slow) ps/mV | 0.02 ps/mV (budget) | `make out-path` | transistors |
| Reference path delay per volt | 0.195 (typ), 0.425 (slow) ps/mV | 0.04 ps/mV (budget), missed | `make ref-path` | transistors |
| Settling from reset (normal start, 23 MHz off) | acquisition to gear A at 0.47 us, tracking at 1.75 us | none | `make settle`, typ | behavioural DCO and divider fitted to benches `dco` and `div`, other blocks transistors |
| Timed 100 ns run of the whole loop | 15 min 7 s wall, 893 s CPU, 36,207 time points, 1.4 GB | sets the benches' lengths | `make timed` (6 ps step, before the benches moved to 8 ps) | transistors |

The `loop` bench starts from a fast relock: two short preset runs with the logic in reset find the acquisition word, the DAC word and `vfine` for 3.2 GHz, place the divider's edge on the reference's, and aim a phase error of 27 ps at the edge where the loop closes. The bench reports the peak-to-peak phase of the last 16 reference cycles only if the run began at least 20 ps from the sampler's decision point and ended with its mean within 5 ps of it. The `cycles` bench runs the same deck twice, 40 ps either side of the decision point, straight into tracking, and compares the two runs cycle by cycle, because the trapezoidal integration's frequency shift is common to both.

The behavioural DCO and divider are used only in `make settle`; every block in the `loop` and `cycles` benches is transistors. The blocks were designed at the block level and then closed in the loop together; the loop was not built up by swapping behavioural blocks for transistors one at a time.

![Lock transient](doc/img/lock_transient.png)

![Settling run](doc/img/settling.png)

![DCO tuning](doc/img/dco_tuning.png)

The loop and cycles figures above are from runs of the benches made by hand with the same decks (`python3 -m trisco.loop`, `python3 -m trisco.cycles`), not yet from a CI run. The lock rows are open: the loop has not yet settled within its run, and the cycles bench does not yet show its correction. CI takes longer than its 30-minute aim, because the transistor loop at typical takes about 35 minutes on one thread, so the closed loop runs at typical only and the `lock_all` rows are open too.

Random jitter, phase noise, lock time, loop bandwidths and supply-induced jitter need the SystemVerilog model and the noise budget, which are not built yet. They are open items in `signoff/pending`.

## Using the repository

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and `d_cosim`, xschem, Verilator, Icarus Verilog, Yosys, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop on transistors at typical, with its lock figures and the lock-transient plot (`doc/img/lock_transient.png`):

```
make loop
```

Run the tests that CI runs (netlists, cosimulation library, measurement tests, logic testbench, then `signoff run signoff/trisco.toml`):

```
make test
```

`.ci/run` installs the Debian and Python packages and calls `make test`. Other targets: `make cycles`, `make settle` (behavioural settling run), `make timed` (the timed 100 ns run), `make pushing`, `make ref-path`, `make out-path`, `make bias-bench`, `make dac-bench`, each with `CORNER=typ|slow|fast`.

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
