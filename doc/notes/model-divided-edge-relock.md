# Relock with the divided edge next to the reference

The model's `divided_edge` case relocks from stored codes with the divided edge 0.2 ns and 0.1 ns before and after the reference edge at the lock point, so the TDC code should stay at zero while the Johnson state read at the reference edge lies on either side of the state change that makes the divided edge. Each run must reach tracking and raise `lock` with the phase held. Every figure below is from the SystemVerilog model (`python3 -m trisco.model_run --only divided_edge`, 1500 cycles a run) on the parameter files that the model bench wrote from its own block runs at each corner (schematic blocks with the extracted DCO core and coarse bank, `MODEL_PARAMS_ONLY=1 signoff sim signoff/trisco.toml model --corner C`). Cycles are reference cycles from the start of the run.

| Logic and divider model | Corner | 0.2 ns before | 0.1 ns before | 0.1 ns after | 0.2 ns after |
|---|---|---|---|---|---|
| old rule (Johnson states 3 and 4), divider model raising `div` at `state3` (commit 14ce703) | slow | lock at 477 | lock at 477 | lock at 477 | lock at 477 |
| old rule, divider model raising `div` one divide-by-4 period after `state3` (scratch build of 14ce703) | slow | no tracking | no tracking | lock at 477 | lock at 477 |
| the same | typ | lock at 757, after a gear B time-out | no tracking | lock at 481 | lock at 481 |
| the same | fast | code -1, lock at 478 | lock at 777, after a gear B time-out | lock at 478 | code +1, lock at 478 |
| new rule (states 4 and 5), divider model as the circuit (logic19 211b968 and 73172a5 merged) | slow, typ | lock at 477 to 481 | lock at 477 to 481 | lock at 477 to 481 | lock at 477 to 481 |
| the same | fast | code -1, lock at 478 | lock at 478 | lock at 478 | code +1, lock at 478 |

On the old logic the case passes as long as the divider model shares the logic's own view of the edge, which is why the model never showed the fault. With the circuit's relation, an edge before the reference is read next to Johnson state 5, which the old rule does not count as in range for a zero code. At slow both such runs stay in gear A for 1294 of their 1500 cycles after one gear B time-out and never reach tracking. The scratch build changed only the divider model (the state one step ahead of `div`), so it shows the cause and no second fault. With the in-range rule on states 4 and 5 every run reaches tracking at cycle 140 to 144 and locks with the phase within 1.0 ps of where it settles.

At fast the TDC step is 0.32 ns, so an edge 0.2 ns from the reference lies outside the zero bin (half a step, 0.16 ns) and reads a code of -1 or +1. Those two runs lock, but they do not test the zero-code rule, and the case counts them as failures.
