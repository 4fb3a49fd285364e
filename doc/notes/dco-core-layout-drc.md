# DCO core layout against the kit's DRC deck

The first drawn core (`layout/dco_core.tcl`) matched the schematic but failed five rules of the kit's KLayout deck. Each came from a generator setting or a kit limit, not from the floorplan.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| pSD.i, pSD.j | 100, 160 | With `guard 1` and the gate contacted at one end only (`botc 0`), Magic's MOS generator puts the guard ring's implant within 0.3 um of the open gate end. | Gates are contacted at both ends (`topc 1 botc 1`), which also halves the gate resistance. |
| M2.b | 102 | On the 0.5 um PMOS, full source and drain via cover brings the Metal2 fingers within 0.105 um of the gate bars. | `viasrc 85 viadrn 85` on the tail PMOS. |
| M3.e | 6 | Metal3 bars 0.24 um wide or more need 0.24 um spacing, not 0.21 um. | Bars are 0.4 um wide and 0.45 um apart, which also lowers the tank-to-ground coupling. |
| MIM.g | 1 | One MIM may not exceed 5625 um2, and C2 was 80 um x 80 um. Magic's `cap_cmim` generator also stops at 30 um unless `wmax` and `lmax` are raised. | C2 is four 40 um x 40 um units (`m=4`) in the schematic and layout. The area is the same, and the longer perimeter adds about 0.6 % to the 9.6 pF. |
| MIM.e | 1 | A TopMetal1 strip that crosses a MIM edge leaves an edge closer than 0.6 um to the MIM. | TopMetal1 covers each capacitor's whole outline, and the wire joins that sheet outside the MIM. |

Magic also writes the rppd without its EXTBlock (111/0). The script writes a one-rectangle GDS cell with that block and reads it back after `gds readonly true`, so the layer survives `gds write`.

## Tank wiring capacitance

With 1 um strips at 2.6 um pitch and 0.7 um bars, Magic found 77 fF from outp to outn and 114 fF from each tank node to ground. Six 0.6 um strips per column and the narrower bars brought that to 58 fF and 104 fF. An extraction of one 40-finger part splits these figures.

| Share | outp to outn | Tank node to ground |
|---|---|---|
| Fingers as the generator draws them | 18 fF | 81 fF |
| Source, drain and gate bars on Metal3 | 11 fF | 16 fF |
| Strips, bands, crossover and C3 plates | 29 fF | 7 fF |

The last row is mostly the rising tank strips where they pass under the lower Metal5 band and its C3 units, which belong to the other net, and the C3 plates outside the MIM (1.2 fF a unit). Stacked bands always leave one net's strips under the other's band. Bands placed side by side would need each column's strips grouped by net, which puts a few ohms of Metal3 in series with the drains.
