# Analog fine varactor with too little range

With the vfine varactor gates on the tank and its source and drain on vfine, the typical single-point runs at band 0 showed only 3.4 MHz over vfine from 0.3 V to 0.9 V, and almost all of it below 0.6 V.

The tank common mode is about 0.56 V. For vfine above it, the gate stays below threshold over most of the cycle, so the varactor sits in depletion and its capacitance no longer depends on vfine.

The varactor is now AC-coupled to the tank through a 600 fF cap_cmim, with its gate biased from vctl through 5 kohm. The gate-to-channel voltage then runs from about 0.65 V to 0.05 V across the DAC range, which centres the capacitance step. The dco bench gives 39 MHz/V at typical and 38 to 42 MHz/V at the slow and fast corners.
