# Fast relock slower than 15 us at one start position

The logic bench's `fast_relock` case failed with the slow model parameter file once two APB transfers were added to an earlier case (`python3 -m trisco.logic`, run folder `build/run/logic4`): the relock from stored codes took 15.70 us against the 15 us it checks. Without the two transfers, which move every later case in time and so the DCO's position in the divider cycle at the relock, the same RTL relocked in 5.12, 9.26 and 7.88 us (typical, slow, fast), and with them in 7.88, 15.70 and 7.88 us. These are RTL runs around the loop model.

While the core sits in Start the DAC holds the integer part of the stored integrator, so the DCO drifts about two cycles before gear B begins. A trace at typical (a copy of the testbench printing every fourth cycle) showed the relock starting on a TDC code of -2. H2 acts on a code of 2 or more in the gears, moved the word from 32 to 31, and gear B, whose step is about 0.5 MHz, slipped against the 3.8 MHz that the word left until its 200-cycle dwell ran out. Each such time-out costs 2 us, and at slow the relock took several.

The qualified gear rules do not change the loop's response in gear B, only when it may advance. The relock's time depends on where in the divider cycle it starts, and one start position per parameter file does not bound it. This is not mended here. Starting the relock with the DAC at the dithered integrator, or holding H2 until gear B has reversed once, are the candidates, and a relock case over several start positions would bound the time.
