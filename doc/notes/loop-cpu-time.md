# CPU time of the transistor loop

The timed 100 ns run of the whole loop on transistors (`make timed`, typical, KLU, 6 ps maximum step) took 15 min 7 s of wall time and 893 s of CPU on one thread, with 36,207 time points and 1.4 GB of memory. A bang-bang settling run from a 20 ps error needs about 25 reference cycles, so at that rate the `loop` bench alone would have taken about 40 minutes a corner.

Each time point costs about 25 ms, because every one of the roughly 650 PSP transistors is evaluated at every Newton iteration, and the divider's and TDC's kit flip-flops alone are more than 250 of them. The steps are set by the DCO's maximum step and by the edges of the TSPC stages and cml2cmos, which come every 150 to 300 ps.

The loop and cycles decks now use an 8 ps maximum step (39 points a DCO cycle) and a relative tolerance of 2e-3, which gave 6.3 s a nanosecond against 8.6, and save only the vectors that the measurements read. The trapezoidal frequency shift at the longer step moves the DCO by a few megahertz, which the loop bench's two preset runs measure and cancel, because they use the same deck and step. The closed loop runs at typical only in CI; slow and fast run as `make loop CORNER=slow` and `CORNER=fast`.
