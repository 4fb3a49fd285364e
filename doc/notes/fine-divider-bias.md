# Fine bank dividers kicked vctl every cycle

With every driver on `vdrv` but the gear C and tracking dividers still biased from `vctl`, the rail bench at typical showed `vctl` 4 mV lower in every cycle with `early` high and back within 0.5 mV in the next. Each edge of a gear C or tracking driver moves its divider node through the varactor, and the 20 kohm bias returns that charge (about 25 fC an edge) to `vctl` within 2 ns. Only the 9.6 pF of the control rail's last filter capacitor holds it, so the rail alternated with the decisions. `vdrv`, referred to `vctl`, followed the mean and moved by 2.1 mV, twice what it may.

The four divider resistors now return to `vdrv`, whose 45 ohm output absorbs the same charge within a nanosecond. `vctl` keeps the coarse bank and the bias of the vfine varactor, whose node does not switch.
