# Loop bench start at slow after the reference buffer change

The loop bench now starts the reference buffer's slow nodes at their running values, so that its closed run can be 520 ns instead of 900 ns. The first run of this version at slow (signoff sim signoff/trisco.toml loop --corner slow) met its rows, but only just. The sampler's decision point was at -9.0 ps, while the aim still assumed 23.1 ps, which had been measured with the buffer's edge still drifting after the release. The run therefore began 44.9 ps from the point instead of 30 ps and crossed it only 33 cycles after the loop closed. The last 16 cycles still held the end of the approach, so the peak-to-peak phase read 7.0 ps and the mean of those cycles came to within 0.6 ps of the point only because the approach and the limit cycle averaged out.

The aim now takes the decision points that this bench found with the buffer at its running values (1.3, 9.0 and -2.5 ps at typical, slow and fast). The bench still measures the true start from the run's own decisions, and the figures count only if the run began at least 20 ps from the point and ended within 5 ps of it.

The same runs at slow showed the phase standing still for the first five cycles after the loop closed. In reset the DAC holds the integer part of its word, and the closed run started vfine there, 0.75 LSB below the dithered mean of word 7.75. Until the DAC's filter (about 60 ns) had followed the modulator, the DCO ran about 1 MHz slow, which cancelled gear B's proportional step. The closed run now starts vfine at the dithered mean and releases the logic at 2 ns, and at slow the loop reached the decision point 16 cycles after it closed instead of 24.
