# Preset phase interpolated across the wrap

In the CI run of commit 784f3ee the `cycles` bench at typical placed both of its runs about 140 ps from where it aimed them, and `make loop`'s placement run found the DCO 140.6 ps from its target at the closing edge.

The presets come from two runs with the logic in reset at DAC codes 6 and 10, and the phase at the closing edge is interpolated between them at the DAC word for 3.2 GHz. The two phases are taken modulo one DCO period. At typical they fell either side of the wrap, so the straight interpolation ran across most of a period instead of the few picoseconds between them.

The interpolation now takes the shorter way between the two phases (`loop.interpolate_phase`), with a test on both sides of the wrap and in both orders.
