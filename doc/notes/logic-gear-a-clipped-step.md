# Gear A's step cut at the acquisition bank's end

Gear A keeps its held word at least one step from each end of the acquisition bank. When the held word lies within a step of word 0 or word 63, gear A carries one word away from that end by the path its integrator's carries already take: the held word moves by one and `ratio` DAC codes leave the integrator in the same edge, so the DCO's mean frequency stays put. A forced carry is made only while the integrator stays inside the modulator's range after it, and only 16 cycles or more after any carry, because the word steps at once while the DAC follows through its pole, and each carry kicks the phase by about one gear A decision. Until the word is clear of the end, and wherever the integrator has no room to clear it, the step is cut equally both ways to the distance from the nearer end (`rtl/acq_filter.sv`), so gear A's limit cycle stays centred on the held word. The carry guard and H2's rule in the gears (acting again only on a code of magnitude 2 or more) are unchanged.

## Fault

The model's `harmonic_p_codes` case relocks from stored codes with the DCO 100 MHz above 32 f_ref. At fast it did not lock in 3000 cycles. While H2 pulled the DCO in from the harmonic it moved the held word close to word 0, and gear A's step of 5 words was cut there. Figures below come from the SystemVerilog model (`python3 -m trisco.model_run --params tests/cases/model_params_fast.txt --only harmonic --keep`, branch logic19 at b948bff), read from the trace. Gear B's offset is its mean frequency over its cycles 2 to 11, because its first cycle still carries gear A's last step.

| Gear A visit (cycles) | Words in its last 160 cycles | Gear A mean over them (MHz) | Gear B offset (MHz) | Gear B's longest run | Gear B |
|---|---|---|---|---|---|
| 207 to 850 | 0, 7 | +0.06 | -5.33 | 13 | time-out |
| 1051 to 1380 | 0, 9 | -0.17 | -1.62 | 81 | time-out |
| 1581 to 1827 | 0, 9 | -0.20 | -1.44 | 72 | time-out |
| 2028 to 2357 | 0, 9 | -0.23 | -1.72 | 85 | time-out |
| 2558 to 2804 | 0, 9 | +0.15 | -1.45 | 80 | end of run |

## Cause

Gear A's integral moves by a fixed amount on every decision, so it settles where early and late decisions balance, and the balance rule hands over on exactly that count. With a held word w within a step s of word 0, a late decision raises the word by s and an early one lowers it by w only. A balanced count then puts the mean of the steps (s - w)/2 words above the held word. The sampler holds the phase, so this mean is the frequency that is right, and the held word with the integral, which is all that gear B inherits, lies (s - w)/2 words below it. With w = 4 and s = 5 that is half a word, 2.0 MHz at fast (4.03 MHz a word), and with w = 2 on the first visit it is 1.5 words, 6 MHz. Gear B's half step is 0.54 MHz at fast. The balance window's bound on the residual assumes equal steps both ways, and the carry guard keeps only gear A's own carries a step from the ends, not the word that H2 or the entry leaves there.

## Core testbench

`make logic-test` has a new case, gear A next to the bank's end. The testbench closes the loop around a phase model (4.03 MHz a word, a word to 2.6875 DAC codes, frequency right at gear A's entry, each decision reading the phase a cycle late) with step 5 and gear A's integral shift of 2. Gear B must start within its half step, taken as 0.5 MHz. The third run loads the integrator at 2.7 DAC codes, too low to give a word, and checks that the word then stays and the step is cut both ways.

| Run | Before (b948bff) | After (45758b1) |
|---|---|---|
| word 4 at entry | held word 4, gear A mean +0.01 MHz, gear B starts -1.87 MHz off, fails | word carried to 5, gear A mean +0.03 MHz, gear B starts 0.00 MHz off |
| word 59 at entry | held word 59, gear A mean -0.08 MHz, gear B starts +2.06 MHz off, fails | word carried to 58, gear A mean +0.03 MHz, gear B starts 0.00 MHz off |
| word 4, integrator at 2.7 codes | held word 4, gear A mean -0.15 MHz, gear B starts -1.96 MHz off, fails | word stays at 4, step cut to 4 both ways, gear B starts 0.00 MHz off |
| whole testbench | 204 passed, 3 failed | 207 passed, 0 failed |

Gear A left after 251 cycles (248 in the third run) before the change and after 172 in every run after it.

## Model

`python3 -m trisco.model_run --params tests/cases/model_params_C.txt --only harmonic` on the three hand-written parameter files, with the logic before (b948bff) and after (45758b1), each built into its own binary. Each entry is the reference cycle of the first `lock` in a 3000-cycle run. `lock` was never high at the neighbouring harmonic in any run.

| Run | Slow before | Slow after | Typical before | Typical after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| `harmonic_p_codes` | 1314 | 1314 | 1488 | 1206 | none | 1195 |
| `harmonic_p_acquisition` | 966 | 966 | 932 | 932 | 1971 | 934 |
| `harmonic_m_codes` | none | none | 2542 | 1111 | 1203 | 1203 |
| `harmonic_m_acquisition` | none | none | 1277 | 996 | 897 | 897 |

At fast `harmonic_p_codes` now leaves gear A at cycle 736 with the words 0 and 10 about a held word of 5, gear B starts -0.01 MHz off, makes runs of at most 3 and hands over to gear C after 49 cycles. At typical the same run no longer passes through acquisition and a second gear A visit, and its gear B starts -0.07 MHz off. The two slow `harmonic_m` runs still end in acquisition with the word at 63 and the band search off, as before.

The lock time from reset and the capture case (`--only lock_time,capture`, eight start phases) printed the same lines before and after at every corner. The worst lock time is 12.21 us at slow, 13.11 us at typical and 12.02 us at fast, and the capture case fails from 10, 1 and 1 of its 16 starts with a largest slip of 1.77, 1.01 and 0.69 cycles, before and after alike, because in those runs the word stays clear of the bank's ends. The `gear_entry`, `timeout`, `threshold`, `relock`, `edge`, `divided_edge` and `gear_b_residual` cases also printed the same lines before and after at all three files, their existing failures included (the slow `threshold` and `edge` runs and the fast `divided_edge` runs).

## Other runs

On 45758b1 `make logic-lint` and `make cosim` passed, the logic bench (`python3 -m trisco.logic`) passed its 54 cases with no driver failure and printed the same model and driver lines as b948bff, and `pytest tests/test_logic.py tests/test_defaults.py` passed 22 tests.
