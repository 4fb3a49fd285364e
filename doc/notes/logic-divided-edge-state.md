# Divided edge one Johnson state later than the logic assumed

In the circuit `div` is the retiming flop's output. It samples `state3` on the divide-by-4 clock, so it rises one divide-by-4 period (1.25 ns) after `state3`, at the change from Johnson state 4 to state 5. The in-range rule in `tdc_range` took a zero TDC code as a reading next to the edge only when the Johnson index read at the reference edge was 3 or 4, and the core testbench and the divider model raised `div` together with `state3`, so every test agreed with the wrong relation.

With the testbenches changed to raise `div` one step after `state3`, the four new relock cases of the core testbench (relock from stored codes, TDC held at zero, decisions alternating, dwell of 200 cycles a gear) gave the results below with the old rule. An edge before the reference reads index 5, which the old rule did not accept, so a zero code never counted as in range and gears B and C timed out in turn. These are RTL runs in Icarus (`make logic-test`, branch logic19, commit 5beea2c plus the testbench change).

| Divided edge | Index read | Old rule (3 or 4) | New rule (4 or 5) |
|---|---|---|---|
| 0.2 ns before the reference | 5 | no tracking, no lock, 20 time-outs in 4000 cycles | tracking at cycle 124, lock at 461, no time-out |
| 0.1 ns before the reference | 5 | no tracking, no lock, 20 time-outs in 4000 cycles | tracking at cycle 124, lock at 461, no time-out |
| 0.1 ns after the reference | 4 | tracking at cycle 124, lock at 461 | tracking at cycle 124, lock at 461 |
| 0.2 ns after the reference | 4 | tracking at cycle 124, lock at 461 | tracking at cycle 124, lock at 461 |

The logic bench around the loop model (`python3 -m trisco.logic`, hand-written parameter files in `tests/cases`) has a matching case, `relock_next_to_edge`, which moves the divider against the DCO 100 cycles into a relock so that the edge sits 0.2 and 0.1 ns either side of the reference. With the old rule the edge 0.1 ns before the reference never locked at typical and slow (3 time-outs, no lock in 231 us), and the existing `fast_relock` case failed at typical; at fast both passed, because the 0.32 ns TDC step reads +-1 on the way in. With the new rule every relock locked within 4.80 to 5.72 us at all three parameter files.

The states next to the divided edge are now 4 and 5. The divider model keeps `div_clk` rising where the DCO's cycle count is a multiple of 32 and moves the Johnson state one step on, so the loop model's phase relations are unchanged. Every other reader of the Johnson state was checked against the true relation. The sequencer's anchor and the lock detector judge the index only relative to itself, and band search sums the quarter-period steps of `div_sampler`, whose fold of a step eight off covers the edge count stepping at state 5 as well as a stale count, so none of them changed. The divided clock sampler's testbench now steps its edge count at state 5 and allows a stale count only there, with one more case in which every sample in state 5 is stale.
