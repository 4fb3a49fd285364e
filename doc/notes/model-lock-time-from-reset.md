# Lock time from the IP's reset

The model's lock time now runs through `trisco_logic` from the release of `presetn`: the C driver's `trisco_open` and `trisco_power_up` with its defaults over APB at 100 MHz, the bias started by CTRL's bias enable and the DCO and reference buffer held off for the bias start-up that the model bench measures at the corner, then the logic's own warm cycles and crossing. Before, it ran the core from its own reset with everything already running. The figure is the worst of eight starts. Every figure here is from the SystemVerilog model (`python3 -m trisco.model_run`) on the parameter files that the model bench wrote from its own block runs (schematic blocks with the extracted DCO core and coarse bank, `MODEL_PARAMS_ONLY=1 signoff sim signoff/trisco.toml model --corner C`), with the shipped settings of each logic.

| Logic | Shipped settings | Slow | Typical | Fast |
|---|---|---|---|---|
| before the merges (commit 14ce703) | register reset values: gear A step 3, alpha_a 3 | 14.38 us | 14.04 us | 14.18 us |
| logic19 211b968 merged (divided edge, one settings source) | `sw/trisco_defaults.toml`: gear A step 5, alpha_a 2 | 14.15 us | 13.61 us | 13.51 us |
| logic19 73172a5 merged (32-cycle band search counts, gear B integral from gear A's mean, balance window of 160) | the same | 12.69 us | 12.26 us | 11.39 us |

The worst start's split, in microseconds, is below. Start runs from the release of `presetn` to band search and holds the driver's first writes (about 0.06 us), the bias start-up (0.042, 0.034 and 0.027 us at slow, typical and fast, the DCO and CML tails within 3 % of their final currents), the warm-up reset and 16 warm cycles, and the core's own 16 cycles of Start. Tracking to lock is the 336-cycle lock window.

| Logic | Corner | Start | Band search | Acquisition | Gear A | Gear B | Gear C | Tracking to lock |
|---|---|---|---|---|---|---|---|---|
| 14ce703 | slow | 0.43 | 5.37 | 2.00 | 1.71 | 0.75 | 0.73 | 3.38 |
| 14ce703 | typ | 0.43 | 5.37 | 1.87 | 1.66 | 0.59 | 0.73 | 3.38 |
| 14ce703 | fast | 0.42 | 5.37 | 1.35 | 2.04 | 0.80 | 0.81 | 3.38 |
| 211b968 | slow | 0.44 | 5.37 | 2.32 | 0.74 | 1.16 | 0.73 | 3.38 |
| 211b968 | typ | 0.43 | 5.37 | 1.87 | 0.99 | 0.75 | 0.81 | 3.38 |
| 211b968 | fast | 0.42 | 5.37 | 1.09 | 1.40 | 1.03 | 0.81 | 3.38 |
| 73172a5 | slow | 0.44 | 2.17 | 2.27 | 2.44 | 1.25 | 0.73 | 3.38 |
| 73172a5 | typ | 0.43 | 2.17 | 2.09 | 2.50 | 0.95 | 0.73 | 3.38 |
| 73172a5 | fast | 0.42 | 2.17 | 1.10 | 2.44 | 1.05 | 0.82 | 3.38 |

With the lock-time levers merged every corner is inside the 13.5 us that the budget allows, with 0.8 us to spare at slow, so no setting was changed and no attempt at the other levers was made. The 32-cycle band search took 3.2 us out of every start. Gear A now takes up to 2.5 us, against at most 2.0 us before, because its balance window of 160 decisions is longer than the 64 it replaced. The DCO needs the tail current, which settles well before the bias raises `ready` (230, 187 and 161 ns after the enable at slow, typical and fast). The logic does not wait for `ready`, so the model does not either; holding the DCO until `ready` would add 0.19, 0.15 and 0.13 us.

The runs were made on branch model19: the old logic at commit 14ce703, the first merge at 540d36d (fast from an export of the merge 00f3e0e with the same runner), the second at 00d8b0a. Their logs are `build/runs/old-C.log`, `a-C.log` and `b-C.log` in the worktree, which the repository does not keep.
