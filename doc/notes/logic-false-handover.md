# Handover on zeros read out of the TDC's range

The behavioural normal start at typical (`benches/settle.sp`, DCO and divider fitted to the `dco` and `div` benches, run folder `build/run/make/settle`) handed over from acquisition to gear A at 0.34 us with the DCO still 26.6 MHz off, after 17 cycles in acquisition in which the acquisition word never moved.

The TDC samples levels. When the divided edge lies more than its range (three steps, 1.5 ns at typical) after the reference, neither line fires and the code is zero; when it lies far ahead, both lines fire and the decode reads zero as well. So the TDC reads zero over about 70 % of the reference period, and at 26.6 MHz (83 ps a cycle) the edge stays in that region for far longer than 16 cycles. The 16-zero rule then hands over from any phase.

A run of zeros now counts only after a code of +-1, and both lines firing counts as no zero. An edge that comes into the centre passes through +-1, while one that leaves the range last reads +-3, so the zeros that the rule needs are read in the centre. The logic testbench checks that zeros from the start of acquisition, zeros after a code of 3 and both lines full do not hand over, and that zeros after a code of -1 hand over after sixteen cycles. The relock start is not affected, because it begins in gear B.
