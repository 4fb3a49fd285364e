# Loop preset word off by the tank's loads

The first closed-loop runs at typical started from band 9 and word 29, the dco bench's code for 3.2 GHz. Two preset runs with the logic in reset gave 3.163 and 3.170 GHz at DAC codes 6 and 10, so 3.2 GHz needed a DAC word of 30, outside the delta-sigma modulator's range.

The dco bench loads each tank node with 20 fF. In the loop the tank also carries the sampler's AC coupling, the cml2cmos input and the cml_buf input, which together pull the frequency down by about 20 MHz at the same code. A second preset run also caught netlists of the banks that had changed between two runs, which moved the frequency again.

The deck's word is now 5 LSB above the dco bench's at each corner, and the loop bench moves the word by the dco bench's gain and repeats its two preset runs once whenever 3.2 GHz falls outside DAC words 2.5 to 12.5.
