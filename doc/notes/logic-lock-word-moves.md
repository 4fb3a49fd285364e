# Lock while H2 kicks the word in tracking

From gear B on, H2 acts on a TDC code of 2 or more with its proportional term alone. A relock from stored codes 13 MHz off then reached tracking with an offset that the DAC could not hold, and H2 moved the acquisition word between 32 and 24 in a relaxation cycle that was still running after 6000 cycles. The codes stayed at -1 and -2, which count as two adjacent values, so `lock` rose after 336 cycles with the phase swinging by about 0.4 DCO cycles. The model's relock case failed 5, 4 and 4 times at typical, slow and fast on the hand-written parameter files (SystemVerilog model, logic of commit dda95aa with the gear A balance rule).

The lock window now restarts on every cycle in which the acquisition word moves. Before lock the word moves in tracking only through H2, because re-centring runs only once locked, so a loop that H2 still has to correct cannot qualify. Such a loop times out of tracking after twice the lock window, and gear A then takes the offset out of the word.

With the rule, the same relock runs failed 0, 1 and 0 times (the slow failure is a relock that never locks, seen before the change too), and the model's lock time from reset was unchanged at 15.03, 14.96 and 13.16 us on those files (model runner, run folders `build/run/wm-typ`, `-slow` and `-fast`). The core testbench checks that a window of -2 and -1 codes, in which H2 moves the word, does not count, and that a window of -1 and 0 does (`make logic-test`, 163 checks passed). The logic bench gave 0 failures, 51 cases, 0 unknown bits and 0 driver failures.
