# DCO pushing with the real bias block is six times the budget

The model bench runs the DCO from the real bias block, with the core, bias and DAC on one supply and the fine bank's drivers and every code level on another. Raising the first supply by 20 mV moved the DCO by -1.83 MHz at typical, so the pushing through the core, bias and DAC is -91 MHz/V, while the drivers and code levels add only -0.14 MHz/V. The `make pushing` bench, with an ideal tail reference and an ideal 0.95 V `vctl`, gives -12.3 MHz/V at the same word, and the budget is 15 MHz/V. `vfine` rose by 5.5 mV in the same run (0.28 V/V, about +12 MHz/V through the vfine varactor), so most of the pushing comes through the tail current and `vctl` that the bias block derives from vdd.

At a 10 mV, 10 MHz ripple this alone is about 9 ps peak-to-peak of open-loop phase, against the 4 ps row. The fix belongs to the bias block (supply rejection of the tail reference and `vctl`) and is not made here. The model takes the measured figure, so `supply_jitter` shows it.

The figure above is a static one. Under a 10 MHz ripple the filtered rails pass little of it, and the model bench's ripple pair gives 17 to 29 MHz/V at the three corners, of which about -14 MHz/V at typical follows the supply at once (see the note on static supply steps).
