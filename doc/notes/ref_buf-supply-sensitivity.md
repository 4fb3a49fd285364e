# Reference buffer delay moves with the supply

The `ref_path` testbench (100 ns settle, then the delay from ref_in at mid-supply to ref_clk at the corner's nominal mid-supply, with vdd stepped by 20 mV either way) gave 0.195 ps/mV at typical and 0.425 ps/mV at slow. The budget in the architecture plan is 0.04 ps/mV at the worst corner, so the reference path misses it by five to ten times.

A copy of the testbench that timed every stage at typical put almost all of it in the output stage. The CML stages and the AC-coupled pull-up gate move by less than 0.5 ps per 20 mV together, while the 130 ps from the pull-up gate crossing its bias to ref_clk crossing 0.6 V moves by 3 ps. The pull-up gate swings only 0.22 V either side of its bias, so the PMOS charges the 60 fF clock net slowly with about 0.4 mA while its source-drain voltage follows the supply.

A longer pull-up, a wider one and a cascoded one were no better. A current mirror (the second stage driving a PMOS diode that the pull-up copies two or three to one, 400 uA) gave 0.022 to 0.024 ps/mV at typical and 0.12 ps/mV at slow, but its second stage did not switch fully at the operating point, so ref_clk rested at 0.3 to 0.9 V and the sampler testbench could not start in reset. A 150 mV input skew fixed that and raised the figures to 0.11 and 0.24 ps/mV, because the mirror gate then waited at vdd between edges. At slow the second stage's tail sits near 0.25 V, so its current follows the supply.

That testbench also credited no filter and timed `ref_clk` against a fixed level, while the sampler's reset devices release at a level referred to vdd. The present testbench (`make ref-path`) ripples the supply of `ref_buf` and the sampler together by 10 mV peak at 10 MHz and bisects the reference-edge time at which the sampler's decision flips, at ten phases of the ripple, with the ripple's sign flipped in a second pass. Half the difference of the two passes is the shift of the decision instant, and its peak-to-peak (the larger of the span over the phases and the fitted 10 MHz component) over 20 mV is the figure. On the earlier buffer it gave 0.227 ps/mV at typical (4.5 ps peak-to-peak) and 0.694 ps/mV at slow (13.9 ps), more than the step testbench showed.

The buffer was redesigned as finding L2 of the design review asks (note on the self-biased stage). The CML stage and the CMOS stages now sit on two local RC-filtered rails, and every CMOS stage switches rail to rail from a self-biased inverter, so the edge at `ref_clk` is 20 to 25 ps. The same testbench gives 0.0018 ps/mV at typical, 0.0048 at slow and 0.0042 at fast (0.036, 0.097 and 0.084 ps peak-to-peak, against a bisection step of about 0.02 ps), within the 0.04 ps/mV budget. The sampler alone at typical, clocked by a quiet 37 ps edge with only its own supply stepped by 10 mV either way, moved by 0.004 ps/mV, so most of what is left is the sampler's own.
