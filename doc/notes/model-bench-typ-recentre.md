# Model bench at typical: re-centring and gear B entry fail on the bench's own parameters

The model bench was run once at typical with the merged logic (logic13 and start13) and the half-capacitance gear circuit of branch gear13 at commit 1c2c441, before its driver change 0a856b4 (`signoff sim signoff/trisco.toml model --corner typ`, run folder `build/run/model-bench-typ`, transistor block runs and the SystemVerilog model). Two of its older cases failed on the parameter file that the bench wrote.

The re-centring case lost lock in all four runs, with a phase error of up to 156 ps and the word moving by 11 to 20 LSB. The bench writes k_trim as 0, because the sixteen-unit trim bank is not in the schematics, so each ramp unit moves nothing until the word steps by a whole 4.08 MHz LSB. With k_trim set to K_acq/16 in a copy of the same file, all four runs held lock with 3.7 ps of peak error (`build/run/probe`). The trim bank is the pending recentring item.

The gear-entry case entered gear B 0.45 DCO cycles late (entry_b_m) and settled one crossing away, with a 41 ps overshoot. The bench's gear B step is 1.16 MHz, against 0.97 MHz in the hand-written file, on which the case passes.

The SystemVerilog model was run again on the same parameter file after logic13's commit dda95aa was merged (`build/run/model-sv-benchtyp`): the figures above stand, and the time-out and relock cases fail as the note on relocks off frequency describes.

Both failures repeat with the logic before the merges (commit f6b820b's RTL built with the same model, `build/run/model-oldlogic-benchtyp`), so neither comes from the new logic or from the gear circuit.
