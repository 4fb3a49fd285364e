# Relock off frequency: lock with the phase not held

The model's relock case starts from stored codes 13 MHz and 2 MHz off, both signs, once with the offset present from the start and once with it appearing only as the loop enters tracking, which is where a relock ends if the gears pass the offset on. While `lock` is high the phase must stay within half a DCO cycle of where the run settles. Every run below is the SystemVerilog model on the hand-written test parameters.

| Logic | Offset from the start | Offset at tracking entry |
|---|---|---|
| before logic13 (f6b820b) | locks with the phase held (0.9 ps at typical) | `lock` rises while slipping, 1.7 to 2.7 DCO cycles from the settled phase, then loss and relock |
| logic13 f22c7a9, with start13 | locks with the phase held (1.0, 3.2 and 1.0 ps at typical, slow and fast) | `lock` stays low, but the loop never leaves tracking in 6000 cycles (three of four runs at fast) |
| logic13 dda95aa, with start13 | at typical `relock_p13_codes` locks with the phase 0.37 cycles off; at slow it never locks | `lock` rises 0.34 to 2.7 cycles from the settled phase at every corner |

The first row is the review's case of a TDC zero read outside its range. In the second, the sequencer left tracking only on loss of lock, which needs a lock first; logic13 then added a time-out from tracking. In the third, H2 acts with its proportional term alone from gear B on, so a 13 MHz offset that the DAC cannot hold is never taken out. At typical the loop reaches tracking at cycle 131 with the word at 32, and H2's kick on codes of -2 moves the word between 32 and 24 in a relaxation cycle that is still running at cycle 6000. The codes stay at -1 and -2, which count as two adjacent codes, so `lock` rises at cycle 467 with the phase swinging by about 0.4 cycles (runner runs in `build/run/model-sv-typ`, `-slow` and `-fast`).

The same cause fails the older time-out case on the parameter file that the model bench wrote at typical (`build/run/model-sv-benchtyp`): a relock 9.3 MHz off no longer times out from gear B, gear C is entered with 475 kHz left against its 236 kHz step, and `lock` rises with the phase 0.27 cycles from the decision point. Before dda95aa that case passed on the same file.

The fix belongs in the logic: the offset must be taken out before tracking (an integral path in the gears) or the lock rules must see a word that moves. The relock case fails until then.
