# Slow bias nodes corrupted the fine-gain measurement

The first dco bench measured the tracking units and the gears inside one run by comparing windows with early low and high. At typical the tracking unit came out at 87 kHz, then 22 kHz once the windows were placed on both sides of each step. A 40 ns run with fixed codes showed the frequency drifting by about 2 MHz after start-up.

The off-state nodes of the coarse bank (20 kohm to up to 0.7 pF) and the gate of the AC-coupled vfine varactor (20 kohm to 0.7 pF) settle with time constants of about 14 ns. Their DC level shifts when the oscillation starts, and vctl follows with its own 10 ns decoupling.

The coarse bank bias resistors are now scaled with the bit weight, so every bit settles in about 2 ns, and the vfine gate resistor is 5 kohm. The bench also repeats the gain run with early held low and takes each step as the difference between the two runs in the same window, so the remaining drift cancels.
