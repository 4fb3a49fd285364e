# Lock time at the 15 us row with the 336-cycle lock window

The model's lock-time figure is the worst of eight starts from reset, band search included. With the logic of branch logic13 alone (commit f22c7a9, lock window 336 cycles), the hand-written test parameters gave 16.26 us at typical, 21.01 us at slow and 14.47 us at fast, against the 15 us row. With a 128-cycle window, typical had given 13.36 us. Once gear A's balance rule of branch start13 was merged as well (and again with logic13 at dda95aa), the same runs gave 15.03 us at typical, 14.96 us at slow and 13.16 us at fast (runner runs in `build/run/model-sv-typ`, `-slow` and `-fast`, SystemVerilog model). Typical still misses by 0.03 us. The model bench at typical, with its own block runs and the half-capacitance gear circuit of branch gear13, gave 14.47 us (`build/run/model-bench-typ`).

The time of each worst start was split by core state, in reference cycles:

| Logic | Corner | Start | Search | Acquisition | Gear A | Gear B | Gear C | Tracking | Lock (us) |
|---|---|---|---|---|---|---|---|---|---|
| logic13 | typ | 21 | 537 | 214 | 96 + 57 | 200 (time-out) + 93 | 73 | 348 | 16.26 |
| logic13 | slow | 21 | 537 | 45 | 174 + 49 + 54 + 53 | 200 + 200 + 200 (time-outs) + 160 | 73 | 348 | 21.01 |
| logic13 and start13 | typ | 21 | 537 | 268 | 211 | 58 | 73 | 348 | 15.03 |
| logic13 and start13 | slow | 21 | 537 | 45 | 344 | 141 | 73 | 348 | 14.96 |
| logic13 and start13 | fast | 21 | 537 | 121 | 169 | 60 | 73 | 348 | 13.16 |

Start, band search, gear C and tracking take the same time in every start (21, 537, 73 and 348 cycles), so 9.8 us of every start is fixed, and the longer window alone adds 2.08 us. With logic13 alone, gear A handed gear B up to 416 kHz at slow, near gear B's half step of 478 kHz. Gear B's runs then reached 60 to 95 decisions, its reversals were not counted, and each 200-cycle dwell time-out cost about 2.6 us. Register changes did not help: a gear B dwell of 255 gave 16.48 and 15.73 us (typical, slow), a gear B integral shift of 4 gave 27.0 and 18.4 us, a gear A integral shift of 2 gave 17.1 and 14.7 us, and 64 gear A reversals held gear A for 390 cycles (16.9 and 16.1 us).

The balance rule removes the time-outs, and gear A now waits 1.4 to 3.4 us for its balance. Against the architecture's budget, the worst typical start spends 2.68 us in acquisition (2.4 budgeted), 3.42 us in the gears (2.0 budgeted) and 3.48 us qualifying lock (3.2 to 3.4 budgeted). The gears' share must come down, or acquisition's, before typical meets its row with margin. The miss stays in the model bench's figure.
