# Fast-corner gain run stopped with a too-small time step

At the fast corner the gain run of the dco bench stopped with "timestep too small", about 50 ps after early switched or 4 ns later, each time on the output of a different standard cell in the banks (a coarse bias inverter, an acquisition inverter, a tracking NAND). Typical and slow ran. Tighter iteration limits, a stiffer vctl and more gmin did not help, and a trapezoidal damping factor of 0.49 passed where 0.48 failed.

The code inputs were stepped by clipped linear ramps (min and max of a 20 ps slope), whose corners are not time-step breakpoints. The failure followed those corners rather than any node of the circuit.

The ramps are now tanh steps of the same length, with no corner. The fast-corner gain run completes with the plain trapezoidal method.
