# Trisco datasheet

Trisco generates a 3.2 GHz differential CML clock from a 100 MHz reference on IHP SG13G2 at 1.2 V. The DCO is an LC oscillator with an NMOS cross-coupled pair and a PMOS tail, tuned by a 4-bit coarse bank of MIM capacitors, a 6-bit acquisition bank of MOS varactors, and a fine bank that holds the bang-bang loop's proportional varactors and one analog varactor driven by a 4-bit resistor-string DAC. The coil is a centre-tapped 1.5 nH differential inductor with a Q of 10, modelled as a pi network of two halves coupled by k = 0.6 (0.094 nH common mode at the centre tap), outside every cell.

You bring the loop up in two steps. The acquisition loop divides the DCO by 32 and compares it with the reference in a 3-bit mid-tread TDC (0.5 ns step), and its filter H2 (alpha = 1/8, beta = 4) writes the acquisition word. Once the TDC has read zero for 16 reference cycles after a code of +-1, the bang-bang loop takes over. The sampler compares the tank's zero crossing with the reference edge, and its latch drives the gear and tracking varactors directly. Gear A steps the acquisition word by 1 to 5 LSB and carries every whole word that the H1 integrator gathers into the held word, so the DAC stays near mid-scale. Gears B and C enable 1 MHz and 250 kHz varactors, and tracking enables 1 to 8 units of about 10 kHz. Each gear's varactor is enabled at the edge where the loop enters the gear, so it answers that edge's decision. Each gear holds its H1 integral from its entry until the sampler's first reversal or its fortieth decision, whichever comes first, and gears B and C and tracking start from the midpoint of the previous gear's last whole run of integral steps. Each gear advances after a programmed count of decision reversals, counted only while the TDC code holds, and gear A also waits for a window of 160 of its decisions that is balanced between early and late. A gear's time-out returns the loop to gear A, or to acquisition when gear A times out without having read the divided edge in the TDC's zero bin since it was entered, because gear A cannot move an edge held one TDC step off. The integral path runs through a second-order delta-sigma modulator to the DAC. A fast relock starts from stored band, word and integrator in gear B.

The supply is shared with switching I/O, so every bias that the loop does not correct is filtered. The bias block gives `vctl` for the static bank controls and `vdrv`, a regulated rail for every driver that switches in operation. The reference buffer runs its CML stage and its CMOS stages from two RC-filtered rails.

## Features

- 3.2 GHz differential CML clock from a 100 MHz reference, integer ratio 32
- LC DCO with a 4-bit coarse bank, a 6-bit acquisition bank and a fine bank, 2.90 to 3.69 GHz at typical
- Sub-sampling bang-bang loop: the sampler compares the tank itself with the reference, and its latch drives the proportional varactors with no logic in the path
- Coarse-TDC acquisition loop with a binary band search, and gears that hand the residual from acquisition down to tracking
- Lock from the release of `presetn` in 11.5 to 12.0 us, band search included (model)
- Supply rejection for a noisy shared supply: quiet rails for every bank control and driver, CML reference and output paths, 1.8 to 3.0 ps peak-to-peak of jitter for a 10 mV, 10 MHz ripple (model)
- APB register block with lock and loss-of-lock detection, interrupts and a C driver
- Random jitter of 0.30 ps rms from 10 kHz to 50 MHz at typical, an estimate of the noise budget
- 15.4 mW of analog power and 11.3 mW of routed logic at typical, 26.8 mW in all
- IHP SG13G2, 1.2 V +-5 %, -40 to 105 C

The figures in this list are from the clean-clone CI run of commit aeefa25 (see Results), the model's where marked.

## Block diagram

```
                 ┌────────────── bias: tails, DAC references, vctl, vdrv ──────────────┐
ref_in ─► ref_buf ─┬─► sampler (StrongArm) ◄──────────── tank ◄── coarse, acquisition, fine banks
                   │        │ early/late                  │               ▲    ▲     ▲
                   │        └──► gear and tracking varactors (no logic)   │    │     │
                   │        └──► logic: H1, gears ─► DSM ─► dac4 ─────────┼────┼─────┘ vfine
                   ▼                                                      │    │
                  tdc ◄── div32 (cml2cmos, TSPC /2, TSPC /2, /8) ◄── tank │    │
                   └──► logic: TDC decode, H2 ─► acquisition word ────────┼────┘
                        logic: sequencer, band search, lock ─► band ──────┘
                   tank ─► cml_buf ─► out_drv ─► clk_out_p, clk_out_n
```

The logic is one synthesisable block (`trisco_logic`) with the APB register block, and every other block is analog.

## Results

Each row of the specification at each corner, with the run that gives it and the kind of netlist it simulates. "Extracted" means the DCO core and coarse bank from their layouts, with every other analog block as its schematic with estimated wire loads. The corner figures are from `signoff run signoff/trisco.toml` in the CI run of commit aeefa25 on a clean clone. A dash means that the row is judged at typical only and the figure was not printed at that corner.

| Row | Limit | typ | slow | fast | Run | Netlist |
|---|---|---|---|---|---|---|
| DCO lowest frequency, all capacitance in (GHz) | at most 3.12 | 2.902 | 2.822 | 2.955 | bench `dco` of both configurations | extracted |
| DCO highest frequency, all capacitance out (GHz) | at least 3.28 | 3.689 | 3.625 | 3.751 | bench `dco` of both configurations | extracted |
| Least overlap of adjacent coarse bands (% of the coarse step) | at least 20 | 624 | 474 | 903 | bench `dco` of both configurations | extracted |
| Divide-by-32 top frequency (GHz) | at least 3.6 | 4.4 or more | 4.4 or more | 4.4 or more | bench `div` (4.4 GHz is the top of its sweep) | schematic |
| TDC step (ns) | 0.45 to 0.55 at typical | 0.500 | - | - | bench `tdc` | schematic |
| Static phase error, mean +-3 sigma over 30 mismatch samples (ps) | within +-5 at slow | - | -2.24 to 2.70 | - | bench `sampler` | schematic, driven with the swing of a loaded run of the extracted DCO |
| Lock, peak-to-peak phase over the last 16 cycles (ps) | at most 20 | 4.04 | 2.82 | 3.94 | bench `loop` | behavioural DCO and divider fitted to runs of the extracted DCO and the divider; bias, DAC, reference buffer, sampler and TDC schematics; logic RTL |
| Lock, count error over the last 16 cycles | 0 | 0 | 0 | 0 | bench `loop` | as above |
| Ten cycles on transistors, count error | 0 | 0 | 0 | 0 | bench `cycles` | extracted, logic RTL |
| Ten cycles on transistors, every correction against the error | 1 | 1 | 1 | 1 | bench `cycles` | extracted, logic RTL |
| Analog power over ten locked cycles (mW) | at most 36 with the logic, at typical | 15.44 | 12.13 | 19.05 | bench `cycles` (the row is judged at typical) | extracted |
| Logic power at 100 MHz (mW) | none of its own; adds to the total | 11.33 | - | - | bench `flow` | routed netlist, typical Liberty, OpenSTA's estimate at an input activity of 0.1 |
| Total power (mW, goal) | at most 36 | 26.77 | - | - | analog plus logic at typical | as its two parts |
| Lock time from the release of `presetn`, band search included (us) | at most 15 | 11.84 | 12.00 | 11.53 | bench `model` | model, gains and bias start-up from the corner's transistor runs |
| Acquisition loop phase margin (deg) | at least 45 | 65.0 | 60.8 | 64.8 | bench `model` | model |
| Acquisition loop bandwidth (MHz) | at most 10 | 2.63 | 1.68 | 4.77 | bench `model` | model |
| Bang-bang bandwidth (MHz) | 2 to 8 | 6.08 | 6.31 | 5.34 | bench `model` | model, with a typed-in sampler noise of 0.3 ps and no DCO noise (listed) |
| Random jitter, 10 kHz to 50 MHz (ps rms, estimate) | at most 1.5 (stretch 1.2), at typical | 0.295 | - | - | bench `model`, noise budget | extracted DCO core and coarse bank with each tank node loaded by 20 fF in place of the sampler, `cml2cmos` and `cml_buf` and without the divider and output path (listed), other blocks schematics, linearised loop |
| Supply-induced jitter, 10 mV at 10 MHz (ps peak-to-peak) | at most 4 (stretch 2) | 2.44 | 1.80 | 2.98 | bench `model` | model, pushing and paths from the corner's transistor runs; the stretch is met at slow only |
| Model against transistors, 15 ps phase step (%) | at most 20 | not measured | not measured | not measured | bench `cycles` does not print it yet (listed) | |
| Logic bench failures | 0 | 0 | | | bench `logic` | RTL with the real-number model |
| Logic bench cases | at least 6 | 54 | | | bench `logic` | RTL with the real-number model |
| Output bits unknown after reset | 0 | 0 | | | bench `logic` | RTL |
| C driver failures | 0 | 0 | | | bench `logic` | RTL with the real-number model |
| Routed logic, DRC and routing violations | 0 | 0 | | | bench `flow` | routed netlist |
| Routed logic, setup slack at the slow corner (ns) | at least 0 | | 0.174 | | bench `flow` | routed netlist with extracted parasitics, 5 % derate |
| Routed logic, hold slack at the slow corner (ns) | at least 0 | | 0.047 | | bench `flow` | as above |
| Routed logic, setup slack at the fast corner (ns) | at least 0 | | | 2.514 | bench `flow` | as above |
| Routed logic, hold slack at the fast corner (ns) | at least 0 | | | 0.052 | bench `flow` | as above |

The logic and flow rows have no transistor corner: the logic bench runs RTL, and the flow bench judges the routed logic once, with the slow and the fast Liberty that the row names. The slow and fast analog power figures are printed by the `cycles` bench; the row is judged at typical.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 100 MHz reference, CMOS levels, from a source whose edges do not follow the IP's supply ripple (see below) |
| `clk_out_p`, `clk_out_n` | out | 3.2 GHz differential CML clock, 150 fF a side |
| `lock` | out | lock flag (divided edge in the TDC's range and its code within two adjacent values for 336 cycles, and no run of equal decisions over 32) |
| `irq` | out | interrupt on a lock change, a lost reference, a failed band search, a gear time-out or a dead DCO |
| `pclk` `presetn` `psel` `penable` `pwrite` `paddr[7:0]` `pwdata[31:0]` `prdata[31:0]` `pready` `pslverr` | APB | registers (see Registers) |
| `vdd`, `vss` | supply | 1.2 V +-5 % |

The bias is enabled by CTRL.BIAS_EN from the `pclk` domain, so the bias and the reference buffer can run while the loop is disabled.

Inside the IP, the analog block `pll_analog` takes its bias enable `en` from the logic's `bias_en`, and the reset of its divide-by-8, `rstb`, from the IP's reset: `rstb` is low while `presetn` is low. No netlist of the project joins `pll_analog` and `trisco_logic` yet, so this connection is stated here for the IP's top level and is not simulated as such; every deck that has `en` or `rstb` drives it from a source of its own. The divide-by-8 is a Johnson counter of four kit flip-flops with an asynchronous reset and no path out of its eight unused states, and flip-flops power up in any state, so the counter must be reset once after power-up. Left in its unused cycle it gives divided edges at the wrong spacing, and the loop cannot lock. Because the reset is asynchronous, it takes effect while the DCO is still stopped, before the bias is enabled.

The reference must come from a source whose edges do not follow the ripple on the IP's supply: not, for example, from a CMOS buffer on that supply. Every figure of the reference path here is for a clean source, a square wave through 50 ohm. A 10 MHz movement of the reference edge at the sampler moves the decision instant with it, and when it is large the decisions follow the ripple in runs too long for gear B to count its reversals, so the loop falls back to gear A on time-outs. In the loop model at slow (fast relocks with a 10 MHz ripple on the reference path alone, hand-written slow parameters, recorded in the note "Gears never advance at slow under supply ripple" at commit c38edb2), the loop locked with up to about 2.5 ps peak of movement of the reference edge (6 mV at 0.425 ps/mV) and did not lock from about 3.4 ps (8 mV). Those runs used the logic of that commit; the gear logic has changed since, and the bound was not run again on the present logic or on the transistors.

## Operating conditions

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.14 V | 105 C | worst case |
| fast | ff | 1.26 V | -40 C | best case |

## Area

| Block | Area (um2) | From |
|---|---|---|
| `dco_core` | 11487 (139.4 x 82.4 um) | drawn, Magic |
| `dco_bank_coarse` | 8514.5 (188.0 x 45.3 um) | drawn, Magic |
| `trisco_logic` | 133,522 of cells in a 269,453 core, 309,180 for the die (bench `flow`, CI aeefa25) | routed by the stock OpenROAD flow |

The other analog blocks (bias, acquisition and fine banks, DAC, dividers, TDC, sampler, reference buffer and output path) are schematics and have no layout, so the area of the whole IP is not given. The coil is outside every cell.

## Power

Supply power at typical, in lock at the loop deck's band 7 and word 30, averaged over the last 30 ns of a 90 ns run with each block on its own sense source (`make power`, commit ade98c3, extracted DCO core and coarse bank, every other analog block a schematic). The DCO ran at 3.207 GHz with DAC code 8.

| Block | Power (mW) | Budget of the plan (mW) |
|---|---|---|
| DCO (core tail and fine bank drivers) | 6.22 | 6 |
| `bias` (beta multiplier, `vctl`, the `vdrv` follower and the DAC's references) | 2.96 | 0.4 with the DAC |
| `dac4` (its own supply pin) | below 0.001 | |
| `ref_buf` | 0.26 | 1 with the sampler |
| `sampler` | 0.52 | |
| `cml2cmos` | 0.73 | 1 |
| Two `tspc_div2` | 0.19 | 1.5 |
| `div8` | 0.11 | 0.3 |
| `tdc` | 0.06 | 0.3 |
| `cml_buf` | 1.46 | 5 with the driver |
| `out_drv` into 150 fF a side | 2.92 | |
| Analog total | 15.43 | 15.5 |
| Logic at 100 MHz (routed netlist) | 11.33 | 2.5 |

The analog total agrees with the `cycles` bench's 15.4 mW over ten locked cycles. The bias block is over its share of the plan because the `vdrv` follower draws about 2.4 mA to hold 25 ohm, and the dividers and output path are under theirs.

## Drawn DCO

![Drawn DCO core and coarse bank](img/dco_layout.png)

The DCO core and the coarse bank are drawn, each by a Magic script (`layout/`), and simulated from their extraction. The coil is not part of either cell; it joins the core's `outp`, `outn` and `ct` pins on the top edge.

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) | DRC errors | LVS |
|---|---|---|---|---|---|
| `dco_core` | 139.4 x 82.4 | 11487 | 500.2 | 0 | match |
| `dco_bank_coarse` | 188.0 x 45.3 | 8514.5 | 582.8 | 0 | match |

From `signoff run signoff/dco.toml --only drc,lvs,pex` on commit c24cb7a, and the same in CI ba29f54, where `signoff/dco.toml` gave SIGNOFF PASS with the range rows met at every corner and the planted layout fault (`bank_switch_via`, a via left out between a bank switch and its capacitor) caught by LVS. The wiring figure is the capacitance of the netlist that the benches simulate, after its devices are merged (Magic's own extraction gives 506.8 and 725.8 fF; see the note on extracted DCO netlists). The other blocks have no layout, so the whole IP's area is not given.

The tank routes that neither cell holds (core to bank, the coil's leads and centre tap, and the taps to the undrawn acquisition and fine banks, the sampler, `cml2cmos` and `cml_buf`) are estimated loads at the DCO level: 32.7 fF from each tank node to ground, 7.2 fF between the tank nodes and 10.3 fF on the centre tap, sized from a floorplan of the drawn cells (see the note on the tank wiring estimate). The range moves down by 0.6 to 1.0 % with them (`make -j3 presets` on commit 141d6e8, extracted core and coarse bank), and every figure of CI d738507 below includes them.

## Block results

Every figure in this section is simulated with ngspice on the kit's models. The DCO core and coarse bank are their extracted layouts (see Drawn DCO), and every other block is its schematic with estimated wire loads. "CI 784f3ee" is `signoff run` in the CI run of commit 784f3ee on a clean clone, before the DCO was drawn, "CI ba29f54" the same on commit ba29f54, with the drawn cells, and "CI d738507" the same on commit d738507, with the drawn cells and the estimated tank wiring.

### DCO

From bench `dco` (`benches/dco.sp`) of `signoff/dco.toml`, CI d738507, on the extracted core and coarse bank with the estimated tank wiring. The sampler's output gate drives `early` through its 10 fF wire, as in the loop (see the note on the DCO bench at fast). The tank carries the cells that load it in the loop: the sampler clocked at 100 MHz, `cml2cmos` with both TSPC stages (`div8` as its clock-pin capacitance), and the output path into 150 fF a side. The tail, `vctl` and `vdrv` come from the real bias block.

| Corner | fmin (GHz) | fmax (GHz) | Least band overlap (%) | K band (MHz) | K word (MHz) | K vfine (MHz/V) | Gear B (MHz) | Gear C (kHz) | Tracking unit (kHz) | Swing (V, differential peak) | Current (mA) | 3.2 GHz code (band, word) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2.902 | 3.689 | 624 | 30.9 | 4.16 | 42.2 | 1.189 | 249 | 13.5 | 0.894 | 5.21 | 7, 29 |
| slow | 2.822 | 3.625 | 474 | 32.1 | 3.91 | 40.4 | 1.077 | 236 | 14.1 | 0.786 | 4.39 | 9, 30 |
| fast | 2.955 | 3.751 | 903 | 28.4 | 4.55 | 44.7 | 1.420 | 205 | 12.8 | 0.966 | 6.04 | 4, 34 |

![DCO tuning](img/dco_tuning.png)

The acquisition bank spans about 260 MHz, about eight coarse steps, so adjacent bands overlap by far more than the 20 % that the specification asks. The drawn wiring added about 110 fF across the core's tank and 7.6 fF across each open bank switch, and the fixed tank capacitor was cut from 0.73 pF to 0.49 pF to make up for it. The range then came out higher than on the schematic, which gave 2.800 to 3.575 GHz at typical in CI 784f3ee. The tracking unit grew from 10.8 kHz to 13.3 kHz at typical on the drawn cells, and its cause was not run apart. The crossings (`make crossings`) and the hand runs at slow and cold and fast and hot were made before the DCO was drawn. On the drawn cells with the tank wiring estimate only the `dco` bench was run again at the four crossings (branch runs on commit 088d416): 2.851 to 3.627 GHz at slow and cold, 2.943 to 3.755 at fast and hot, 3.009 to 3.793 with slow transistors and best-case passives, and 2.797 to 3.593 with fast transistors and worst-case passives, every least overlap above 470 %.

Pushing, from `make pushing` with the coupled coil and a 9.6 pF centre-tap capacitor, is -4.6 and -2.2 MHz/V at typical (all capacitance out, all in), -5.7 and +2.0 at slow, and -4.5 and -3.7 at fast, against a budget of 15 MHz/V. That bench feeds the core and `vctl` from ideal sources. With the real bias block on the same supply, the model bench's static step gives -70, -44 and -88 MHz/V (typ, slow, fast), because the tail current and `vctl` follow a static supply step through their filters. Their share at 10 MHz has not been measured.

### Divider

From bench `div` (`benches/div.sp`), CI 784f3ee, driven by 0.5 V peak differential through 150 ohm a side and loaded with an inverter and 10 fF. The sweep stops at 4.4 GHz.

| Corner | Highest frequency divided by 32 (GHz) | Delay, input to `div` (ps) | Current (mA) |
|---|---|---|---|
| typ | 4.4 or more | 538 | 0.85 |
| slow | 4.4 or more | 737 | 0.73 |
| fast | 4.4 or more | 389 | 0.99 |

### TDC

From bench `tdc` (`benches/tdc.sp`): typical in CI 784f3ee, slow and fast in the CI run of commit ada24db (the cell is unchanged).

| Corner | Mean step (ns) | Thresholds (ns) | Current (uA) |
|---|---|---|---|
| typ | 0.500 | -1.245, -0.728, -0.249, 0.249, 0.737, 1.255 | 61 |
| slow | 0.789 | -1.948, -1.118, -0.356, 0.386, 1.167, 1.997 | 59 |
| fast | 0.320 | -0.796, -0.464, -0.161, 0.181, 0.483, 0.806 | 64 |

The step at slow sets the handover residual bound there at about 15.8 MHz.

### Sampler and reference buffer

The sampler bench (`python3 -m trisco.sampler`) first finds the DCO band for 3.2 GHz at its corner. It runs the loaded DCO, with the real bias, rails and next-stage inputs, at band 12 and briefly at band 4, and places the band on a straight line of 1/f² against the band code at word 32. It reads the tank's swing at that band from 2.4 to 4.1 ns after a start-up kick, and drives the sampler with it through 150 ohm a side, clocked by `ref_buf`. The static phase error is half the difference of the decision points at the rising and falling zero crossings. Over 30 mismatch samples at slow, mean +-3 sigma spans -2.24 to 2.69 ps (CI 280c75d). The swing is read before the rails settle, about 3.5 % above a 400 ns run at slow, so this figure reads about 3.5 % small.

| Corner | Band 4 / band 12 (GHz) | Band picked | Swing run (GHz) | Drive (V, differential peak) | Static phase error (ps) | Clock to decision (ps) | Kickback (ps a cycle) |
|---|---|---|---|---|---|---|---|
| typ | 3.012 / 3.268 | 10 | 3.200 | 0.899 | -0.02 | 7.4 | 0.022 |
| slow | 2.928 / 3.201 | 12 | 3.206 | 0.803 | 0.17 | 14.2 | 0.018 |
| fast | 3.084 / 3.324 | 8 | 3.196 | 0.962 | -0.01 | 4.0 | 0.024 |

The table comes from single runs without mismatch of the bench's commit ca3d865 (`python3 -m trisco.sampler --corner typ` and `fast`, and `signoff sim` at slow with no samples).

`ref_buf` takes the reference through a CML stage (200 uA from two bias units, 3 kOhm loads) on its own filtered rail (0.8 kOhm, 200 pF). An AC-coupled self-biased inverter and four tapered inverters follow on a second filtered rail (2.5 kOhm, 128 pF), so a 10 MHz ripple on vdd reaches the CMOS stages about twenty times smaller. `make ref-path` ripples the supply of `ref_buf` and the sampler together by 10 mV peak at 10 MHz and bisects the sampler's decision instant at ten phases of the ripple.

| Corner | Decision-instant shift (ps/mV) | `ref_clk` edge, 20 to 80 % (ps) | `ref_buf` power (uW) |
|---|---|---|---|
| typ | 0.0018 | 19.2 | 253 |
| slow | 0.0048 | 24.6 | 199 |
| fast | 0.0042 | 15.3 | 320 |

The budget is 0.04 ps/mV. The former buffer gave 0.227 (typ) and 0.694 (slow) ps/mV on the same bench. Its rails settle over about 0.4 us after the reference starts, and the edge moves by 5 to 9 ps after an 80 ns release, so the loop should be enabled once the reference has run for about 1 us.

### Bias, rails, DAC and output path

`vdrv` is a wide PMOS follower in `bias`, referred to `vctl` through an NMOS level shift and fed with about 2.4 mA from a mirror held to vdd, which gives it 25 ohm at typical. It supplies every bank driver that switches in operation and the bias of the gear C and tracking dividers. `vctl` keeps the coarse bank and the vfine varactor's bias. `make rail` drives the banks on a tank pair at the DCO's swing with the acquisition word stepping by 1 to 4 LSB, gears B and C on, eight tracking units and `early` alternating every cycle.

| Corner | vdrv (V) | vctl (V) | vdrv movement (mV) | Recovery (ns) | vctl movement (mV) | vdrv share of a 10 MHz vdd ripple | Bias current (mA) |
|---|---|---|---|---|---|---|---|
| typ | 0.931 | 0.942 | 0.47 | 7.2 | 0.009 | 1/49 | 2.47 |
| slow | 0.885 | 0.895 | 0.67 | 10.8 | 0.008 | 1/37 | 1.87 |
| fast | 0.975 | 0.991 | not measured | not measured | not measured | 1/65 | 3.24 |

At fast the switching run stopped with a time step too small, so only the ripple is given there. The typical and slow movement was run before the last resize of the gear C and tracking varactors. On the former circuits the same fine-bank pattern took `vctl` from 0.942 V to 0.809 V within 0.63 us.

The DAC at typical has a 36.7 mV step and a 2.67 MHz filter pole with the real fine bank as its load (`make dac-bench`; 2.94 MHz with the former 49 fF load). The model bench gives a 54.8, 63.3 and 49.4 ns time constant at typ, slow and fast.

The output path's delay moves by 0.0029 (typ), 0.0051 (slow) and 0.0015 (fast) ps/mV under a 10 MHz ripple (model bench, CI 280c75d), against a budget of 0.02 ps/mV. Static supply steps gave 0.0037, 0.0069 and 0.0019 ps/mV (model bench, CI 784f3ee).

### Crossings

`make crossings` runs each block's shortest bench once where the ranges cross: slow transistors at -40 C, fast transistors at 105 C and 1.14 V, and slow transistors against fast passives (and the reverse). The run below was made at commit b104925, whose circuits and block benches are those of the CI run of commit 4386eeb, before the sampler bench's swing deck was shortened. Every run ended without an error, and no block left a row's limit where that row applies at every corner.

| Crossing | DCO range (GHz) | Band overlap (%) | Band and word for 3.2 GHz | Swing (V) | Divider fmax (GHz) | TDC step (ns) | Sampler delay (ps) | DAC pole (MHz) | Output path (ps/mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | 2.732 to 3.499 | 428 | 11, 34 | 0.80 | 4.0 | 0.77 | 13.3 | 1.82 | 0.0086 |
| ff, 1.14 V, 105 C, passives bcs | 2.851 to 3.657 | 666 | 8, 33 | 0.82 | 4.4 | 0.40 | 6.5 | 3.15 | 0.0036 |
| ss, 1.14 V, 105 C, passives bcs | 2.916 to 3.704 | 512 | 6, 34 | 0.86 | 4.4 | 0.69 | 16.6 | 3.14 | 0.0060 |
| ff, 1.26 V, -40 C, passives wcs | 2.688 to 3.458 | 631 | 13, 32 | 0.87 | 4.4 | 0.37 | 1.6 | 2.22 | 0.0024 |

The TDC step, which the specification holds only at typical, spans 0.37 to 0.77 ns here, so the 16-zero handover bound reaches 15.4 MHz at the slow and cold crossing, within gear A's 5-LSB step. The sampler's static phase error stayed within 0.07 ps without mismatch, and the bias was ready within 243 ns at every crossing. The reference path's ripple sensitivity needs `make ref-path`, which was not run at the crossings.

## Loop results

The lock rows come from the `loop` bench, a settling run with the behavioural DCO and divider, which the specification allows where the whole transistor loop takes over 30 minutes a corner. The bench fits them to seven 5 ns DCO runs and one 22 ns divider run of its own at the corner, and every other block (bias, DAC, reference buffer, sampler, TDC) is transistors, with the loop logic as RTL cosimulated through `d_cosim`. The `cycles` bench and `make loop` run every analog block as transistors, the DCO core and coarse bank from their extracted layouts since CI ba29f54. The `make settle` rows predate the drawn cells. Earlier runs of these benches are in the history of this file.

| Run | Figure |
|---|---|
| `loop`, each corner, CI d738507 (behavioural DCO fitted to runs of the extracted core and coarse bank with the tank wiring estimate) | began 30.4 / 29.5 / 29.7 ps from the decision point (typ / slow / fast), and the last 16 cycles spanned 4.04 / 2.82 / 3.94 ps with their mean 0.03 / 0.24 / 0.11 ps from it; no count error |
| `cycles`, each corner, CI d738507 | every correction against the error at typ, slow and fast, the first closed cycle included: the difference fell from 109.3 to 74.6 ps (typ), 109.5 to 79.6 (slow) and 109.9 to 60.5 (fast); no count error; analog power 15.4, 12.1 and 19.0 mW |
| `make loop`, typ, whole loop on transistors in gear B, logic released at 80 ns, commit 41e747b (extracted core and coarse bank, tank wiring estimate) | began 21.8 ps from the decision point (-8.0 ps), and the last 16 cycles spanned 3.91 ps with their mean 0.08 ps from it; 32 DCO cycles in every reference cycle; 35.8 min of wall time and 36.8 CPU-minutes with other simulations beside it |
| `make settle`, typ, behavioural DCO and divider, normal start, gear C and tracking starting from the midpoint of the previous gear's last run and H1's hold ending after 40 decisions, logic of commit fb971b5, 10 us, 118 CPU-minutes | acquisition at 0.17 us, gear A at 1.21 us, gear B at 1.92 us, gear C at 2.41, 5.75 and 9.03 us; gear C made runs of up to 19, 13 and 12 decisions against its bound of 6, with DAC codes 7 to 9, and timed out twice; no tracking and no `lock` by 10 us; mean frequency error over the last 200 ns -11 kHz |
| `make settle`, same with H1's hold ending after 40 decisions only, logic of commit 11cca7f, 10 us, 119 CPU-minutes | gear C at 2.41, 5.90 and 9.36 us, runs of up to 21 and 11, two time-outs; no tracking and no `lock` by 10 us; 21 kHz at the end |
| `make settle`, typ, behavioural DCO and divider, normal start, gear A's balance rule, logic of commit 925a35f, 8 us, 111 CPU-minutes | acquisition at 0.17 us, gear A at 1.39 us, gear B at 2.75 us, gear C at 3.64 us; gear C made runs of up to 107 equal decisions with its mean within 43 kHz of 3.2 GHz, timed out into gear A at 5.64 us, and reached gear C again at 6.93 us; no tracking and no `lock` by 8 us; frequency error 7.8 kHz at the end |

![Lock transient](img/lock_transient.png)

The whole loop on transistors at typical (`make loop`, commit 41e747b, extracted DCO core and coarse bank with the estimated tank wiring, every other block a schematic), from the edge where it closes in gear B.

The analog power at typical is 15.4 mW against 36 mW for the whole IP, and the driver rail takes about 2.5 mW of it. With the routed logic's 11.33 mW (see Logic implementation) the total is 26.77 mW.

## Loop model

The loop model runs the logic RTL inside real-number SystemVerilog models of the DCO, DAC, dividers, TDC, sampler, supply ripple and reference, built with Verilator (`model/README.md`). The `model` bench takes every parameter from short transistor runs of its own at the corner. The DCO runs from the real bias block with its real next-stage loads, and every gain is the difference between two runs that each hold one setting. The sampler's random timing noise (0.3 ps rms) is an estimate from the random-jitter budget, not a simulation, and the bang-bang bandwidth depends on it.

Pushing, the reference path and the output path are measured under the specification's 10 mV peak, 10 MHz ripple on vdd, as an amplitude and a phase, because every rail is RC-filtered and a static supply step passes the filters whole. The DCO's pushing comes from two 24 ns runs with the supply rippled at opposite signs, fitted as a term that follows the supply at once and one that integrates it, so it is an estimate. The reference path is bisected at five reference edges under the ripple and is good to about 30 %.

| Parameter (model bench, CI d738507) | typ | slow | fast |
|---|---|---|---|
| Acquisition LSB (MHz) | 4.26 | 4.15 | 4.54 |
| TDC step (ns) | 0.500 | 0.789 | 0.320 |
| Bias start-up, enable to the tails within 3 % (ns) | 34 | 42 | 27 |
| DCO pushing at 10 MHz (MHz/V, phase) | 22.5 at 129 deg | 15.8 at 139 deg | 28.0 at 126 deg |
| Gear step centre from the gear-off frequency, gear B / gear C / tracking (% of the step) | 1.1 / -0.27 / 7.9 | 0.61 / 2.1 / 11.1 | -0.13 / 2.0 / 10.7 |
| Reference path at 10 MHz (ps/mV, phase) | 0.0029 at 73 deg | 0.0056 at 125 deg | 0.0059 at 41 deg |
| Output path at 10 MHz (ps/mV, phase) | 0.0029 at 177 deg | 0.0051 at 168 deg | 0.0015 at -174 deg |

| Figure (model bench, CI d738507) | typ | slow | fast | Limit |
|---|---|---|---|---|
| Acquisition loop phase margin (deg) | 65.0 | 60.8 | 64.8 | at least 45 |
| Acquisition loop bandwidth (MHz) | 2.63 | 1.68 | 4.77 | at most 10 |
| Bang-bang bandwidth (MHz), typed-in sampler noise, no DCO noise | 6.08 | 6.31 | 5.34 | 2 to 8 |
| Lock time from the release of `presetn`, band search included (us) | 11.84 | 12.00 | 11.53 | at most 15 |
| Supply-induced jitter, 10 mV at 10 MHz (ps peak-to-peak) | 2.44 | 1.80 | 2.98 | at most 4 (stretch 2) |
| Phase-step agreement with transistors (%) | not measured | not measured | not measured | at most 20 |

The DCO's gains come from the model bench's own runs of the extracted core and coarse bank with the estimated tank wiring. Every model run uses the shipped settings (the registers' reset values), and the bench prints them.

Lock time is the worst of eight starts from the release of `presetn`. The C driver runs through Verilator DPI at a 100 MHz `pclk`, writes the settings and enables the bias, and the model holds the DCO and the reference off until the bias tails have settled. The logic then releases its warm-up reset, waits 16 reference cycles and starts the core. The worst start at each corner spent its time as follows.

| State (us, worst start, CI d738507) | typ | slow | fast |
|---|---|---|---|
| Start: driver writes, bias start-up, warm cycles, the core's start | 0.43 | 0.43 | 0.42 |
| Band search, 32 reference cycles a count, neighbour check | 2.17 | 2.17 | 2.17 |
| Acquisition | 1.73 | 1.59 | 1.35 |
| Gear A | 2.46 | 2.45 | 2.44 |
| Gear B | 0.85 | 1.24 | 1.03 |
| Gear C | 0.81 | 0.73 | 0.73 |
| Tracking to `lock` | 3.38 | 3.38 | 3.38 |
| Total | 11.84 | 12.00 | 11.53 |

Every corner keeps more than the 10 % margin that the lock-time budget asks (13.5 us). In CI ba29f54 the same rows, counted from the core's own reset with everything running and a gear A step chosen per corner, gave 13.96, 14.83 and 13.42 us. The 32-cycle band search took about 3.2 us out of every start, while gear A's longer balance window of 160 decisions added up to 0.8 us (see the note on the lock time from the IP's reset).

Supply-induced jitter adds the three paths without regard to phase. The DCO's pushing through the closed loop gives 1.7 to 3.0 ps of it, the reference path through the jitter transfer 0.05 to 0.08 ps and the output path directly 0.03 to 0.10 ps (branch runs before the merge, `signoff sim` at each corner).

The lock time at slow has a figure since gear A carries whole acquisition words out of the H1 integrator, which keeps the DAC near mid-scale during capture. The model's own cases (capture from the handover bound, each gear entered at its worst phase error, a residual that a gear cannot hold, re-centring with a 10 % ratio error, a divider edge on a TDC threshold) are printed by the bench. Capture from the handover bound locks from every start phase, but with the shipped gear A step of 5 it slips by more than half a cycle in 7 of 16 starts at typical (up to 1.08 cycles), all 16 at slow (up to 2.13) and 1 at fast (0.62) in CI d738507, because gear A's step reaches the DCO two reference cycles after its decision. The other failing cases of that run are listed in `signoff/pending`: entering gear B from -140 ps at typical and slow, the time-out case at typical, re-centring at every corner (its trim bank is not built, and the case enables it on purpose), and two runs of the divided-edge case at fast, whose 0.2 ns offset the fast TDC step reads as a code of one.

The lock time grew by about 2 us from the CI run of commit 280c75d (10.45, 11.99 and 12.15 us), because `lock` now qualifies over 336 cycles, in which every slip above the run bound crosses two TDC steps at slow, and gear A waits for a balanced window of its decisions before it hands over. The bang-bang bandwidth rose from 4.65, 5.11 and 4.03 MHz because the gear and tracking steps are now taken from both sides of the gear-off frequency. It was 6.51, 6.63 and 5.50 MHz in the CI run of commit 4c93345; gear C and tracking now start from the previous gear's mean integral, which changes the noisy run that the bandwidth is read from, and the acquisition, lock-time and supply-jitter figures moved by less than 1 %.

The model's agreement with the transistors is not measured at present. The row now reads the `cycles` bench, which is to compare its pair of gear-B runs with the SystemVerilog model and does not yet do so. The former `agree` bench compared a Python replay of gear B with the transistors and gave 8.8, 24.8 and 4.8 % at typ, slow and fast in the CI run of commit 280c75d.

## Noise budget

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The `model` bench builds them at typical with `trisco.noise` from simulated sensitivities and device noise. The DCO's impulse sensitivity comes from two transients with 20 charge kicks each (opposite signs, half their difference taken), and its device noise from `.noise` at eight bias points through one cycle, weighted by the sensitivity there (Hajimiri-Lee). The reference buffer's and the sampler's noise come from `.noise` at their switching and decision points over the slope of the edge they time. The modulator's quantisation passes through the DAC's step and pole, and the bang-bang detector is linearised with a gain of 1/(√(2π) σ_t) from the total timing noise at the sampler. The noiseless limit cycle of the proportional step adds its own term. The external reference is taken at a white floor of −150 dBc/Hz and is not simulated. The method and its omissions are in the note on the noise budget.

| Source, 10 kHz to 50 MHz (estimate, typ, CI aeefa25) | Rms jitter (ps) |
|---|---|
| DSM quantisation through the DAC's step and pole | 0.195 |
| Reference source (an assumed white floor of -150 dBc/Hz, not simulated) | 0.174 |
| Reference buffer | 0.093 |
| Bang-bang limit cycle of the proportional step | 0.084 |
| DCO devices and coil | 0.050 |
| Sampler | 0.014 |
| Total, root sum of squares (row random_jitter) | 0.295 |

![Phase noise by source](img/phase_noise.png)

The plot is from `make noise` at typical on commit 84dc954, with the DCO core and coarse bank extracted and every other block a schematic. The free-running DCO reaches −121.3 dBc/Hz at 1 MHz, and the loop's jitter transfer falls by 3 dB at 3.12 MHz in the linearised budget.

## Logic implementation

The logic (`trisco_logic`: the loop core, the APB register block and the synchronisers) goes through the kit's stock OpenROAD flow for ihp-sg13g2 by one script, `flow/run.sh` (`make flow`). The flow repairs timing at its two corners together, the slow Liberty (1.08 V, 125 C) and the fast one (1.32 V, -40 C), with a 5 % derate and a 50 ps hold margin. The reference clock, the divided clock and `pclk` run at 100 MHz each and are asynchronous to one another, because every path between them goes through a synchroniser or a handshake. The decision and TDC inputs arrive 2 ns after the reference edge, the bank codes leave 2 ns before the next one, and the APB ports have 3 ns each way.

The `flow` bench runs the script, reads the detailed router's violations, and judges the routed netlist with its extracted parasitics in OpenSTA with one Liberty loaded at a time. Its power is OpenSTA's estimate at the typical Liberty with every clock at 100 MHz and every data input toggling once in ten cycles.

| Figure (bench `flow`, CI aeefa25) | Value | Limit |
|---|---|---|
| DRC and routing violations after detailed routing | 0 | 0 |
| Setup slack at slow (1.08 V, 125 C, 5 % derate) | +0.174 ns | at least 0 |
| Hold slack at slow | +0.047 ns | at least 0 |
| Setup slack at fast (1.32 V, -40 C, 5 % derate) | +2.514 ns | at least 0 |
| Hold slack at fast | +0.052 ns | at least 0 |
| Power at typical, every clock at 100 MHz | 11.33 mW | none of its own; 2.5 mW in the plan's budget |
| Wall and CPU time of the bench (3 threads) | 14.7 min, 27.9 CPU-minutes | 10 min for the logic and flow benches in the plan (listed) |

The routed block holds 8,749 cells (1,023 registers) with 133,522 um2 of cell area in a 269,453 um2 core and a 309,180 um2 die (50 % utilisation; bench `flow`, CI aeefa25). Its power is about 90 % registers and clock tree. That is 4.5 times the 2.5 mW that the plan gave the logic, but the IP's total stays within 36 mW. Clock gating of the registers that change only on a write would cut it and is not done. The detailed router needs 19 iterations to clear the Metal2 shorts that its first pass leaves, which costs most of the bench's CPU time. `make gls` runs the routed netlist in the logic testbench under Verilator, and that run fails (see What was not run).

![Routed logic](img/logic_layout.png)

The routed logic, the stock flow's own final picture scaled to 480 pixels (bench `flow`, CI aeefa25): the power grid's straps over the placed cells, with the ports on the core's edges.

## Registers

The loop is configured and watched through an APB register block on `pclk`. The core runs on the reference clock, and its edge counter and reference watchdog run on the divided DCO clock, so every path between the bus and the loop goes through a crossing. Writes are posted: the bus answers at once, and the configuration follows to the reference domain through a toggle handshake. The bias enable is the one control that acts from `pclk` directly, so you can start the bias, and with it the reference buffer, before the reference domain has a clock.

### Ports

| Port | Direction | Function |
|---|---|---|
| `pclk`, `presetn` | in | APB clock and active-low reset, which also resets the reference and divided-clock domains |
| `psel` `penable` `pwrite` `paddr[7:0]` `pwdata[31:0]` | in | APB request |
| `prdata[31:0]` `pready` `pslverr` | out | APB response |
| `ref_clk` | in | reference from `ref_buf` |
| `div_clk`, `div_state[3:0]` | in | divide-by-32 output and the Johnson state of the divide-by-8 |
| `early`, `late` | in | sampler decision |
| `lead[2:0]`, `lag[2:0]` | in | TDC thermometer codes |
| `band[3:0]`, `acq[5:0]`, `trim[15:0]` | out | coarse, acquisition and re-centring banks |
| `gear[1:0]`, `beta[3:0]`, `dac[3:0]` | out | gear varactors, tracking units, DAC code |
| `bias_en` | out | bias enable, straight from CTRL.BIAS_EN |
| `lock` | out | lock flag |
| `irq` | out | interrupt, high while any enabled IRQ bit is set |

### Register map

Every register is 32 bits wide at a word address. Bits not listed read as zero and ignore writes.

| Offset | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x5452_0001 | identification and version |
| 0x04 | CTRL | RW | 0x0000_0004 | enables |
| 0x08 | STATUS | RO | 0x0000_0020 | loop state, synchronised to `pclk` |
| 0x0C | IRQ | W1C | 0x0000_0000 | interrupt events |
| 0x10 | IRQ_EN | RW | 0x0000_0000 | interrupt enables, same bits as IRQ |
| 0x14 | BAND | RW | 0x0000_0008 | coarse band when the search is off |
| 0x18 | ACQ_COEF | RW | 0x002B_2320 | acquisition word and H2 shifts |
| 0x1C | BB_COEF | RW | 0x6B58_9852 | H1 shifts, tracking units, gear A step, integrator preset |
| 0x20 | GEARS | RW | 0x00C8_C8C8 | time-out of each gear |
| 0x24 | REVERSALS | RW | 0x0010_1010 | decision reversals that advance each gear |
| 0x28 | LOCK_CFG | RW | 0x4020_0150 | lock and loss-of-lock rules |
| 0x2C | CODES | RO | 0x0000_0000 | snapshot of the loop's codes |
| 0x30 | INTEG | RO | 0x0000_0000 | H1 integrator from the same snapshot |

STATUS reads 0x0000_0020 after reset because the reset configuration is posted to the reference domain like any write, and stays pending until the reference runs.

#### CTRL

| Bits | Field | Function |
|---|---|---|
| 0 | ENABLE | runs the loop, and 0 holds the core in Start with the configured codes on the banks |
| 1 | BIAS_EN | bias and reference buffer on, independent of ENABLE |
| 2 | SEARCH_EN | binary band search at start, or BAND when 0 |
| 3 | RELOCK | fast relock from the configured band, word and integrator, starting in gear B |
| 4 | RECENTRE_EN | re-centring of the acquisition word in lock |

#### STATUS

| Bits | Field | Function |
|---|---|---|
| 0 | LOCK | lock flag |
| 1 | REF_LOST | no reference edge for eight divided-clock cycles |
| 2 | BAND_FAIL | the loop failed, in the band search, at start or with the DCO lost in operation (cause in FAIL_CAUSE) |
| 3 | DCO_DEAD | no divided-clock edges at start or in operation |
| 4 | GEAR_TIMEOUT | a gear ran out of its GEARS time, or tracking went twice LOCK_CFG.HOLD cycles without lock, and the loop went back to gear A (to acquisition when gear A timed out without reading the divided edge in the zero bin); or acquisition ran 1024 reference cycles without a handover |
| 5 | PENDING | the core has not yet acted on a posted write (taken it and, on an enable, cleared the flags of the last run) |
| 6 | SNAP_TIMEOUT | the last CODES read timed out |
| 7 | RUNNING | the core is enabled, which is ENABLE after the 16-cycle warm-up |
| 10:8 | FAIL_CAUSE | 0 none, 1 no DCO clock, 2 low end of the bands, 3 high end, 4 beyond the acquisition reach |
| 13:12 | TIMEOUT_GEAR | cause of the last time-out: 0 gear A, 1 gear B, 2 gear C or tracking without lock after it, 3 acquisition |
| 14 | RECENTRING | a re-centring ramp is moving the acquisition word |

BAND_FAIL, DCO_DEAD, GEAR_TIMEOUT and their causes are held until the loop starts again. Acquisition goes on after its time-out, and the time-out repeats every 1024 cycles while no handover comes.

#### IRQ and IRQ_EN

| Bit | Event |
|---|---|
| 0 | LOCK_CHANGE: `lock` rose or fell |
| 1 | REF_LOST rose |
| 2 | BAND_FAIL rose |
| 3 | GEAR_TIMEOUT: a gear or acquisition timed out, set again on every time-out |
| 4 | DCO_DEAD rose |

Write ones to IRQ to clear those bits. Reads clear nothing, and an event in the same cycle as the write is kept. `irq` is high while `IRQ & IRQ_EN` is not zero.

#### Loop settings

| Register | Bits | Field | Reset | Function |
|---|---|---|---|---|
| BAND | 3:0 | BAND | 8 | coarse band with SEARCH_EN clear |
| ACQ_COEF | 5:0 | WORD | 32 | acquisition word at start |
| ACQ_COEF | 10:8 | ALPHA | 3 | H2 alpha = 2^-ALPHA |
| ACQ_COEF | 13:12 | BETA | 2 | H2 beta = 2^BETA |
| ACQ_COEF | 21:16 | RATIO | 43 | K_acq/K_DAC with four fractional bits (43 is 2.6875) |
| BB_COEF | 3:0, 7:4, 11:8, 15:12 | ALPHA_A, ALPHA_B, ALPHA_C, ALPHA_T | 2, 5, 8, 9 | H1 integral shift in gears A, B, C and tracking |
| BB_COEF | 19:16 | UNITS | 8 | tracking units, 1 to 8 |
| BB_COEF | 22:20 | STEP_A | 5 | gear A step, 1 to 5 acquisition LSB |
| BB_COEF | 31:24 | INTEG | 0x6B | integrator preset, four integer DAC bits and four fractional |
| GEARS | 7:0, 15:8, 23:16 | A, B, C | 200 each | reference cycles a gear may take before its time-out |
| REVERSALS | 7:0, 15:8, 23:16 | A, B, C | 16 each | decision reversals that advance each gear; a count written under 8 is stored as 8 |
| LOCK_CFG | 8:0 | HOLD | 336 | reference cycles that the divided edge must stay in the TDC's range, with its code within two adjacent values, for lock |
| LOCK_CFG | 21:16 | RUN | 32 | longest run of equal decisions that still counts towards lock |
| LOCK_CFG | 30:24 | LOSS | 64 | run of equal decisions that declares loss of lock |

The reset values are the shipped settings, and the C driver's `trisco_default_config` writes the same words. Both are generated by `trisco/defaults.py` from `sw/trisco_defaults.toml`, which the loop model and the loop benches read as well. Gear A's step must exceed the handover residual at every corner, 15.8 MHz at slow, so it is 5 LSB (about 19.6 MHz at slow), and its integral shift of 2 keeps its time constant near 66 decisions. RECENTRE_EN is clear at reset and in the driver's defaults, because the re-centring trim bank is not built.

A gear counts reversals only while the divided edge reads in the TDC's range, its code stays within two adjacent values, its Johnson state stays within two adjacent values, and no run of equal decisions exceeds the gear's bound (4 in gears A and B, 6 in gear C). It advances once it has its count and this has held for 48 reference cycles in gears A and B and 72 in gear C. A code of +-3 is out of range, and so is a zero unless the edge came in through +-1 or the Johnson state read at the reference edge lies next to the divided edge. The divided edge is the retiming flop's output, one divide-by-4 period after `state3`, so the states next to it are 4 and 5. Keep HOLD at 336 or more. A slip whose runs stay within RUN moves the edge by at least 4.9 ps a cycle, which crosses two TDC steps at slow (1.58 ns) within 324 cycles, so a shorter window can lock on a slipping loop.

#### CODES and INTEG

| Register | Bits | Field |
|---|---|---|
| CODES | 3:0 | band |
| CODES | 9:4 | acquisition word |
| CODES | 13:10 | DAC code |
| CODES | 18:14 | re-centring units in use (0 to 16) |
| CODES | 20:19 | gear enables |
| CODES | 24:21 | tracking units |
| CODES | 27:25 | core state (0 Start, 1 acquisition, 2 to 4 gears A to C, 5 tracking, 6 band search, 7 failed) |
| CODES, INTEG | 31 | STALE: the snapshot timed out and the other bits are from the one before |
| INTEG | 17:0 | H1 integrator |

### Bus behaviour

Every access completes without wait states except a read of CODES. That read requests a snapshot from the reference domain and holds `pready` low until the codes arrive, or for 64 `pclk` cycles at most. On a time-out the read returns the previous snapshot with STALE set, and STATUS.SNAP_TIMEOUT is set, so a missing reference never hangs the bus. INTEG returns the integrator of the last CODES snapshot without a new request, so read CODES first.

`pslverr` is asserted for:

- an address outside the map, or one that is not word aligned,
- a write to ID, STATUS, CODES or INTEG,
- a write to BAND, ACQ_COEF, BB_COEF, GEARS, REVERSALS or LOCK_CFG while CTRL.ENABLE is set,
- a CTRL write that keeps ENABLE set and changes SEARCH_EN, RELOCK or RECENTRE_EN.

A refused write changes nothing. The core reads its settings without a handshake of its own, so they may only change while the loop is disabled. Clearing ENABLE and then writing settings is safe even while the first write is still pending, because the handshake delivers whole configuration words in order.

### Clock-domain crossings

| Path | From | To | Scheme |
|---|---|---|---|
| CTRL (except BIAS_EN) and the loop settings | `pclk` | `ref_clk` | toggle handshake with a held word, numbered 0 and 1 in turn |
| LOCK, RUNNING | `ref_clk` | `pclk` | registered in the reference domain, then two-flop synchronisers; LOCK clears at once with REF_LOST or the bias off |
| REF_LOST, RECENTRING | `div_clk`, `ref_clk` | `pclk` | two-flop synchronisers |
| BAND_FAIL, FAIL_CAUSE, DCO_DEAD, GEAR_TIMEOUT, TIMEOUT_GEAR, a count of time-outs, the number of the last word acted on | `ref_clk` | `pclk` | one word through a toggle handshake, sent whenever it changes; STATUS.PENDING until the number matches the last word posted |
| CODES, INTEG | `ref_clk` | `pclk` | request and acknowledge toggles with a 64-cycle time-out |
| `presetn` | | each domain | asserted asynchronously, released on the second edge of the domain's clock |

### Start-up

The reference buffer's AC coupling moves its output edge for about 100 ns after the reference appears, so the loop is held for 16 reference cycles after the bias is enabled before ENABLE reaches the core. The hold starts again whenever BIAS_EN has been cleared. `lock` falls at once when BIAS_EN is cleared, and on the first reference edge after a cleared ENABLE has crossed. With the bias off the reference and the DCO stop together, and the core's own watchdog could not see it.

With SEARCH_EN set, the loop first searches the coarse bank. Each band is counted over 32 reference cycles, divided edges and the Johnson state together, which resolves 12.5 MHz. The band found is compared with its closer neighbour, and the search takes 217 reference cycles.

Bring the loop up in this order, as the driver in `sw/` does:

1. Set CTRL.BIAS_EN alone.
2. Write the loop settings, clear IRQ and set IRQ_EN.
3. Set CTRL.ENABLE with SEARCH_EN and BIAS_EN.
4. Poll STATUS until PENDING clears. The core has then acted on the word, so the flags you read next are from this run. If PENDING stays set, the reference is absent, and the loop will start by itself once it arrives.
5. Poll STATUS until LOCK or BAND_FAIL is set, within a bounded number of polls.

When the reference is lost in lock, `lock` falls, REF_LOST and LOCK_CHANGE are set in IRQ, and the loop restarts from acquisition by itself once the reference is back. If lock has not returned within your poll bound, clear ENABLE and set it again, as `trisco_recover` does, so that the loop starts over with a band search. A failed band search leaves BAND_FAIL with its cause. Clear ENABLE and wait for PENDING to clear before you change the settings and try again, for example with SEARCH_EN clear and a stored band, as the driver test does. A loop in the failed state restarts only if it sees ENABLE low.

### C driver

`sw/trisco_regs.h` gives the offsets, fields and masks, and `sw/trisco_driver.c` the bring-up driver. The driver reaches the registers through a `struct trisco_bus` of read, write and pause functions that your platform supplies, and every wait is a bounded number of polls.

| Function | Action |
|---|---|
| `trisco_open` | checks ID |
| `trisco_power_up` | the start-up sequence above, returning `TRISCO_OK`, `TRISCO_ERR_NO_REF`, `TRISCO_ERR_BAND_FAIL` (cause in `fail_cause`, loop left disabled with the bias on) or `TRISCO_ERR_NO_LOCK` |
| `trisco_locked` | reads STATUS.LOCK |
| `trisco_read_codes` | reads CODES and INTEG, and returns `TRISCO_ERR_STALE` after a snapshot time-out |
| `trisco_service_irq` | reads IRQ, clears the bits it read and returns them |
| `trisco_recover` | waits for the reference and for lock, then powers up once more if lock does not return |
| `trisco_disable` | clears ENABLE and keeps the bias on |

### Verification

The `logic` bench (`python3 -m trisco.logic`) runs five parts:

- a reset test in Icarus Verilog, which counts output bits (and `prdata` of every address) that are unknown in reset without clocks, after release with every clock running, and after release with `pclk` alone,
- a crossing testbench in Icarus Verilog of the toggle and snapshot handshakes alone,
- the core testbench in Icarus Verilog (`tests/logic/trisco_core_tb.sv`, also `make logic-test`), counted as one case whose failed checks add to `logic.failures`,
- a self-checking testbench of the whole logic, RTL core included, closed around the real-number loop model of `model/sv` and built with Verilator, run once with each of the hand-written typical, slow and fast model parameter files of `tests/cases`,
- the C driver, linked into the same build and driving the bus through a DPI function called on every `pclk` edge, run with the same three files.

`make logic-lint`, which `make logic-test` runs first, reads the RTL into Yosys and fails on any latch or combinational loop. The five crossing cases and the core testbench run once and the sixteen model cases three times, so the bench counts 54 cases.

The core testbench drives the core alone with forced TDC codes and decisions, or with a TDC read from its own divided clock (a mid-tread code that reads zero with no line beyond 3.5 steps). Its checks on lock and gear qualification are:

| Check | Result |
|---|---|
| tracking 13 MHz off, runs of 4, TDC step 0.5 ns | no lock, longest lock count 25, back to gear A after 672 cycles; gear B does not advance in 2000 cycles |
| tracking 2 MHz off, runs of 25, TDC step 0.79 ns | no lock, longest lock count 207, back to gear A after 672 cycles; gear B does not advance in 2000 cycles |
| divided edge held 0.1 ns after the reference, code 0 from the start | gears B and C advance and lock rises, with no code of +-1 before |
| divided edge held 4 ns out, code 0 with no line | gear B does not advance, and in tracking lock does not rise |
| alternating decisions, edge held | gears A, B and C leave after 49, 49 and 73 cycles |
| a window of -1 to 0 followed by +3, and -2 to -1 followed by +2 | read as spread in the lock detector and the sequencer |
| band search ending on another band than BAND | the bank changes once from the last measurement into acquisition |

| Case | What it checks |
|---|---|
| `words_to_faster_clock`, `words_to_slower_clock` | 40 configuration words posted at 50 and 137 MHz into 137 and 27 MHz: no word received that was never sent, and the last one lands |
| `snapshot_fresh` | ten snapshots, each captured after its request |
| `snapshot_without_source_clock` | a timeout with the reference-side clock stopped, then a fresh answer once it runs |
| `snapshot_late_answer` | a first request that times out and is answered late, over 16 clock periods: the next request never takes that answer |
| `power_up_lock` | reset values, lock from reset with the band search, lock interrupt, CODES and INTEG |
| `reference_lost_in_lock` | lock falls, REF_LOST and its interrupt, W1C clears only the bits written, CODES times out with STALE, relock when the reference returns |
| `band_search_fails` | every band offset 80 MHz beyond the acquisition reach, on the side that keeps the search within the model's fitted span: BAND_FAIL at that end of the bands, interrupt, no lock |
| `retry_after_band_fail` | after the failed search, a disable, BAND 7 and an enable with the search off: the first STATUS read without PENDING has BAND_FAIL clear, and the loop locks |
| `dco_dead_in_lock` | divider and latch frozen in lock: DCO_DEAD and its interrupt, lock low |
| `ctrl_write_without_reference` | CTRL written with the reference stopped: bus answers, PENDING held, loop starts and locks once the reference returns |
| `gear_timeout` | a relock in gear B from stored codes with an offset of eight gear B steps: GEAR_TIMEOUT in gear B and its interrupt, and the interrupt again on the next time-out |
| `bias_off_in_lock` | lock falls at once with the bias, and returns with it |
| `settings_and_errors` | reset values, field widths, `pslverr` on unmapped, misaligned and read-only addresses, and on settings written while the loop runs |
| `settings_reach_core` | every loop setting written over APB arrives at the core's inputs in its own field |
| `configured_band` | lock from BAND with the search off |
| `fast_relock` | CODES and INTEG read in lock, written back as BAND, the acquisition word and the integrator preset, then RELOCK after 0, 7, 19, 41 and 83 extra `pclk` cycles in Start: lock again each time within the specification's 15 us without a search |
| `relock_next_to_edge` | a relock from stored codes with the divided edge moved to 0.1 and 0.2 ns either side of the reference, where the Johnson state changes: the edge placed within 0.05 ns, the state next to the edge as expected, and lock again within 15 us |
| `warm_up_after_bias` | the loop is held for 16 reference cycles after the bias comes on |
| `status_from_flops` | over the whole run, LOCK and RUNNING reach their synchronisers one reference edge after their sources, as from flops, except where their clear acted (a combinational path fails it in 30 cycles) |
| `lock_within_bound` | over the whole run, `lock` is never high with the DCO phase more than a quarter cycle from the decision point |

The driver's run covers power-up and lock, a lost reference with recovery, a reference that does not return, a band search that cannot succeed followed by a retry at band 7 with the search off that must lock, power-up without a reference and a DCO that stops in lock.

| Figure | Value | Limit |
|---|---|---|
| `logic.failures` | 0 | 0 |
| `logic.cases` | 54 | at least 6 |
| `logic.reset_unknown` | 0 | 0 |
| `logic.driver_failures` | 0 | 0 |

The figures are from bench `logic` in CI aeefa25 (the bench has no corners). The slowest of the fifteen fast relocks took 6.04 us. The figures are from the RTL and the loop model, not from transistors. The planted fault `irq_clear_all` makes a write to IRQ clear every bit, and the testbench catches it (3 failed checks in that CI run).

## What was run and what was not

Every figure above is simulated, from ngspice on the kit's models, from the loop model, or from OpenROAD and OpenSTA on the routed logic, and each names its run. The DCO core and coarse bank are extracted layouts (capacitance only, no wire resistance, and DRC without the antenna and density rules), and every other analog block is a schematic with estimated wire loads, so the whole IP's area is not given.

Random jitter and phase noise are estimates from the noise budget at typical only. Its DCO decks load each tank node with 20 fF in place of the sampler, `cml2cmos` and `cml_buf` and leave out the divider and the output path, so their DCO runs about 1 % faster than the model bench's. The budget leaves out the DCO tail's noise, the StrongArm's noise after its preamplifier and the reference buffer's later inverters, and takes the external reference at an assumed floor. The loop model's bang-bang bandwidth still uses a typed-in sampler noise of 0.3 ps, not the budget's figures. The model's agreement with the transistors is not measured, because the `cycles` bench does not yet compare its runs with the SystemVerilog model. Mismatch was run for the sampler only.

The whole transistor loop runs only as `make loop`, last at typical on commit 41e747b, before the two repairs of gear A's time-out and clipped step, which act only outside gear B. The behavioural normal start (`make settle`) does not reach tracking in three recorded attempts. `make crossings`, `make rail`, `make gear-steps`, `make pushing`, `make ref-path` and `make settle` were last run on the schematic DCO, and of the crossings only the `dco` bench was run again on the drawn cells. The re-centring trim bank is in the logic and the model, not in the schematics, so the shipped settings leave re-centring off.

The routed logic's gate-level run (`make gls`) fails under Verilator, where the netlist never reports RUNNING, while the same netlist passes the Icarus reset test. Its cause is not found, so the routed netlist's function is not checked by simulation, and no equivalence proof between it and the RTL was run. The logic's power assumes an input activity and was not taken from a simulation's switching. Every open item, with its figure, is listed in `signoff/pending`.
