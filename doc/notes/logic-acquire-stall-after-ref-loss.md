# Acquisition stalls after a lost reference

With the core that counts the sixteen handover zeros only after a code of +-1, the logic testbench's `reference_lost_in_lock` case failed with the slow model parameter file: lock did not return within 100 polls (400 us) of the reference coming back. The typical and fast files passed.

When the reference returned, the core restarted in acquisition as designed, with the DCO still at 3.2 GHz from the lock it had lost. The divided edge sat wherever the pause had left it, outside the TDC's range, so the TDC read zero on every cycle. H2 does not move the word on zero, the frequency error was nil, so the edge never moved into the range, never read +-1, and the zeros never counted. A trace of the run showed state 1 (acquisition), code 0 and the word at 26 from 22 us to beyond 170 us. Under the previous rule the run of zeros alone handed over to the bang-bang loop, which pulls in from any phase.

The case stays in the bench and is listed as failed. The fix belongs in the core: acquisition needs a way out when it reads zero for long without a +-1, for example handing over after a longer run of zeros, or stepping the word by one LSB to sweep the edge through the TDC's range. The C driver recovers from it by its own fallback, which disables the loop and powers it up again with a band search when lock does not return within its poll bound.

Fix: in acquisition the sequencer now raises the word by one LSB after every 64 cycles in which the TDC reads zero (or both lines) without having read +-1 first. The offset drifts the edge into the TDC's range within a few hundred cycles, and H2 removes it again once codes appear. With the fix the `logic` bench passed every case at the three model parameter files (failures 0 of 44, `python3 -m trisco.logic`).
