# DAC filter pole low, and lower when slow and cold

The first DAC testbench run at typical measured the output pole at 2.2 MHz against the 3 MHz target, with a 40 kohm filter resistor and 1.0 pF. After the resistor was cut to 22 kohm the pole read 2.9 MHz at typical, but a run at the slow process and -40 C (1.14 V) gave 0.8 MHz.

The pass-gate tree (four gates in series) and the string's own resistance at mid-scale were left out of the first sizing. When slow and cold, both devices of each pass gate are close to threshold at mid-scale (the NMOS sees 1.14 V less about 0.6 V, the PMOS about 0.6 V), so the tree alone reached about 160 kohm.

The pass gates were widened eight times (8 um NMOS, 16 um PMOS) and the filter resistor set to 36 kohm. The pole for a step from code 4 to code 11 is now 2.9 MHz at typical, 2.4 MHz at slow, 3.7 MHz at fast, 1.9 MHz slow and cold, and 3.6 MHz fast and hot at 1.14 V.
