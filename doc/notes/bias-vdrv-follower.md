# Driver rail too soft with a small follower

The first `vdrv` was a PMOS source follower fed by 100 uA from the bias mirrors, its gate one NMOS threshold below `vctl`. A run of the rail bench's pattern at typical, with the acquisition word stepping across the thermometer boundary every other cycle, drew 12.2 uA on average from the rail, and the rail's 660 ohm output resistance turned that into a 10 mV drop of its mean. Its ripple ratio was 1/33 at typical and 1/14 at slow.

The switching charge is real (an MSB unit of the acquisition bank takes about 130 fC each time it turns off), so the rail was made stiffer rather than the load smaller. The follower now carries about 1.2 mA, with W = 1600 um at minimum length so that it stays near weak inversion, which gives 45 ohm at typical and 67 ohm at slow. The 1.2 mA comes from a local PMOS mirror whose gate is held to vdd by a 7.8 pF capacitor, because the bias core's `pbias` and `pctat` lines tracked vdd only to about 92 % at 10 MHz and moved the current with the ripple.

Two further faults came up on the way:

- A sink mirrored from `nsum` set the level-shift current, and its own supply ripple reached the follower's gate. The level shift now sinks into an rppd resistor from a node that sees only `vctl`.
- The mirror's reference was at first the level-shift device's own drain current. Its drain then sat one PMOS threshold below vdd, only 75 mV above its source at slow, so the device was in triode and passed 10 % of the ripple into the reference. The reference is now a separate, denser replica (W/L = 2) with its own resistor, which keeps 0.1 V or more across it at slow.
