# Gear A held one TDC step off the centre

Gear A's time-out now returns the loop to acquisition when gear A has not read the divided edge in the zero bin (a code of 0 that counts as in range) at any cycle since it entered. The time-outs of gears B and C and of tracking, and a gear A time-out after a zero has been read, return to gear A as before. In acquisition H2 acts on every code, takes the step out of the edge's place, and the 16-zero handover starts gear A again with the edge in the centre.

## Fault

The model's `harmonic` case starts from stored codes with the DCO 100 MHz above 32 f_ref (`harmonic_p_codes`). Gear B holds the sampler at the neighbouring harmonic and times out after its 200-cycle dwell, as it should. Gear A then pulls the DCO onto 32 f_ref, but the bang-bang loop holds the sampler's phase with the divided edge one to two TDC steps before the reference. At typical on the hand-written parameter file (`python3 -m trisco.model_run --only harmonic --keep`, SystemVerilog model, branch logic19 at e88fe5b) gear A ran from cycle 207 to the end of the 3000-cycle run. Over the last 500 cycles the TDC read -1 in 448 and -2 in 52, and the word took the values 0, 7 and 8, so the held word sat at 2 to 3 and gear A's step of 5 was cut short at word 0. Its runs of 5 to 6 equal decisions exceeded gear A's bound of 4, so gear A never qualified, timed out every 200 cycles and entered gear A again.

H2 acts in gear A only on a code of magnitude 2 or more, and nothing else in gear A moves the divided edge against the sampler's phase, so a steady code of -1 was never taken out. The sequencer returned to gear A on every time-out whatever the TDC read, so the loop could only repeat the same visit.

## Choice of repair

Two repairs were weighed. In the one not taken, H2 would act on a steady code of +-1 in gear A. A neighbouring harmonic slips 312 ps a reference cycle at the TDC, so its code never holds and such a rule would not act there. It would act on a real gear A lock whose edge rests just beyond the zero bin, because a held edge can sit on a code boundary as well as on a Johnson state change, and the gear and lock rules accept two adjacent codes for that reason. Each such action pushes the edge by a fraction of a DCO cycle against a sampler that holds the phase and pushes it back, so gear A would have two masters and its runs would lengthen. The -2 readings in the run above show these kicks already, each taking the word to 0 for a cycle.

The repair taken leaves H2's rule in the gears as it was, so H2 still never acts on +-1 while a gear's sampler could hold a neighbouring harmonic. It uses only the designed capture path. Acquisition cannot hand over at a harmonic, because 16 zeros in a row never occur while the edge slips 312 ps a cycle through a bin of one TDC step. The decision is taken on the whole visit, not on the code at the time-out, so an edge on the boundary of the zero bin or one slipping through it at a harmonic reads zero at times and returns to gear A as before. A gear A that qualifies never times out and is not affected. The cost is one acquisition (about 90 cycles in the model run below) after a gear A visit that could not have locked. A dwell of 0 still never times out, so with that setting the fault remains.

## Core testbench

`make logic-test` has two new relock cases. The core relocks from stored codes with band 8 at exactly 32 f_ref, every dwell at 200 and the divided edge 0.5 ns before or after the reference (one step of 0.5 ns, code -1 or +1, read from the testbench's own divided clock). Gear B sees one decision throughout, as at a harmonic, and times out. While the edge is off the centre, gear A gets the runs of five late and two early decisions that the model showed, and runs of three once the edge is back in the zero bin. In acquisition the testbench moves the edge to 0.1 ns once H2 has moved the word against the code. Two further checks run gear A with the code alternating between 0 and -1 and with the DCO 100 MHz off (the edge slipping 312 ps a cycle), each with runs of five, and expect the time-out to return to gear A.

| Sequencer | Relock at -1 and at +1 (each) | Zero bin's boundary and harmonic checks | Checks |
|---|---|---|---|
| before (e88fe5b, testbench of c3e0101 and later) | gear B time-out at cycle 199, then gear A to the end with 14 gear A time-outs in 3000 cycles, no acquisition, no tracking, no lock | both time out into gear A | 199 passed, 4 failed |
| after (da6aaab) | gear B time-out at 199, gear A time-out and acquisition at 399, tracking at 706, `lock` at 1043 with code 0 on band 8, two time-outs in all | both time out into gear A | 203 passed, 0 failed |
| scratch copy deciding on the code at the time-out alone | as after | both go to acquisition, and the existing check of a second time-out in gear A fails | 200 passed, 3 failed |

## Model

`python3 -m trisco.model_run --params tests/cases/model_params_C.txt --only harmonic` on the hand-written parameter files, with the sequencer before (e88fe5b, built into a scratch binary) and after (da6aaab). Each entry is the reference cycle of the first `lock` in a 3000-cycle run. `lock` was never high at the neighbouring harmonic in any run.

| Run | Slow before | Slow after | Typical before | Typical after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| `harmonic_p_codes` | 1314 | 1314 | none | 1488 | none | none |
| `harmonic_p_acquisition` | 966 | 966 | 932 | 932 | 1971 | 1971 |
| `harmonic_m_codes` | none | none | 2542 | 2542 | 1111 | 1203 |
| `harmonic_m_acquisition` | none | none | 1277 | 1277 | 897 | 897 |

At typical `harmonic_p_codes` now leaves gear A for acquisition at cycle 607, returns to gear A at 699, reaches tracking at 1152 and locks at 1488 with code 0. At slow on this file it locks before and after with the edge at -1, because gear A qualifies there with the word clear of the bank's end. At fast `harmonic_m_codes` ends its first gear A visit with the code at +1 and +2 and now passes through acquisition, which costs 92 cycles.

Three runs do not lock before or after, for causes that the change does not touch. At slow both `harmonic_m` runs end with the acquisition word at 63, the top of the bank, 100 MHz below 32 f_ref on band 7 (the case turns the band search off). At fast `harmonic_p_codes` moves between gear A and gear B, and gear B times out after each of its five visits. H2 moved the held word to 4 while it pulled the DCO in from the harmonic, so gear A's step of 5 is cut to 4 at word 0 and its limit cycle is centred half a word above the word that gear B holds. Gear A's mean frequency over its last 160 cycles lies within 0.23 MHz of 32 f_ref before every handover, but gear B starts 1.45 to 1.61 MHz below it (5.37 MHz on the first visit), more than its own step can hold, and makes runs of 38 to 81 equal decisions. The carry guard keeps only gear A's carries a full step from the ends of the bank. Gear A now keeps its held word a step from both ends, and this run locks at cycle 1195 (see the note on gear A's step cut at the acquisition bank's end).

The model's `lock_time`, `capture`, `gear_entry`, `timeout`, `threshold`, `relock`, `edge`, `divided_edge` and `gear_b_residual` cases printed the same lines before and after at all three files. The logic bench (`python3 -m trisco.logic`, hand-written parameter files, RTL around the loop model) passed its 54 cases with no driver failure on da6aaab, and its case lines, the relock times among them, were the same as with the sequencer of e88fe5b.
