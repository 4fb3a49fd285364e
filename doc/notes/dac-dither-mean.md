# DAC mean under the modulator's dither

The first behavioural settling runs started in gear B from a preset computed from the DAC's static transfer (two runs at codes 6 and 10). At fast the loop then drifted towards the decision point by only 0.27 ps a reference cycle and never reversed within 650 ns. The DAC word was 7.75, so the modulator toggled between codes 7 and 8, and `vfine` settled 8.9 mV below the static interpolation, about 0.4 MHz against gear B's proportional step of ±0.48 MHz. Gear B holds its integral until the first reversal, so nothing removed the offset. The transistor `cycles` runs at typical showed the same effect, 13 mV low at word 9.44.

The offset depends on the codes the modulator crosses (2.4 mV at 8.56, 6.9 mV at 7.75, 1.3 mV at 7.94 in the runs at slow, fast and typical), and the carry from 7 to 8 is the worst. The DAC's decoder is the suspect, because all four bits switch together through 300 ps edges. The DAC has no bench under dither yet, so this stays open in `signoff/pending`.

The loop bench now measures the DAC under dither with the loop released and every filter frozen, corrects the word from that run, and keeps the best of up to three words.

## A toggle across the carry, and smaller switches

A scratch deck (not committed) ran `benches/dac.sp`'s DAC with its real bias, loads and input buffers, the code toggling between 7 and 8 every reference cycle, at typical, and compared the mean of `vfine` from 0.4 to 1.2 us with the mean of the two static codes (0.5497 and 0.5864 V, midpoint 0.5680 V):

| `dac4` | Mean under the toggle | Offset |
|---|---|---|
| as drawn (pass gates 8 and 16 um wide) | 0.5519 V | -16.1 mV, about 0.68 MHz at 42 MHz/V |
| pass gates 2 and 4 um wide, branch dac13 | 0.5631 V | -4.9 mV |
| same, with the complements of the two lower bits from `inv_4` and `inv_2`, branch dac13 | 0.5629 V | -5.1 mV |

Smaller pass gates cut the offset by a factor of 3.3, and stronger complement drivers add nothing, so what remains is not the complement's lag alone. Neither change is in the product: the narrower gates' resistance at midscale when slow and cold and the corners are still to be run, and the offset is still larger than gear C's half step. A relock from gear B on the trial DAC (see the note on gear C's inherited ripple) made the same long runs as on `dac4`.
