# cml2cmos swing collapse above 4 GHz at the slow corner

The first input buffer had a self-biased first stage of 2 um NMOS and 4 um PMOS, with 2 um and 4 um inverters behind it. In a prototype sweep at the slow corner (ss, 1.14 V, 105 C) with 0.5 V peak differential input through 150 ohm a side, the chain divided correctly at 3.6 and 4.0 GHz but not at 4.4 GHz. There the buffer output swung only from 0 to 0.7 V and the first TSPC stage stopped toggling, so the margin above the 3.6 GHz requirement was about 0.5 GHz.

A sizing run at 4.4 GHz (slow) showed that the first stage sets the limit. Widening the later stages alone made the swing worse, because their input capacitance loads the first stage, while a 3 um or 4 um first stage restored a rail-to-rail output.

The first stage is now 4 um NMOS and 8 um PMOS, and the two inverters behind it are 3 um and 6 um. In the same prototype sweep the chain divides at 4.4 GHz and fails at 4.8 GHz at the slow corner.
