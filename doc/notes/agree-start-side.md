# Phase step whose two runs never decided apart

The first `agree` run at typical started the unstepped run at the aimed decision point and the stepped run 15 ps beyond it, as the `cycles` bench places its runs. Over the first three closed cycles both runs moved about 16 ps towards early without any help from the loop (the reference buffer's settling, the gear's enable and the run's own offset), so the unstepped run began 4 ps early of the point and stayed early, and the stepped run with it. Every decision of both runs was early, their difference stayed at 14.3 ps for all ten cycles, and the bench could not place the decision point, so it gave no figure. A model with no loop gain at all would have matched such a pair.

The unstepped run now starts 30 ps on the late side of the aimed point and the stepped run 15 ps above it. At typical the stepped run crosses the point at the third cycle and the unstepped one at the sixth, so they decide apart for five cycles and their difference falls from 15.3 ps to -1.1 ps. The run's own drift is taken cycle by cycle from the unstepped run, because it is not constant over the first cycles. The start was not checked at slow and fast, where the reference buffer's drift differs.

With the redesigned reference buffer the first cycles drift far less. In the CI run of commit 784f3ee neither run crossed the point within ten cycles at typical and slow, so the bench again gave no figure there. With the unstepped run 12 ps late, a run at slow after the gear enables were fixed still gave no figure. Both runs decided late in every cycle and ended at -29.1 and -14.6 ps. The aim used the loop's decision delay of 33.4 ps, while the point lay above -14.6 ps, which is closer to the sampler bench's 14.2 ps.

A late decision leaves gear B's varactor as it is with the gear off, which is how the preset runs measure the DCO, so a run on the late side is moved only by its own drift. The bench now aims at the sampler bench's delay and places the two runs 7.5 ps either side of it, so that they decide apart from the first cycle. At typical the point came out at -8.2 ps against the aimed -7.5 ps.
