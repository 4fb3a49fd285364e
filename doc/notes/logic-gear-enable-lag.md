# Gear enables one cycle late

The cycles bench showed no correction in the first closed cycle at every corner in the CI run of commit 4386eeb. Both runs moved together by +0.16, +6.7 and -3.4 ps (typical, slow, fast), so their difference stood still, and every later cycle corrected by about 2.6 ps.

The core registered the gear enables from the state. The state enters gear B at the reference edge that closes the loop, so the enable followed one edge later, and gear B's latch-driven varactor ignored the first decision. The same lag hit every gear entry and the tracking units.

The enables and the tracking units are now registered from the next state, so they change at the edge where the state does. A gear's varactor then answers the decision taken at that edge, as the specification's proportional path without added delay requires.
