# Gear steps sat half a step below the gear-off frequency

The gear and tracking varactors were driven by a NAND of their enable and `early`. An early decision switched the varactor on, and a late decision left it as with its gear off, so the mean frequency in a gear sat half a step below the frequency that the loop held before the gear. Every gear change then left half the difference of the two steps as a frequency error.

The `gear_steps` bench (`make gear-steps`) shows this. It runs the DCO at the loop deck's band and word (9 and 39 at typical) with the real bias, rails and next-stage loads, and alternates early and late decisions every 10 ns. Gear B, gear C and the default eight tracking units follow each other for four decisions each. A second run from the same start keeps every gear off, and each decision period's mean frequency is taken against that run's over the same window, so the start-up drift cancels. The means come from the tank's phase at the period bounds, so every switching transient is counted.

With the former fine bank (netlists of commit f6b820b, run folder `build/run/gear_steps-before-typ`) the bench gave these figures at typical:

| Gear | Step | Mean offset | Offset as a share of the step |
|---|---|---|---|
| B | 1.167 MHz | -0.592 MHz | -50.7 % |
| C | 218.3 kHz | -116.3 kHz | -53.3 % |
| Tracking, 8 units | 98.0 kHz | -50.5 kHz | -51.5 % |

## Fix

Every gear varactor and every tracking unit is now split into two halves. A NAND of enable and `early` drives one half, which is off while the gear is off, as before. A NOR of `early` and the inverted enable drives the other, which is held on while the gear is off. The bank therefore rests at about half its capacitance. In gear, both halves follow the latch, so an early decision moves the DCO down by about half the step and a late decision up by as much. Both gates run from `vdrv`, and `vctl` keeps its static loads only.

The halves were sized with a short deck that drives the bank from ideal tank sources at the DCO's swing and reads the capacitance from the fundamental current in each state (scratch runs in `build/run/sizing`). Halving every width did not halve the step. Two 0.485 um halves of gear B gave 1.59 MHz, because part of each device's switched capacitance does not scale with width, so the gear B halves are 0.2 um wide. Two equal halves behind the gear C divider gave an offset of +7.9 % of the step, because the divider passes a fall of its bottom capacitance to the tank more strongly than an equal rise. The gear C half that is held on is therefore 0.7 um wide and the one that follows the NAND 1.0 um. The tracking halves are 0.15 um wide, half of the former 0.3 um units.

With these sizes and the gates as drawn (run folder `build/run/make/gear_steps-typ`) the bench gave:

| Gear | Step | Mean offset | Offset as a share of the step |
|---|---|---|---|
| B | 1.160 MHz | +1.4 kHz | +0.12 % |
| C | 226.0 kHz | +3.4 kHz | +1.5 % |
| Tracking, 8 units | 94.8 kHz | +4.4 kHz | +4.6 % |

Every offset is within the 10 % of the step that the bench allows, and each step is within 4 % of its former value. The tracking units remain the least centred (early -42 kHz, late +52 kHz against the gear-off run), for the same divider reason as gear C. They are already at the kit's minimum width, so a wider NAND half would be the way to centre them. The frequency with every gear off fell by 0.86 MHz at band 9 and word 39, from 3.20246 to 3.20161 GHz in the first decision period of the held runs.

The first version inverted the enable inside the kit's `sg13g2_nor2b_1`. With it the dco bench's gain run at typical stopped with "timestep too small" at `xdco.xacq.acqb0`, 150 ps after `early` rose with all 15 tracking units enabled (`signoff sim signoff/trisco.toml dco --corner typ`). A 5 ns copy of that run (`build/run/repro`) stopped at the same point, passed with `method=gear`, and passed with the trapezoidal method once each `nor2b` was replaced by an inverter and an `sg13g2_nor2_1`, which the schematic now uses. With the `nor2b` gates the gear_steps bench had given 1.160 MHz and +0.13 % for gear B, 227.5 kHz and +1.4 % for gear C, and 94.3 kHz and +4.9 % for the tracking units (run folder `build/run/gear_steps-half2-nor2b-typ`). With the gates as drawn, the dco bench at typical gave 2.800 to 3.574 GHz, 567 % of least band overlap, 1.202 MHz for gear B, 235.0 kHz for gear C and 13.16 kHz a tracking unit over all 15 units.

The held halves add only leakage to `vdrv`, and in gear both halves switch the charge that one full device switched before. The rail bench at typical (`make rail`, run folder `build/run/make/rail-typ`, with the `nor2b` gates) gave a `vdrv` movement of -0.46 mV with gears B and C and eight tracking units alternating, recovery within 8.6 ns, and 1/49 of a 10 MHz vdd ripple, against 1 mV, 50 ns and 1/30.

The cycles bench at typical (`signoff sim signoff/trisco.toml cycles --corner typ`) gave no count error, every correction against the error (difference from 109.4 to 75.9 ps over the ten cycles) and 15.44 mW of analog power. Its presets come from runs with the logic in reset, which now measure the frequency at the centre of the gear's steps, so the preset code needed no change.

All figures are from transistor-level runs of the schematic netlists at typical.
