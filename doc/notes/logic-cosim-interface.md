# Loop logic in ngspice

The loop logic runs inside ngspice as a d_cosim instance. `make cosim` builds it with Verilator through `ngspice vlnggen` into `build/cosim/trisco_cosim.so` (normal start) and `build/cosim/trisco_cosim_relock.so` (fast relock from stored codes). The wrapper `trisco_cosim` has one input vector `din[10:0]` and one output vector `dout[23:0]`, because vlnggen reorders separate ports.

## Instance

d_cosim connects the vector bits from the top bit down, so the first node in each bracket is `din[10]` and `dout[23]`:

```
.model trisco d_cosim simulation="$ROOT/build/cosim/trisco_cosim.so" delay=20p
atrisco [div lag2 lag1 lag0 lead2 lead1 lead0 late early rstn ref]
+ [st2 st1 st0 lock dac3 dac2 dac1 dac0 be3 be2 be1 be0 g1 g0
+  a5 a4 a3 a2 a1 a0 b3 b2 b1 b0] trisco
```

Set `delay` on the model, since d_cosim otherwise adds 1 ns to every output. Analog nodes reach the inputs through `adc_bridge` and the outputs leave through `dac_bridge`, each with its delays set.

| Bit | Input | Function |
|---|---|---|
| `din[0]` | `ref_clk` | reference clock, every register uses its rising edge |
| `din[1]` | `rst_n` | reset, asserted low at once, released on the second reference edge |
| `din[2]` | `early` | sampler: the DCO edge came before the reference edge |
| `din[3]` | `late` | complement of `early`, a decision with both equal is ignored |
| `din[6:4]` | `lead[2:0]` | TDC thermometer, divider ahead of the reference |
| `din[9:7]` | `lag[2:0]` | TDC thermometer, divider behind the reference |
| `din[10]` | `div_clk` | not used yet |

| Bits | Output | Function |
|---|---|---|
| `dout[3:0]` | `band` | coarse bank code |
| `dout[9:4]` | `acq` | acquisition word, higher is faster |
| `dout[10]` | `gear[0]` | gear B varactor enable (1 MHz) |
| `dout[11]` | `gear[1]` | gear C varactor enable (250 kHz) |
| `dout[15:12]` | `beta` | tracking units enabled, binary weighted |
| `dout[19:16]` | `dac` | DSM output to the 4-bit DAC |
| `dout[20]` | `lock` | lock flag |
| `dout[23:21]` | `state` | 0 reset, 1 acquisition, 2 gear A, 3 gear B, 4 gear C, 5 tracking |

The TDC code and the sampler decision are read at the first reference edge after they settle and act on that edge. Change `early`, `late`, `lead` and `lag` away from the reference edge, because an input that changes at the same instant as `ref_clk` is applied before the edge is evaluated.

## Configuration

The Verilator shim of d_cosim does not hand `sim_args` to the model, so plusargs cannot reach it. The configuration is fixed when the library is built, as parameters of `trisco_cosim` overridden with Verilator's `-G` option. `make cosim` builds one library for each entry `COSIM_PARAMS_<name>` in `cosim/Makefile.inc` as `build/cosim/trisco_cosim_<name>.so`, and the default library takes `COSIM_PARAMS`. To add a variant, add a line such as `COSIM_PARAMS_loop ?= -GRELOCK=1 -GBAND=9 -GACQ=31 -GINTEG=128`, add the library to the `cosim` target and point the deck's `simulation` at it.

| Parameter | Core input | Default | Meaning |
|---|---|---|---|
| `RELOCK` | `relock` | 0 | 1 loads the stored codes and starts in gear B |
| `BAND` | `band_cfg` | 8 | coarse band |
| `ACQ` | `acq_cfg` | 32 | starting acquisition word |
| `INTEG` | `integ_cfg` | 107 | starting integrator in 1/16 DAC LSB (6.6875) |
| `RATIO` | `ratio_cfg` | 43 | K_acq/K_DAC in 1/16 (2.6875) for the handover |
| `ACQ_ALPHA_SHIFT` | `acq_alpha_shift` | 3 | H2 alpha = 2^-3 |
| `ACQ_BETA_SHIFT` | `acq_beta_shift` | 2 | H2 beta = 2^2 |
| `STEP_A` | `step_a` | 1 | gear A step of the acquisition word in LSB |
| `ALPHA_A` | `alpha_shift_a` | 3 | gear A integral step 2^-3 DAC LSB (188 kHz) |
| `ALPHA_B` | `alpha_shift_b` | 5 | gear B integral step 2^-5 DAC LSB (47 kHz) |
| `ALPHA_C` | `alpha_shift_c` | 7 | gear C integral step 2^-7 DAC LSB (12 kHz) |
| `ALPHA_T` | `alpha_shift_t` | 8 | tracking integral step 2^-8 DAC LSB (6 kHz) |
| `UNITS` | `units` | 8 | tracking units, binary weighted |
| `DWELL_A` | `dwell_a` | 32 | reference cycles in gear A |
| `DWELL_B` | `dwell_b` | 32 | reference cycles in gear B |
| `DWELL_C` | `dwell_c` | 64 | reference cycles in gear C |

The integral steps assume K_DAC of 1.5 MHz per DAC LSB and are about 1/16 of each gear's proportional step. The default `INTEG` places the handover preset at mid-scale for an average acquisition fraction (6.6875 + 0.5 × 2.6875 = 8.03).

## Smoke test

`benches/cosim_smoke.sp` drives the library with a 100 MHz reference, a TDC reading zero and `early` until 500 ns, then `late`. Run it with `ngspice -b` after replacing `$ROOT` with the project root. It exits with status 1 when the library does not reach tracking (a library that fails to load leaves every output low) or when a word moves the wrong way, and otherwise prints the figures below.

| Figure | Expected | Result |
|---|---|---|
| `state_final` | 5 | 5 |
| `acq_held` (acquisition) | 32 | 32 |
| `acq_early` (gear A, early) | 31 | 31 |
| `acq_late` (gear A, late) | 33 | 33 |
| `dac_acq` (mean, acquisition) | about 6.7 | 6.77 |
| `dac_early` (mean, 400 to 500 ns) | below `dac_acq` | 5.50 |
| `dac_late` (mean, 1.6 to 2 us) | above `dac_early` | 7.13 |
| `lock_final` | 0, because the constant `late` is one run longer than 32 | 0 |
