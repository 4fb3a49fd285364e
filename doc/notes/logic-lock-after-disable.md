# Lock high for one edge after a disable

The `fast_relock` case of the logic testbench clears CTRL.ENABLE in lock before it writes the stored codes. With the slow and the fast model parameter files, the testbench's lock check then found `lock` high at one reference edge with the DCO phase 0.498 and 0.367 cycles from the decision point, with the core already in Start.

On the edge that the core sees `enable` low, it enters Start and puts its configured codes on the banks at once, while its lock flag is registered and falls one edge later. The DCO moved by several bands within that cycle.

The top level now gates the core's flag with the core's `enable`, which falls before the codes change, so `lock` falls on the disable itself. The gate also covers the bias going off, as the warm-up flag is part of `enable`. The core's one-edge lag remains for its own exits from tracking.
