# Coarse bank layout: split unit nodes, resistor pads and the open switch

The first layout of `dco_bank_coarse` drew every unit with its own switch nodes. LVS refused it with 30 capacitors, 30 resistors and 23 transistors in the layout against 8, 8 and 12 in the schematic, because the schematic draws each bit as one device of m units on shared nets (`p3`, `n3` and so on). The units of a bit are now joined on Metal4 under the bottom plates, and LVS matches.

The kit deck then reported 30 Metal2 areas under 0.144 um² (M2.d). They were the lower heads of the bias resistors, where the generator leaves a 0.36 um by 0.37 um Metal2 pad and no line widens it. A 0.4 um square of Metal2 is now drawn over each of them.

With the generator's default vias (full height on every finger), the extraction put 13 fF across each open switch, because the drain and source Metal2 columns faced each other over the whole finger. Drain vias now sit on the upper half of the fingers and source vias on the lower half (`viadrn -40 viasrc +40`), which brings it to 7.6 fF a unit.

The vss and vctl risers first ran from the axis up to the rails only, so they passed under the `outp` bus and not the `outn` bus, and `outp` carried 1.4 fF more. The risers now also run below the axis, past the `outn` bus. Both tank nodes now read 40.8 fF of wiring capacitance.

Magic writes `rppd` without EXTBlock (111/0), so the script adds it over every resistor as a mask hint of the top cell (`MASKHINTS_EXTBLOCK`).
