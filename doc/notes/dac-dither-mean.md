# DAC mean under the modulator's dither

The first behavioural settling runs started in gear B from a preset computed from the DAC's static transfer (two runs at codes 6 and 10). At fast the loop then drifted towards the decision point by only 0.27 ps a reference cycle and never reversed within 650 ns. The DAC word was 7.75, so the modulator toggled between codes 7 and 8, and `vfine` settled 8.9 mV below the static interpolation, about 0.4 MHz against gear B's proportional step of ±0.48 MHz. Gear B holds its integral until the first reversal, so nothing removed the offset. The transistor `cycles` runs at typical showed the same effect, 13 mV low at word 9.44.

The offset depends on the codes the modulator crosses (2.4 mV at 8.56, 6.9 mV at 7.75, 1.3 mV at 7.94 in the runs at slow, fast and typical), and the carry from 7 to 8 is the worst. The DAC's decoder is the suspect, because all four bits switch together through 300 ps edges. The DAC has no bench under dither yet, so this stays open in `signoff/pending`.

The loop bench now measures the DAC under dither with the loop released and every filter frozen, corrects the word from that run, and keeps the best of up to three words.
