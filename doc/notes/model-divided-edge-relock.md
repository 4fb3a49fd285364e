# Relock with the divided edge next to the reference

The model's `divided_edge` case relocks from stored codes with the divided edge 0.1 ns and 0.2 ns before and after the reference edge at the lock point, so the TDC code stays at zero and the Johnson state read at the reference edge lies on either side of the state change that makes the divided edge. Each run must reach tracking and raise `lock` with the phase held. All figures below are from the SystemVerilog model on the parameter file that the model bench wrote at slow from its own block runs (schematic blocks with the extracted DCO core and coarse bank, `MODEL_PARAMS_ONLY=1 signoff sim signoff/trisco.toml model --corner slow`).

| Logic and divider model | Edge 0.2 ns before | 0.1 ns before | 0.1 ns after | 0.2 ns after |
|---|---|---|---|---|
| old rule (Johnson states 3 and 4), divider model raising `div` at `state3` (commit 14ce703) | lock at cycle 477 | lock at 477 | lock at 477 | lock at 477 |
| old rule, divider model raising `div` one divide-by-4 period after `state3` (scratch build of 14ce703) | no tracking in 1500 cycles | no tracking | lock at 477 | lock at 477 |
| new rule (states 4 and 5), divider model as the circuit (logic19 211b968 merged) | lock at 477 | lock at 477 | lock at 477 | lock at 477 |

On the old logic the case passes as long as the divider model shares the logic's own view of the edge, which is why the model never showed the fault. With the circuit's relation, the two runs whose divided edge comes before the reference read Johnson state 5 next to a zero code, which the old rule does not count as in range. The loop then stays in gear A for 1294 of its 1500 cycles after one gear B time-out, and never reaches tracking. The scratch build changed only the divider model (state one step ahead of `div`), so it shows the cause and not a second fault. On the merged logic with the in-range rule on states 4 and 5, every run reaches tracking at cycle 140 and locks with the phase within 0.9 ps of where it settles.
