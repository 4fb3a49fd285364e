# DCO bench stopped at fast after the gear varactors were split

In the clean-clone run of commit 4c93345 the `dco` bench stopped at fast with "timestep too small" at 12.64 ns of its first gain run, at the acquisition bank's driver node `xdco.xacq.acqb0`. At 12.6 ns that run switches gear B on and the tracking units off in the same 11 ps edge (10 to 90 %), and the split gear varactors of this release put twice as many drivers on `vdrv` behind those controls. Typical and slow ran through, and the same bench had passed at fast with the one-sided varactors.

Three copies of the fast deck were run alone (`/work/scratch` outside the repository, ngspice on one thread). Moving the tracking units' edge 100 ps later still stopped the run, at 12.66 ns, so gear B's edge alone is enough. Edges of 33 ps (tanh over 15 ps) ran through, with and without the move, and gave 2.863 to 3.650 GHz and a least overlap of 788 %, the same range as the fast figures of the CI run of commit 280c75d (2.863 and 3.652 GHz). The deck's code inputs now rise in 33 ps, as a logic output drives them, and the measurement windows, which start 0.5 ns or more after each step, are unchanged.

The committed deck, run alone at typical and slow the same way, gave 2.800 to 3.574 GHz with a least overlap of 566 % (typical) and 2.707 to 3.494 GHz with 420 % (slow), against 567 % and 426 % with the sharper edges in the clean-clone run. No whole CI run was made after the change.
