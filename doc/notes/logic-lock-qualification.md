# Lock and gear qualification by the TDC's range

The lock detector and the gears took a TDC code of zero as a held phase, but the TDC also reads zero with the divided edge far out of its range. A loop slipping 13 MHz (runs of about 4) then counted its reversals and its lock window on those zeros, and any slip from about 1.6 to 16 MHz could raise `lock`.

Lock now needs 336 reference cycles in which the divided edge reads in range, its code stays within two adjacent values and no run of equal decisions exceeds 32. A slip whose runs stay within 32 moves the edge by at least 156.25 / 32 = 4.9 ps a cycle, so it crosses two TDC steps at slow (2 × 0.789 ns) within 324 cycles and shows a third code. The window of 336 leaves about 4 % on the step, and LOCK_CFG.HOLD is widened to 9 bits to hold it.

This is the first of the two ways in the design review, and it was chosen because it needs no frequency check of the Johnson state. The second way reads the Johnson state again about 0.6 ns after the reference edge, which needs a delay of kit cells inside the logic that the OpenROAD flow must keep and constrain, and the flow script is not built yet. The cost is 80 cycles (0.8 us) of lock time over a 256-cycle window.

A code counts as in range when it is +-1 or +-2, or zero with one of two conditions. The first is that the edge came into the centre through +-1, with no code of +-2, +-3 or both lines since, because a slipping edge cannot skip +-2. The second is that the Johnson state read at the reference edge lies on either side of the divided edge (states 3 and 4, within 1.25 ns), which covers the TDC's zero at every corner and lets a relock that starts in the centre lock without ever reading +-1. This rests on `div_clk` being the top bit of the Johnson state, so that the divided edge is the step from state 3 to 4, as in the divider model. A divider whose output is retimed by a further Johnson step would need the two states moved with it. A code of +-3 is open-ended and never counts.

The gears count reversals under the same range and code rules, while the Johnson state stays within two adjacent values and no run exceeds the gear's bound (4, 4 and 6). A slip at the bound b moves the edge 156 / b ps a cycle and needs 10.1 b cycles to cross two TDC steps at slow, so a gear advances only when its count has held for 12 b cycles (48, 48 and 72). The REVERSALS register stores a count written under 8 as 8, so that every window lasts at least eight runs at the bound.

A loop that slips in tracking never locks, and loss of lock needs a lock first, so tracking returns to gear A, with a time-out recorded as gear C's, when lock has not come within twice the lock window (672 cycles).

The core testbench (`make logic-test`, 154 checks passed) shows the rules on a TDC read from the testbench's own divided clock:

| Case | Longest lock count | Result |
|---|---|---|
| tracking 13 MHz off, runs of 4, step 0.5 ns | 25 | no lock, back to gear A after 672 cycles; gear B holds |
| tracking 2 MHz off, runs of 25, step 0.79 ns | 207 | no lock, back to gear A after 672 cycles; gear B holds |
| edge held 0.1 ns late, code 0 from the start | 336 | gears advance, lock |
| edge held 4 ns out, code 0 with no line | 0 | gear B holds, no lock, back to gear A |

On a copy with the range rule, the Johnson place and the gear windows taken out, the 13 MHz case reached a lock count of 159, more than the old window of 128, the 2 MHz case locked after 336 cycles, gear B advanced 13 MHz off, and an edge held 4 ns out locked and advanced gear B.

The longer windows cost lock time, and gear B now times out where gear A hands over more than it can hold (see the note on gear B time-outs).
