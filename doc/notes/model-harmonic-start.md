# Start one harmonic away: no lock after a gear B time-out

The model's `harmonic` case starts with the band and word of 32 f_ref and the DCO 100 MHz above or below. It passes at every corner: `lock` is never high while the DCO runs at the neighbouring harmonic. One of its runs shows a different fault. From stored codes with the DCO 100 MHz above (`harmonic_p_codes`), the loop does not lock in 3000 reference cycles at slow and typical (SystemVerilog model, `python3 -m trisco.model_run --only harmonic` on the model bench's parameter files, branch model19 at 00d8b0a with logic19 73172a5 merged). At fast it locks at cycle 1166.

Gear B holds the sampler at the neighbouring harmonic for its 200-cycle dwell and times out, as it should, and the loop returns to gear A with the divided edge one to two TDC steps from the reference. At typical gear A then pulls the DCO onto 32 f_ref within a few hundred cycles (the phase drifts by 0.0003 DCO cycles a reference cycle over the last 500), but the TDC reads -1 in 411 and -2 in 89 of the last 500 cycles, with the word moving between 0 and 9 around the 6 that 3.2 GHz needs. H2 acts in gear A only on a code of magnitude 2 or more, and gear A advances only with the edge in the zero bin, so a code of -1 is never taken out and the loop stays in gear A, timing out and re-entering it. The same happened on the old logic at slow on the hand-written parameters (gear A from cycle 207 to the end of the run, word 8, codes -2 and -1).

The cause lies in the logic: a time-out returns to gear A whatever the TDC reads, and gear A cannot move the divided edge back into the zero bin. Returning to acquisition when the code is not zero, or letting H2 act on a steady code of 1 in gear A, would close the gap. The case does not count this as a failure, because its criterion is the harmonic alone.

Both faults behind this run are repaired in the logic (notes on gear A's code of one and on gear A's clipped step): a gear A time-out without a zero reading now returns to acquisition, and gear A keeps its held word a step from the bank's ends. On the hand-written parameter files `harmonic_p_codes` then locks at cycle 1314, 1206 and 1195 (slow, typical, fast; model runner on the logic of commit 45758b1).
