# Trisco datasheet

Trisco generates a 3.2 GHz differential CML clock from a 100 MHz reference on IHP SG13G2 at 1.2 V. The DCO is an LC oscillator with an NMOS cross-coupled pair and a PMOS tail, tuned by a 4-bit coarse bank of MIM capacitors, a 6-bit acquisition bank of MOS varactors, and a fine bank that holds the bang-bang loop's proportional varactors and one analog varactor driven by a 4-bit resistor-string DAC. The coil is a centre-tapped 1.5 nH differential inductor with a Q of 10, modelled as a pi network outside every cell.

You bring the loop up in two steps. The acquisition loop divides the DCO by 32 and compares it with the reference in a 3-bit mid-tread TDC (0.5 ns step); its filter H2 (alpha = 1/8, beta = 4) writes the acquisition word. Once the TDC has read zero for 16 reference cycles, the bang-bang loop takes over: the sampler compares the tank's zero crossing with the reference edge, and its latch drives the gear and tracking varactors directly. Gear A steps the acquisition word, gears B and C enable 1 MHz and 250 kHz varactors, and tracking enables 1 to 8 units of about 10 kHz. The integral path runs through a second-order delta-sigma modulator to the DAC. A fast relock starts from stored band, word and integrator in gear B.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 100 MHz reference, CMOS levels |
| `clk_out_p`, `clk_out_n` | out | 3.2 GHz differential CML clock, 150 fF a side |
| `lock` | out | lock flag (TDC code within two adjacent values for 128 cycles and no run of equal decisions over 32) |
| `en` | in | bias enable |
| `vdd`, `vss` | supply | 1.2 V +-5 % |

The APB register block, `irq` and the band search are not built yet; in this release the loop logic takes its configuration (band, word, integrator, coefficients, dwell counts) as inputs.

## Operating conditions

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | 105 C | worst case |
| fast | ff | 1.26 V | -40 C | best case |

## Block results

Every figure in this section is from the schematic netlists with estimated wire loads, simulated with ngspice on the kit's models. No layout is drawn yet.

### DCO

From bench `dco` (`benches/dco.sp`) at each corner. The bench loads each tank node with 20 fF in place of the sampler, cml2cmos and cml_buf inputs; in the closed loop the same code runs about 20 MHz lower.

| Corner | fmin (GHz) | fmax (GHz) | Least band overlap (%) | K band (MHz) | K word (MHz) | K vfine (MHz/V) | Gear B (MHz) | Gear C (kHz) | Tracking unit (kHz) | Swing (V, differential peak) | Current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2.844 | 3.603 | 528 | 31.2 | 3.79 | 39.3 | 0.968 | 250 | 10.7 | 0.891 | 4.99 |
| slow | 2.753 | 3.520 | 420 | 32.9 | 3.61 | 37.8 | 0.957 | 280 | 12.1 | 0.887 | 4.91 |
| fast | 2.919 | 3.684 | 715 | 30.0 | 4.03 | 41.6 | 0.966 | 235 | 10.2 | 0.887 | 5.05 |
| slow, -40 C (by hand) | 2.784 | 3.518 | 397 | 32.6 | 3.21 | 33.6 | 0.839 | 280 | 12.0 | 0.974 | 4.97 |
| fast, 105 C, 1.14 V (by hand) | 2.892 | 3.686 | 767 | 30.3 | 4.51 | 42.8 | 1.125 | 204 | 8.4 | 0.783 | 4.97 |

The acquisition bank spans about 240 MHz, about eight coarse steps, so adjacent bands overlap by far more than the 20 % that the specification asks. The bang-bang loop's whole reach stays below 50 MHz at typical: gear A's three words of 3.8 MHz, gears B and C, eight tracking units and the vfine varactor's 22 MHz over the DAC's 0.29 to 0.84 V add up to about 34 MHz.

Pushing, from `make pushing` (`benches/dco_pushing.sp`), with vdd moved by 20 mV on the core and on the bank drivers' inputs: -12.3 and +0.2 MHz/V at typical (all capacitance out, all in), -12.0 and +9.2 at slow, -13.9 and -3.0 at fast, against a budget of 15 MHz/V. The static bank controls are driven from `vctl`, so only the core's own pushing is left at the all-out word.

### Divider

From bench `div` (`benches/div.sp`), driven by 0.5 V peak differential through 150 ohm a side and loaded with an inverter and 10 fF. The sweep stops at 4.4 GHz.

| Corner | Highest frequency divided by 32 (GHz) | Delay, input to `div` (ps) | Current (mA) |
|---|---|---|---|
| typ | 4.4 or more | 538 | 0.85 |
| slow | 4.4 or more | 737 | 0.73 |
| fast | 4.4 or more | 390 | 0.99 |
| slow, -40 C (by hand) | 4.0 | 751 | 0.67 |

### TDC

From bench `tdc` (`benches/tdc.sp`).

| Corner | Mean step (ns) | Thresholds (ns) | Current (uA) |
|---|---|---|---|
| typ | 0.500 | -1.245, -0.728, -0.249, 0.249, 0.737, 1.255 | 61 |
| slow | 0.789 | -1.948, -1.118, -0.356, 0.386, 1.167, 1.997 | 59 |
| fast | 0.320 | -0.796, -0.464, -0.161, 0.181, 0.483, 0.806 | 64 |

The step at slow is above the 0.75 ns that the plan assumed, so the handover residual bound there is about 15.8 MHz.

### Sampler and reference buffer

From bench `sampler` (`benches/sampler.sp`), driven with 0.85 V peak differential at 3.2 GHz through 150 ohm a side and clocked by `ref_buf`. The static phase error is the offset-induced shift of the decision point, half the difference of the decision points at the rising and falling zero crossings.

| Corner | Static phase error (ps) | Clock to decision (ps) | Kickback (ps a cycle) | Power with ref_buf (uW) |
|---|---|---|---|---|
| typ | 0.28 | 25.0 | 0.021 | 1147 |
| slow | 0.24 | 40.8 | 0.018 | 958 |
| fast | 0.26 | 16.2 | 0.024 | 1358 |

Over 30 mismatch samples at slow (the sampler bench under `signoff run` in a CI run on a clean clone, 0.85 V drive), the static phase error has a mean of 0.31 ps and a sigma of 0.67 ps, so mean +-3 sigma spans -1.69 to 2.32 ps. An earlier set of 30 seeds at slow with a 0.45 V drive gave a mean of 0.19 ps and a sigma of 0.92 ps.

The reference path misses its supply-sensitivity budget: `make ref-path` gives 0.195 ps/mV at typical and 0.425 ps/mV at slow against 0.04 ps/mV. Almost all of it is the last CMOS stage's slow edge.

### Bias, DAC and output path

From `make bias-bench`, `make dac-bench` and `make out-path`.

| Corner | DCO tail into 50 units (mA) | vrefh / vrefl (V) | vctl (V) | vctl ripple for 10 mV at 10 MHz (mV) | ready after enable (ns) | Bias current (uA) |
|---|---|---|---|---|---|---|
| typ | 5.06 | 0.880 / 0.293 | 0.943 | 0.044 | 187 | 356 |
| slow | 4.23 | 0.873 / 0.291 | 0.895 | 0.028 | 230 | 308 |
| fast | 5.91 | 0.842 / 0.280 | 0.991 | 0.069 | 161 | 392 |

The DAC at typical has a 36.7 mV step, DNL and INL of 0.011 LSB, and a 2.94 MHz filter pole (2.37 MHz at slow, 3.69 MHz at fast).

| Corner | Output path delay per volt (ps/mV) | Output swing (V, single-ended peak-to-peak) | Current (mA) |
|---|---|---|---|
| typ | 0.0039 | 0.434 | 3.63 |
| slow | 0.0072 | 0.380 | 3.07 |
| fast | 0.0020 | 0.450 | 4.01 |

## Loop results

The lock rows come from the `loop` bench, a settling run with the behavioural DCO and divider, which the specification allows where the whole transistor loop takes over 30 minutes a corner. The bench fits them to its own runs of the `dco` and `div` benches at the corner, and every other block (bias, DAC, reference buffer, sampler, TDC) is transistors, with the loop logic as RTL cosimulated through `d_cosim`. The `cycles` bench and `make loop` run every analog block as transistors.

| Run | Figure |
|---|---|
| `loop`, each corner, `signoff run` in a CI run on a clean clone | began 28.0 / 29.7 / 30.0 ps from the decision point (typ / slow / fast), and the last 16 cycles spanned 4.50 / 3.78 / 4.89 ps with their mean 0.60 / 0.28 / 0.02 ps from it; no count error |
| `cycles`, each corner, `signoff run` in a CI run on a clean clone | every correction against the error at typ, slow and fast: the two runs' difference fell from 109.2 to 77.2 ps (typ), 110.2 to 87.5 (slow) and 106.7 to 64.0 (fast); no count error |
| `cycles`, analog supply power over the ten cycles, `signoff run` in a CI run on a clean clone | 13.3 mW (typ), 10.7 (slow), 15.9 (fast) |
| `make loop`, typ / slow / fast, whole loop on transistors in gear B, logic released at 80 ns, 480 ns | began 29.6 / 31.6 / 23.7 ps from the decision point (-32.6 / -60.3 / -20.3 ps), and the last 16 cycles spanned 2.84 / 3.20 / 4.42 ps with their mean 0.19 / 0.13 / 1.58 ps from it; 32 DCO cycles in every reference cycle; 39.6 / 32 / 48 min of wall time |
| `make loop`, typ, whole loop on transistors in gear B, logic released at 2 ns, 400 ns, before `xtrtol=3` | began 25.7 ps from the decision point (-32.6 ps), slewed to it in about 21 cycles, and the last 16 cycles spanned 5.19 ps with their mean 0.42 ps from it; 32 DCO cycles in every reference cycle |
| `make loop`, typ, same with `xtrtol=3` | began 17.1 ps from the decision point, less than the 20 ps that the figures need; it had settled (last cycles between -34.8 and -31.9 ps around a point of about -33 ps) |
| `make loop`, slow, logic released at 2 ns, 400 ns, with `xtrtol=7` | began 44 ps from the decision point (about -60 ps); the reference buffer's start-up drift then moved the phase 26 ps further away in five cycles, and the run crossed the point only at 363 ns: not settled |
| `make loop`, fast, logic released at 2 ns, 400 ns, with `xtrtol=3` | began 28.2 ps from the decision point (-20.1 ps), reached it in about 16 cycles, and the last 16 cycles spanned 4.64 ps with their mean 1.07 ps from it; 32 DCO cycles in every reference cycle |
| `make settle`, typ, behavioural DCO and divider, normal start 23 MHz off, gear A dwell 96 cycles | gear A at 0.46 us, gear B at 1.42 us, gear C at 1.74 us, tracking at 2.38 us; mean frequency error over the last 200 ns 38 kHz; tracking ran in a limit cycle with runs of up to 44 equal decisions, so `lock` did not rise by 4 us |
| `make settle`, same with gear A's former 32-cycle dwell | tracking at 1.74 us, but gear A's dwell ended with 1.9 MHz left, which gears B and C and tracking could not hold, so the loop slipped to the end of the run (1.29 MHz mean error over the last 200 ns) |

The analog power budget at typical is 13.3 mW against 36 mW for the whole IP; the logic's power needs the routed flow.

## What was not run

Random jitter, phase noise, supply-induced jitter, lock time and the loop bandwidths need the SystemVerilog model and the noise budget, which are not built. No figure here is a random-jitter estimate. Mismatch was run for the sampler only. The corner crossings (slow and cold, fast and hot at low supply) were run once by hand for the DCO, divider, sampler, bias and output path; the TDC, DAC and the closed loop were not run there. The whole transistor loop runs only as `make loop`, by hand. Area is not given because nothing is drawn.
