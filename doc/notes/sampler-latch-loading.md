# Sampler SR latch loaded the StrongArm unevenly

In the first sampler testbench run at typical, with no mismatch, the static phase error came out at -2.35 ps instead of near zero. The StrongArm outputs drove two NAND2 cells of the SR latch directly.

At the operating point both NAND outputs sat at 0.61 V, the metastable point of the latch. When the clock rose, the falling common mode of the StrongArm outputs tipped the latch into a state that depended on the clock time, and the input capacitance that each StrongArm output saw then differed between the two sides while it was still regenerating.

Each StrongArm output now drives one inverter, and the inverters set and reset a NOR2 latch. Both inverters are in the same state at the end of every reset phase, so the latch state never reaches the StrongArm. The nominal static phase error fell to 0.13 ps at typical in the next run.
