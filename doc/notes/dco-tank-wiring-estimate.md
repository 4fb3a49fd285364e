# Tank wiring outside the drawn cells

When the DCO core and coarse bank were drawn, the 12 fF a side and the 5 fF centre-tap load of the DCO level were removed, because the cells' extraction holds their own wiring. The routes between the cells and to everything outside them were then in no netlist: core to bank, the coil's leads and centre tap, and the taps to the undrawn acquisition and fine banks, the sampler, `cml2cmos` and `cml_buf`. The design review (Review of the third landing, Q5) put 12 fF a side alone at -0.18 %, about 6 MHz.

These routes are now estimated in `spice/dco_wiring.sp`, one subcircuit that both the DCO level and the model's DCO deck instantiate. Each capacitor is one route, so a route can be removed when the block that holds it is drawn.

## Floorplan

Coordinates are in the core's own frame (um). The core spans x -26.0 to 113.4 and y -56.0 to 26.4, with `outp` at x -13.3, `outn` at x 13.3 and `ct` at x 55 on its top edge.

- The coil sits above the core on its axis, with its lower edge 40 um above the core's top edge to keep its field off the core, and its ports 26.6 um apart over the core's pins. Its centre tap is taken on the inner turn of a two-turn coil, on the port side, and leaves under the outer turn on the axis.
- The coarse bank stands to the left of the core, 16 um from it and turned by 180 degrees, so that its tank end (the largest bit) faces the core and its `outn` bus lies above its `outp` bus. The pair leaves the pins upwards, runs west above the core's top-left corner and drops beside the core to the bank's buses, with `outn` on the outer track. The pair is matched at the longer side's 100 um, and `outn` crosses the `outp` coil lead on Metal5.
- The acquisition bank (about 40 um by 25 um for its 63 varactor units a side) sits below the coarse bank's tank end, and the fine bank (about 60 um by 45 um) below it. The pair runs down the same gap to both.
- The sampler, `cml2cmos` and `cml_buf` sit in a row above the coarse bank, about 30 um from the coil's corner, fed by a pair that continues west over the bank, with an 8 um drop into each input.
- The centre tap runs from the coil down the axis to 14 um above the core, then east to the `ct` pin. It crosses the `outn` coil lead, and that crossing (about 1 fF from `outn` to `ct`) is left out to keep both sides equal.

## Sizing

Each load is the route's length times a capacitance per length from Magic's extraction of 100 um test lines with the kit's nominal rules (the `ngspice()` style of the kit's Magic extraction file), in scratch runs under `build/`. The rules' own area and fringe figures for TopMetal1 (5.649 aF/um2 and 37.383 aF/um an edge) give the single 3 um line within 0.1 %.

| Line | To vss (fF/um) | outp to outn (fF/um) |
|---|---|---|
| TopMetal1, 3 um, alone | 0.094 | |
| TopMetal1, 5 um, alone | 0.107 | |
| TopMetal1, 3 um, pair 5 um apart | 0.069 each | 0.030 |
| Metal5, 2 um, alone | 0.070 | |
| Metal5, 2 um, pair 3 um apart | 0.050 each | 0.018 |

| Route | Length a side (um) | Layer | Each side to vss (fF) | outp to outn (fF) |
|---|---|---|---|---|
| Coil leads | 40 | TopMetal1, 5 um | 4.3 | |
| Core pins to coarse bank | 100, 65 of it paired | TopMetal1, 3 um | 7.8 | 2.0, and 1.4 at the crossover |
| Down to the acquisition and fine banks | 80, paired | TopMetal1, 3 um | 5.5 | 2.4 |
| Acquisition bank's buses | 40 | TopMetal1, 3 um | 3.8 | |
| Fine bank's buses | 60 | TopMetal1, 3 um | 5.6 | |
| Feed to the sampler, `cml2cmos` and `cml_buf` | 80 paired, and 3 drops of 8 | Metal5, 2 um | 5.7 | 1.4 |
| Centre tap, coil to `ct` | 110 | TopMetal1, 3 um | 10.3 (`ct`) | |

Each tank node carries 32.7 fF to vss and 7.2 fF to the other node, about 47 fF a side in the differential mode, against the former 12 fF. The buses inside the acquisition and fine banks belong to those banks and leave with their estimate when they are drawn. Wire resistance is not modelled, as in the extraction.

## Effect

The `dco` bench on the extracted core and coarse bank (`make -j3 presets`, commit 141d6e8, branch dco19) against the same bench before the estimate (`make -j3 presets` on commit c24cb7a, whose figures CI ba29f54 repeated):

| Corner | fmin (GHz) | fmax (GHz) | Least overlap (%) | K band (MHz) | K word (MHz) | Code for 3.2 GHz |
|---|---|---|---|---|---|---|
| typ, before | 2.920 | 3.726 | 621 | 31.5 | 4.15 | band 6, word 30 |
| typ, with the estimate | 2.902 | 3.689 | 624 | 30.9 | 4.16 | band 7, word 29 |
| slow, before | 2.840 | 3.659 | 473 | 33.7 | 3.91 | band 8, word 33 |
| slow, with the estimate | 2.822 | 3.625 | 474 | 32.1 | 3.91 | band 9, word 30 |
| fast, before | 2.974 | 3.789 | 917 | 29.0 | 4.64 | band 4, word 29 |
| fast, with the estimate | 2.955 | 3.751 | 903 | 28.4 | 4.55 | band 4, word 34 |

The range moves down by 0.6 % at its bottom and 1.0 % at its top. At typical the former code (band 6, word 30) now runs at about 3.177 GHz on the band sweep, 23 MHz (0.7 %) lower. Every range row still holds: fmin is at most 3.12 GHz with 165 MHz or more to spare (fast), fmax at least 3.28 GHz with 345 MHz or more (slow), and every overlap is far above 20 %.

At fast the bench first stopped in its second gain run with "timestep too small" (see the note on the DCO bench's stop at fast on the early edge), after its range and band sweep had run, and `signoff sim` of the `dco` bench at fast stopped at the same point in both configurations. The fast figures above were first taken from that run's own log, by the bench's own rules. Once the bench drove `early` as the chip does, `make -j3 presets` and `signoff sim` in both configurations ran through at fast (commit 088d416) and gave the same figures.

The loop deck's codes, each word raised by 5 MHz over the bench's code, were written by the presets module's own functions, from the typical and slow logs and from the fast figures above, because `make presets` stopped without a fast log. The complete run of commit 088d416 wrote the same codes. The tuning plot was redrawn from the typical run.

| Corner | Loop deck, before (commit 024ee24) | Loop deck, with the estimate |
|---|---|---|
| typ | band 6, word 31 | band 7, word 30 |
| slow | band 8, word 34 | band 9, word 31 |
| fast | band 4, word 30 | band 4, word 35 |

The behavioural normal start (`make settle`) now starts at band 7 and word 35, six words above the typical code, and was not run. The `presets` run took 7.8 minutes of wall time and 22.5 CPU-minutes on three cores.
