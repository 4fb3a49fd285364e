# Phase error aimed at the DCO's start-up

A loop run at typical aimed its phase error of 27 ps at the first reference edge, 2.5 ns after the DCO was kicked from its operating point. At that edge the phase was within 2 ps of the aim, but by the fourth edge it had moved to 93 ps, because the tank's amplitude and common mode were still settling. Gear B corrects 3.1 ps a cycle, so 270 ns was too short, every decision stayed early, and the bench failed with an unknown decision point.

The loop only closes at the third reference edge (22.5 ns), once the reset has passed the logic's two-flop synchroniser, so the phase before that edge is the DCO's start-up and not an error of the loop.

The preset runs now measure the phase at the edge where the loop closes, the skew aims the error there, and the lock and cycles measurements leave out the edges before 20 ns. The loop run was lengthened to 290 ns.
