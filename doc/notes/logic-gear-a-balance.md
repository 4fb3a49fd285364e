# Gear A hands over once its decisions balance

Gear A's runs of equal decisions cannot show its residual. A decision reaches the DCO through the acquisition word one cycle after the edge that makes it and shows at the sampler a cycle later, so gear A runs 3 and 4 decisions long even with no residual. The behavioural normal start at typical (`make settle`) therefore left gear A with 1 to 1.6 MHz, which gear B (±0.6 MHz in the fitted DCO) could not hold, and gear B timed out (see the note on gear A's residual). The loop model shows the same on the hand-written parameter files, where gear B slipped after a handover near the 16-zero bound in 7, 15 and 2 of the capture case's 16 runs at typical, slow and fast (commit f6b820b).

A residual r against gear A's step s shows instead as a balance of early and late decisions, (early − late) / decisions = r / s, and the integral moves toward the residual at that rate, so the balance falls as the residual does.

## Rule

Gear A now advances only when, besides its qualification by reversals, a window of its decisions balances. The windows are summed in `rtl/gear_balance.sv` and used in the sequencer's advance condition.

| Item | Value | Reason |
|---|---|---|
| Window | 64 decisions or more, from one reversal to the first reversal of the same kind after 64 decisions | both ends at the same point of the limit cycle, so the phase at the ends differs by less than one step and the sum misses r·64/s by at most one decision |
| Windows | two, one closed by reversals to late and one by reversals to early, started half a window later | a window is judged about every 32 decisions |
| Limit | sum within ±2 | a residual of at most 3/64 of the step, 0.58 MHz at typical (step 3, 4.13 MHz a word in the fit) |
| Advance | on the cycle after the reversal that closes a balanced window | gear A's phase is then within one of its steps of the decision point, the error that gear B's integral is sized for |
| Dwell | once gear A has its reversals and its qualifying window, it waits for the balance without a time-out | such a gear A holds the phase and only its integral is still settling, and a restart would throw the windows away |

A gear A that loses its reversals (runs over 4, the code or the divided edge moving) still times out after its dwell, as before.

## Logic testbench

`make logic-test` drives gear A with limit cycles of known balance. Runs of three (sum 0 over 66 decisions) advance after 71 cycles, on the reversal that closes the window. Two extra early or two extra late decisions in every 66 advance, and four extra either way hold gear A for 300 cycles. A gear A with its reversals holds for 300 cycles with a dwell of 100 and no time-out, and one with runs of five times out in gear A. A limit of 0 or 4 fails two of these checks each.

## Model

Lock time from reset (`python3 -m trisco.model_run --only lock_time,capture`, eight start phases, worst start) on the hand-written parameter files of `tests/cases`. These are model runs.

| Tree | Typical (us) | Slow (us) | Fast (us) | Capture failures (typ, slow, fast) | Run folders |
|---|---|---|---|---|---|
| f6b820b, before | 13.36 | 11.79 | 12.10 | 7, 15, 2 | `build/run/model-base-*` |
| 11bd431, balance rule | 12.44 | 11.75 | 10.52 | 0, 12, 0 | `build/run/model-balance-*` |
| dda95aa, logic13 alone | 14.18 | 18.93 | 12.39 | 11, 15, 2 | `build/run/model-logic13tip-*` |
| 1192bdb, logic13 with the balance rule | 12.95 | 12.88 | 11.08 | 0, 12, 0 | `build/run/model-merged2-*` |

The logic13 rows use that branch's harness, which passes `lock_hold` to the core's 9-bit port as 9 bits. The balance rule removes the gear B time-outs after gear A at every corner, and the capture case (handover near the 16-zero bound) passes at typical and fast. The slow capture failures and the slow threshold case fail before and after the change. The `gear_entry` case that skips gears B and C to tracking fails at slow and fast with logic13 alone (2 and 1 runs) and with the balance rule (2 and 2 runs), because tracking cannot slew out the phase that gear A leaves, times out into gear A after twice its lock window and repeats.

Gear A's integral settles with a time constant of s/α, about 63 decisions at typical and 105 at slow, so gear A lasts 1.39 to 2.14 us in the eight typical starts of `build/run/model-merged2-typ-trace` (traces kept, no time-out), against 0.5 to 1 us under reversals alone. The worst of them spends 5.4 us in the band search, 2.7 us in acquisition, 2.1 us in gear A, 1.3 us in gears B and C and 1.3 us in tracking before lock. The time saved in gear B more than pays for gear A's at every corner in these runs.

## Behavioural normal start

`make settle` at typical: behavioural DCO and divider fitted to the `dco` and `div` benches (`build/run/make/fit-typ`), transistor sampler, reference buffer, TDC, DAC and bias, RTL by d_cosim.

| Run folder | Logic | Gear entries (us) | Lock | Error over the last 200 ns |
|---|---|---|---|---|
| `build/run/settle-premerge` | 11bd431, lock window 128, 4 us | acquisition 0.17, gear A 1.39, gear B 2.75, gear C 3.39, tracking 3.80 | not by the end at 4 us | 10.1 kHz |
| `build/run/make/settle` | 925a35f (logic13 merged once), lock window 336, 8 us | acquisition 0.17, gear A 1.39, gear B 2.75, gear C 3.64, gear A 5.64 (gear C time-out), gear B 6.37, gear C 6.93 | no tracking, no lock | 7.8 kHz |

In `build/run/settle-premerge` (`settle_milestones.txt`) gear B held: its longest run was 21 decisions, on entry, against 56 to 63 before, and it advanced after 64 cycles. The longest runs were 5 in gear A, 9 in gear C and 10 in tracking. Tracking came 0.2 us before the end, so the 128-cycle lock window could not close (figure `build/run/settle-premerge/settling.png`, behavioural run). Acquisition took 1.2 us of the run, with the word still moving between 37 and 40 after 0.4 us.

The 8 us run on the merged logic (`build/run/make/settle`, figure `doc/img/settling.png`, behavioural run, 111 CPU minutes) fails. Gear A and gear B work as in the 4 us run: gear A's longest run was 5 and gear B's 21 on entry, then 5 on its second visit. Gear C, which now needs 72 cycles with no run over 6, made runs of up to 40 decisions, timed out after its 200-cycle dwell, and on its second visit ran 107 equal decisions to the end of the run. Its cycle-mean frequency stayed within 43 kHz of 3.2 GHz over both visits, against its step of ±125 kHz, so this is not a frequency residual of the kind gear A handed over. The cause is not found, and the run was not repeated on commit 1192bdb, whose logic13 changes (H2 from gear B on, tracking time-out) came after this run started. The state code read from four bridged bits shows one sample of gear B between gear C and gear A at 5.64 us, which is the bits changing at slightly different times, not a state.
