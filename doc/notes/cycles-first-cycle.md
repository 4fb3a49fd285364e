# No correction in the first closed cycle

In the CI run of commit 784f3ee, after the driver rail, the redesigned reference buffer and the real DCO loads were merged, `cycles_correction` was missed at slow and fast. In both corners the two runs moved by the same amount in the first closed cycle (+6.7 ps each at slow, so their difference changed by +0.09 ps), and from the second cycle on every cycle corrected against the error, by about 2.6 ps a cycle in the difference. Each branch alone had met the row at typical, and no branch was run at slow or fast before the merge.

The logic enters gear B at the third reference edge, as before. The common move of the first cycle is as large as gear B's whole step, so the gear's enable, which now switches drivers on `vdrv`, is the first suspect. The cause is not found yet, and the row is listed as missed at slow and fast.
