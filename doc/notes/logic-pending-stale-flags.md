# PENDING cleared before the core had acted

The logic testbench's `retry_after_band_fail` case lets a band search fail, disables the loop, writes BAND 7 and enables it with the search off, then reads STATUS back to back until PENDING clears. Run on a copy of the RTL whose PENDING is the old one (a posted word outstanding in the handshake), the first read without PENDING still showed BAND_FAIL at all three model parameter files, so a driver would have taken the old failure for a new one and disabled the loop again.

The handshake's acknowledge returns as soon as the reference domain has taken the word, and the core clears the last run's flags one edge later, after which they still had to cross back. The failures, their causes and the time-outs now cross to `pclk` as one word through a toggle handshake, and that word also carries the number of the last configuration word that the core has acted on, two reference edges after it lands (and after the warm-up on an enable). PENDING stays set until that number matches the last word posted, so the flags read with PENDING clear are those of the new run. With the change the case passes at every parameter file (`python3 -m trisco.logic`, run folder `build/run/logic3`). These are RTL runs around the loop model.
