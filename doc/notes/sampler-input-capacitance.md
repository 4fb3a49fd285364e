# Sampler input capacitance switched with the clock

With the StrongArm input pair AC-coupled straight to the tank, the kickback measurement at typical showed a differential charge swinging by about 4.4 fC in step with the sine after the clock edge, against 0.2 fC of net kick.

The input pair is nearly off during reset and in strong inversion during evaluation, so each input's gate capacitance grew by about 20 fF (seen through the coupling capacitor) for half of every reference period. On the 1.65 pF tank that is a frequency step of roughly 0.3 % for 5 ns each cycle, a deterministic phase ripple of several picoseconds at 100 MHz.

A preamplifier that is on in both clock phases now sits between the coupling network and the StrongArm (NMOS pair 12 um by 0.4 um, 1.5 k loads, resistor tail, 400 uA at typical). The tank sees only its constant gate capacitance. In the run that followed, the kickback read 0.24 fC (0.024 ps) at typical and the swinging term was gone.
