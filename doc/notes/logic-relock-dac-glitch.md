# DAC glitch at a fast relock

In the first cycles runs at typical, the DAC code fell from 8 to 1 for one reference cycle as the logic entered gear B after a fast relock. `vfine` dropped by about 50 mV and recovered with the DAC filter's 53 ns time constant, so the DCO moved by about 2 MHz just as the ten measured cycles began.

The modulator's output register follows the integrator one cycle late. The core drove the configured DAC code only while the sequencer was in its reset state, and in the next cycle passed on the modulator's output, which still came from the integrator's reset value and was clamped to 1.

The core now holds the configured code for one more cycle, and the logic testbench checks that the DAC stays within two codes of the stored integrator after a relock.
