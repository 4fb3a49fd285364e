# Clocked sampler disturbs short DCO frequency windows

With the sampler clocked at 100 MHz on the tank of the model bench's DCO run, the frequency over windows of 1.15 ns moved by up to 0.5 MHz from window to window, in step with the reference edges. A window that holds a reference edge sees the StrongArm's kick to the tank as a phase step of about 0.2 ps. With the clock held low, so that the latch rests in reset and loads the tank only with its input capacitance, the same windows repeat to within 5 kHz.

The DCO runs of the model bench now hold the sampler's clock low through its driver cell. The kick itself is the sampler bench's kickback figure.
