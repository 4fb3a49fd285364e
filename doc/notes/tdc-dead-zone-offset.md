# TDC dead zone off centre by the flop setup time

The first typical run of the `tdc` bench with equal offset pairs in both lines (1.5 um caps on the first two stages of each line, run folder `build/run/tdc/typ4`) gave transitions at -0.324 ns and +0.184 ns around code 0. The dead zone was 0.51 ns wide, as intended, but centred at -0.07 ns.

The lead flops take a div tap as data and ref as clock, while the lag flops take div as data and a ref tap as clock. The flop setup time therefore adds to every lead threshold and subtracts from every lag threshold, so two equal lines shift the whole code by the setup time.

The fix is an unequal offset pair. The div line has no cap on its first stage and a 1.14 um cap on its second, and the ref line has 1.95 um caps on both. The typical run then gave -0.249 ns and +0.249 ns (`build/run/tdc/typ8`). The centre stays within 15 ps at slow and 10 ps at fast, because the setup time and the offset stages move together.
