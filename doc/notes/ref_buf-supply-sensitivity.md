# Reference buffer delay moves with the supply

The `ref_path` testbench (100 ns settle, then the delay from ref_in at mid-supply to ref_clk at the corner's nominal mid-supply, with vdd stepped by 20 mV either way) gave 0.195 ps/mV at typical and 0.425 ps/mV at slow. The budget in the architecture plan is 0.04 ps/mV at the worst corner, so the reference path misses it by five to ten times.

A copy of the testbench that timed every stage at typical put almost all of it in the output stage. The CML stages and the AC-coupled pull-up gate move by less than 0.5 ps per 20 mV together, while the 130 ps from the pull-up gate crossing its bias to ref_clk crossing 0.6 V moves by 3 ps. The pull-up gate swings only 0.22 V either side of its bias, so the PMOS charges the 60 fF clock net slowly with about 0.4 mA while its source-drain voltage follows the supply.

A longer pull-up, a wider one and a cascoded one were no better. A current mirror (the second stage driving a PMOS diode that the pull-up copies two or three to one, 400 uA) gave 0.022 to 0.024 ps/mV at typical and 0.12 ps/mV at slow, but its second stage did not switch fully at the operating point, so ref_clk rested at 0.3 to 0.9 V and the sampler testbench could not start in reset. A 150 mV input skew fixed that and raised the figures to 0.11 and 0.24 ps/mV, because the mirror gate then waited at vdd between edges. At slow the second stage's tail sits near 0.25 V, so its current follows the supply. The schematic keeps the AC-coupled pull-up. Closing the budget needs a second stage with more headroom at slow that still switches fully at the operating point, and has not been done.
