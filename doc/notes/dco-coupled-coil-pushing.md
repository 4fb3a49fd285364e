# Pushing rose when the coil halves were coupled

The coil model was changed from two uncoupled 0.75 nH halves to two coupled halves of 0.46875 nH with k = 0.6. The differential inductance stays 1.5 nH and the Q stays 10 at 3.2 GHz (an AC run of the coil alone gave 1.500 nH at 100 MHz and Q 9.9 at 3.2 GHz with its substrate capacitors). The common-mode inductance seen at the centre tap, L_half (1 - k) / 2, fell from 0.375 nH to 0.094 nH. A figure of 0.15 nH follows only if the half inductance is kept at 0.75 nH, which would raise the differential inductance to 2.4 nH. Keeping 1.5 nH with 0.15 nH at the centre tap would need k of about 0.43.

With the coupled coil and the old 1 pF centre-tap capacitor (26 um by 26 um), `make pushing` gave these figures, all capacitance out and all in:

| Corner | Uncoupled coil, 1 pF (MHz/V) | Coupled coil, 1 pF (MHz/V) | Coupled coil, 9.6 pF (MHz/V) |
|---|---|---|---|
| typ | -12.3 / +0.2 | -20.7 / -2.7 | -4.6 / -2.2 |
| slow | -12.0 / +9.2 | -24.8 / +5.7 | -5.7 / +2.0 |
| fast | -13.9 / -3.0 | -17.7 / -5.3 | -4.5 / -3.7 |

The all-out word at slow was then 65 % over the 15 MHz/V pushing budget. The only change was the common-mode path at the centre tap, whose inductance fell by a factor of four, so the 2f0 voltage on the tail drain changed. How that turns into frequency was not isolated.

The centre-tap capacitor was swept with the pushing bench (typ and slow, all capacitance out):

| Capacitor side (um) | About (pF) | typ (MHz/V) | slow (MHz/V) |
|---|---|---|---|
| 10 | 0.15 | -15.6 | -20.4 |
| 26 | 1.0 | -20.7 | -24.8 |
| 40 | 2.4 | -15.6 | -17.1 |
| 52 | 4.1 | -10.4 | -11.3 |
| 66 | 6.5 | -6.8 | -7.7 |
| 80 | 9.6 | -4.6 | -5.7 |

The capacitor is now 80 um by 80 um (9.6 pF), which gives the last column of the first table. The pushing bench still loads the tank with 20 fF a side. It carries only common mode, but it still moved the loaded dco bench at typical: the swing rose from 0.845 to 0.865 V, the range widened from 2.825 to 3.564 GHz to 2.800 to 3.575 GHz, and the acquisition gain rose from 3.74 to 4.10 MHz a code. Every range row stays met at the three corners.
