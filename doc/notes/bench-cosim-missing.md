# A loop run without its logic library

A `cycles` run at typical on a fresh checkout, started before `make cosim`, went on with no logic. ngspice could not open `build/cosim/trisco_cosim.so` and printed only a message (`Cannot open shared library`, then `d_cosim failed to load simulation binary`). The `d_cosim` outputs stayed low, so the preset runs held band 0 and word 0 and read 2.923 GHz where the codes asked for 3.2 GHz. The bench failed only because the preset search then asked for a word of 100.

The run's log is now read for both messages, which void the run like an ngspice error (`trisco/spice.py`, with a test), so a missing or broken logic library fails the bench at once instead of giving figures of a loop without its logic.
