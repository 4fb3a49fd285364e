# TDC end codes wrong at slow beyond 2 ns

At slow, the end-code check of the `tdc` bench failed twice. With the sequence cycles at -2 and +2 ns (`build/run/tdc/slow6`), `lag2` stayed low at +2 ns. With the cycles moved to -3 and +3 ns (`build/run/tdc/slow7`), `lag2` came up at -3 ns, a lead, where it must be low.

The step is 0.79 ns at slow, so the last transition sits at 2.0 ns and +2 ns is not beyond it. The second failure is a wrap of the code. Each lag flop reads div at ref plus its tap delay, and div is high for only 5 ns, so a lead larger than 5 ns minus the tap delay (about 2.9 ns at slow, 3.7 ns at typical) is read as a lag as well. The lead side wraps in the same way for a lag of that size.

The bench now places its sequence cycles at -2.5 and +2.5 ns and bisects over 0 to 2.5 ns, which lies beyond every transition and inside the wrap at all three corners. In the loop, a code with both lead and lag bits set means a phase error of more than about 3 ns, and the decode in the logic must treat it as such.
