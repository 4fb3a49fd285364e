# Extracted DCO netlists: fingers, resistor pieces and floating bodies

Magic extracts every finger of a multi-finger transistor as a device of its own, with `ng=1` and its own junction areas. The drawn core and coarse bank came out as 576 transistors where the schematics have 8. Simulated that way, the DCO ran 2.4 times slower and well below the same layout extracted with its fingers merged.

## Failure

The first DCO run on the drawn cells, `signoff sim signoff/dco.toml dco --corner typ` on the per-finger extraction, took about 2.5 minutes a band where the schematic took under one, and gave 2.718 GHz at band 0 and word 0. The swing deck (`benches/dco_swing.sp`, typical, band 8, word 32, run with `python3 -m trisco.bench` in scratch work trees whose drawn-cell netlists were swapped by hand) gave these figures on three netlists of the same cells:

| Netlist | Frequency (GHz) | Swing (V) | Run (CPU min) |
|---|---|---|---|
| Schematic | 3.139 | 0.886 | 0.16 |
| Extracted, fingers merged | 3.046 | 0.869 | 0.21 |
| Extracted, one device a finger | 2.970 | 0.851 | 0.38 |

## Cause

The kit's PSP model divides its outer-fringe capacitance by the finger count (`cfrw` over `ng` in the kit's parameter file), so it expects a multi-finger device as one instance with `ng` set. Its model file also says that junction areas given from outside must be adjusted for `ng` by the extractor. Whether the kit's own KLayout LVS writes one instance with `ng` was not checked. A finger given as a device of its own carries a whole device's fringe. In scratch AC runs (not committed) at 0.6 V on drain and gate and 3.2 GHz, 80 fingers of 2 um read 108.5 fF on the drain as 80 devices and 76.4 fF as one device of `ng=80` with the same summed junction areas and perimeters (96.9 fF from the schematic's instance, whose `pre_layout=1` adds the overlap that the extraction replaces with drawn wiring).

## Fix

`make extracted` takes Magic's extraction from `signoff extract` and merges it into whole devices (`trisco/merge.py`). Fingers that share model, gate, bulk, length and both channel nodes become one transistor, with width, junction areas and perimeters summed and `ng` counting the fingers. Both configurations sign off on these netlists through their `extracted` keys, and the benches run outside signoff take them too.

Merging the fingers alone left the coarse bank 3.5 times slower than its schematic in a 12.7 ns band run at typical (102.8 s against 29.2 s, with the same 2182 time points). The runs below are scratch copies of one band run of the `dco` bench's deck with each netlist (not committed). Two more parts of the extraction caused that.

| Netlist of the coarse bank | Band run (s) |
|---|---|
| Schematic | 29.2 |
| Extracted, fingers merged | 102.8 |
| Fingers and resistor pieces merged | 106.1 |
| Without the 150 floating resistor bodies | 39.4 |
| Fingers and resistor pieces merged, bodies taken out by the star-mesh transform | 33.2 |

- Each 38 um bias resistor is drawn as five 7.6 um pieces, and each piece is an instance of the kit's r3_cmc model with its own thermal node. Pieces in series (a joint that nothing else touches) are joined into one resistor, and equal resistors between the same nodes into one with `m` copies, 150 pieces into 8 resistors as in the schematic. Each capacitor on a joint goes half to either end. The joined resistor has two contact heads where the pieces had ten, about 0.56 kohm (3 %) less.
- Magic leaves each resistor's body as a node tied to ground through 1e15 ohm with only wiring capacitors on it. These nodes cost most of the time. Each is taken out by the star-mesh transform, which keeps the capacitance between the remaining nodes unchanged at every frequency.

The merged bank carries 582.8 fF of wiring against Magic's 725.8 fF, and the core 500.2 fF against 506.8 fF.

The merged tank sat about 3 % below the schematic's at band 8 and word 32, from 110 fF of drawn wiring across the core's tank and a coarse bank whose open switches carry 7.6 fF of wiring a unit between their sides. The fixed tank capacitor (C3 and C4) went from four 11 um units (0.73 pF differential) to four 9 um units (0.49 pF). The size came from the lowest bands of the 11 um run, whose coarse step (about 20 MHz) is well below the bank's mean step at the top, so the range moved up further than aimed. The `dco` bench on the extracted cells (`make -j3 presets`, commit c24cb7a) then gave these figures.

| Corner | fmin (GHz) | fmax (GHz) | Least overlap (%) | K band (MHz) | K word (MHz) | Code for 3.2 GHz |
|---|---|---|---|---|---|---|
| typ | 2.920 | 3.726 | 621 | 31.5 | 4.15 | band 6, word 30 |
| slow | 2.840 | 3.659 | 473 | 33.7 | 3.91 | band 8, word 33 |
| fast | 2.974 | 3.789 | 917 | 29.0 | 4.64 | band 4, word 29 |

The bottom of the range at fast is 146 MHz inside its 3.12 GHz limit and the top at slow 379 MHz inside its 3.28 GHz limit. Four 10 um units should centre the range better (an estimate from the lowest bands of an unfinished 10 um run), but 3.2 GHz already sits four or more bands from either end at every corner, so the 9 um units stay.
