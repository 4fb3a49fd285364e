# Fast relock slower than 15 us at one start position

The logic bench's `fast_relock` case failed with the slow model parameter file once two APB transfers were added to an earlier case (`python3 -m trisco.logic`, run folder `build/run/logic4`): the relock from stored codes took 15.70 us against the 15 us it checks. Without the two transfers, which move every later case in time and so the DCO's position in the divider cycle at the relock, the same RTL relocked in 5.12, 9.26 and 7.88 us (typical, slow, fast), and with them in 7.88, 15.70 and 7.88 us. These are RTL runs around the loop model.

While the core sits in Start the DAC holds the integer part of the stored integrator, so the DCO drifts about two cycles before gear B begins. A trace at typical (a copy of the testbench printing every fourth cycle) showed the relock starting on a TDC code of -2. H2 acts on a code of 2 or more in the gears. Its integral moved the word from 32 to 31, and gear B, whose step is about 0.5 MHz, slipped against the 3.8 MHz that the word left until its 200-cycle dwell ran out. Each such time-out costs 2 us, and at slow the relock took several.

The case now relocks five times, after 0, 7, 19, 41 and 83 extra `pclk` cycles in Start, so that each relock begins at another place in the divider cycle. From gear B on, H2 now acts with its proportional term alone, which moves the edge back without a lasting step of the word. A lasting error still returns the loop to gear A, where the integral acts.

| H2 in gears B, C and tracking | Relock times over 15 starts (us) | Slowest | Run folder |
|---|---|---|---|
| proportional and integral | 5.12 to 7.88, and 15.70 once | 15.70 (slow) | `build/run/logic7` |
| proportional alone | 5.12 to 6.04, and 11.10 once | 11.10 (fast) | `build/run/logic8` |

The loop model's lock time (`lock_time` case, eight starts, hand-written parameter files) is unchanged by it. Its capture case, which already slips more than half a cycle in most starts, moves both ways: the largest slip grows from 1.14 to 1.39 cycles at typical and from 2.27 to 2.83 at slow and falls from 0.69 to 0.64 at fast, while the starts over half a cycle go from 10, 16 and 3 to 11, 15 and 2 of 16 (`build/run/model-prev-capture-*` and `model-h2p-*`). The relock from a random phase still depends on where it starts, and 11.10 us leaves 3.9 us to the 15 us that the case checks.
