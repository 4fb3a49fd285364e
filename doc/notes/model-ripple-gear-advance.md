# Gears never advance at slow under supply ripple

At the slow corner, with the hand-written test parameters (reference path 0.425 ps/mV), a 10 mV peak ripple at 10 MHz kept the loop cycling between gears A and B, and `lock` never rose in 30 us. The supply-jitter run of the reference path and the TDC-threshold case both failed this way. A fast relock with the ripple on the reference path alone locked at 4 mV and 6 mV, and did not lock at 8 mV or 10 mV.

The ripple moves the sampler's decision instant by ±4.25 ps at 10 MHz, against gear B's correction of about 1.5 ps a cycle, so the decisions follow the ripple in runs of about five, half its period. The sequencer counts gear B's reversals only while no run exceeds four decisions, so it never counts enough of them, and the dwell time-out sends the loop back to gear A.

The reference path misses its 0.04 ps/mV budget by ten times at slow. A reference path within the budget (about 0.4 ps of ripple) removes the failure; a run bound in gear B of at least six decisions would also tolerate a 10 MHz ripple. Until one of these lands, the supply-jitter figure at slow is not given.

The edge case (divided edge on a TDC threshold or a Johnson step under the same ripple) fails at slow in the same way: gear A and gear B alternate on time-outs and `lock` never rises in 40 us, in all four runs (`build/run/model-sv-slow`).
