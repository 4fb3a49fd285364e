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

Every figure below is from the schematic netlists (no layout is drawn yet) and names the run that made it. A run named `bench X, corner` is `tools/spicerun benches/X.sp --corner corner` or the same bench under `signoff run`.

RESULTS_TABLE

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
