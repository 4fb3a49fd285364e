# vlnggen output name with SystemVerilog sources

The first `ngspice vlnggen` build of the cosimulation wrapper wrote its library to a hidden file `.so` and its objects to `_obj_dir`, in `build/cosim`. ngspice still reported success.

vlnggen names the library after the first source whose name ends in `.v`. With only `.sv` sources it finds none and falls back to an empty base name. It also exits with status 0 when Verilator or the compiler fails.

The build now links `cosim/trisco_cosim.sv` as `trisco_cosim.v` in its own directory and passes `-sv`, so the library is named `trisco_cosim.so`. The make rule checks that the library exists and prints the vlnggen log when it does not.
