# Lock time over 15 us with the 336-cycle lock window

The model's lock-time figure runs eight starts from reset, band search included, with the logic of branch logic13 (commit f22c7a9), whose lock window is 336 cycles. On the hand-written test parameters the worst start locked after 16.26 us at typical and 21.01 us at slow, against the 15 us row, and after 14.47 us at fast (runner runs in `build/run/model-sv-typ`, `-slow` and `-fast`, SystemVerilog model). Before the merge, with a 128-cycle window, typical gave 13.36 us.

The time of each start was split by core state (reference cycles, worst starts):

| Corner | Start | Search | Acquisition | Gear A | Gear B | Gear C | Tracking |
|---|---|---|---|---|---|---|---|
| typ, start 2 | 21 | 537 | 214 | 96 + 57 | 200 (time-out) + 93 | 73 | 348 |
| slow, start 7 | 21 | 537 | 45 | 174 + 49 + 54 + 53 | 200 + 200 + 200 (time-outs) + 160 | 73 | 348 |
| fast, start 6 | 21 | 537 | 91 | 75 + 58 | 200 (time-out) + 57 | 73 | 348 |

Start, band search, gear C and tracking take the same time in every start: 21, 537, 73 and 348 cycles, so 9.8 us of every start is fixed. The window alone moves lock from 128 to 336 cycles (2.08 us). What varies is acquisition (45 to 268 cycles) and gear B. Gear A hands gear B a residual of up to 416 kHz at slow and 293 kHz at fast (model case gear_step), near gear B's half step of 478 kHz, so gear B's runs reach 60 to 95 decisions, its reversals are not counted, and the 200-cycle dwell sends the loop back to gear A. Each time-out costs about 2.6 us. It happened in two of eight starts at typical, one at slow (three times in a row) and one at fast.

Runs with other register settings did not bring the worst start under 15 us at both typical and slow: a gear B dwell of 255 gave 16.48 and 15.73 us, a gear B integral shift of 4 gave 27.0 and 18.4 us, a gear A integral shift of 2 gave 17.1 and 14.7 us, and 64 gear A reversals removed the time-outs but held gear A for 390 cycles (16.9 and 16.1 us). The residual that gear A leaves must come down (the pending gear_advance item), or the lock window must qualify sooner, before lock time meets its row. The miss stays listed in the model bench's figure.
