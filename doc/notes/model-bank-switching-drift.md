# DCO gains taken inside one run read the rail sag, not the bank

The model bench first stepped every bank inside one transient of the DCO at its operating point (real bias block, DAC and next-stage loads), with windows of 1.6 ns between steps. After the acquisition word went from 36 to 28 the DCO frequency recovered by 2.3 MHz over the next 3 ns, and the two windows of one word differed by that much, so the acquisition LSB read 2.1 MHz at typical. The banks' drivers and bias nodes hang on `vctl`, whose source impedance is tens of kilohms, and every switching bit sags it (the amended plan's M1). Gear and tracking steps toggled in the same way drifted by 0.2 to 1 MHz, as large as the gear C step and six times the whole tracking bank.

Every gain is now the difference between two runs that hold their setting from the operating point and are measured in the same window after the same start-up (4.0 to 5.5 ns). The window's frequency then repeats to about 5 kHz. The switching sag itself is a property of the present bank drivers on `vctl`, and goes with the `vdrv` rail.
