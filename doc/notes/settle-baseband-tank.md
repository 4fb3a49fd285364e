# Settling run with a carrier-free tank

The first behavioural settling run fed the sampler a tank voltage made from the DCO's phase deviation alone, without the 3.2 GHz carrier, so that the run could take 50 ps steps. Acquisition and the handover worked, but in the gears the DCO's phase kept drifting by about 0.2 cycles every 100 ns, about 2 MHz of error that the bang-bang loop never removed.

The sampler is AC-coupled to the tank with a time constant of about 1 ns. A slowly varying input is blocked by the coupling, so the sampler decided on its own offset rather than on the DCO's phase.

The behavioural tank now carries the full carrier inside a 2.4 ns window around each reference edge and is flat between the windows, which the coupling passes and the run still crosses in long steps. In the run after the fix the sampler's decisions follow the sign of the tank at every reference edge that was checked, and the loop reaches tracking at 1.75 us.
