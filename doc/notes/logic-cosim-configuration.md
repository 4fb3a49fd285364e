# Configuration of the cosimulated logic

The first plan set the core's configuration inputs from `+relock=1`-style plusargs in the d_cosim `sim_args` parameter. The Verilator shim that vlnggen compiles into every library stores `sim_args` but never passes them to the Verilator context, so `$value$plusargs` found nothing. Parameters overridden with `-G` at build time worked, but gave one library a configuration, and the preset codes of a relock start differ from corner to corner.

A wrapper that read `name value` lines with `$fopen` and `$fscanf` crashed ngspice with a double free at the first time step, and `$fatal` inside the library left ngspice hanging instead of exiting. The shim frees its Verilator context when its setup returns, which is the likely cause of both.

The wrapper now reads `trisco_cosim.cfg` from the run folder with `$readmemh`: a marker word, then every setting in a fixed order. The bench runner writes the file from the deck's `*cosim NAME VALUE` lines (and `*cosim.CORNER NAME VALUE` lines for one corner). `$readmemh` only warns about a missing file, so the wrapper holds the core in reset unless the marker is there, and a run without the file fails its own checks instead of running with unknown settings.
