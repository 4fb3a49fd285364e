# Divider chain operating point at slow and cold

The `div` bench failed before its first transient in a run at the slow process and supply with the temperature at -40 C. ngspice reported that gmin stepping, source stepping and the transient operating point all failed. The same deck had passed at the typical, slow and fast corners.

The cause is the DC state of the chain. With no input swing, the self-biased buffer parks its outputs near mid-rail, so both TSPC stages see a clock at mid-rail. Their stages then form a high-gain loop with no dependable DC solution. Operating-point runs of parts of the chain at slow and -40 C showed that div8 alone converges and the buffer alone converges only through the transient operating point, while the buffer with the two TSPC stages does not. Skewing the buffer's second stage (2 um NMOS, 8 um PMOS) gave a clean operating point but stopped the chain at 4.4 GHz at the slow corner, and at 3.6 GHz with 0.4 V input. Skewing only the output stage (3 um NMOS, 8 to 12 um PMOS) converged at 12 um alone and still left the buffer output at mid-rail.

The buffer stays balanced, and the bench now ramps vdd from 0 V over 0.5 ns and releases `rstb` at 3 ns. You must do the same (or start with `uic` and preset nodes) in any deck that contains the chain.
