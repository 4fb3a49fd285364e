# Driver rail too soft with a small follower

The first `vdrv` was a PMOS source follower fed by 100 uA from the bias mirrors, its gate one NMOS threshold below `vctl`. A run of the rail bench's pattern at typical, with the acquisition word stepping across the thermometer boundary every other cycle, drew 12.2 uA on average from the rail, and the rail's 660 ohm output resistance turned that into a 10 mV drop of its mean. Its ripple ratio was 1/33 at typical and 1/14 at slow.

The switching charge is real (an MSB unit of the acquisition bank takes about 130 fC each time it turns off), so the rail was made stiffer rather than the load smaller. A follower at 1.2 mA (45 ohm at typical, 67 ohm at slow) still let the mean of a cycle drop by 0.9 mV at typical and 1.3 mV at slow. The follower now carries about 2.4 mA, with W = 3200 um at minimum length, which gives 25 ohm at typical, 38 ohm at slow and 16 ohm at fast at 10 MHz. The current comes from a local PMOS mirror whose gate is held to vdd by a 15 pF capacitor, because the bias core's `pbias` and `pctat` lines tracked vdd only to about 92 % at 10 MHz and moved the current with the ripple.

Two further faults came up on the way:

- A sink mirrored from `nsum` set the level-shift current, and its own supply ripple reached the follower's gate. The level shift now sinks into an rppd resistor from a node that sees only `vctl`.
- The mirror's reference was at first the level-shift device's own drain current. Its drain then sat one PMOS threshold below vdd, only 75 mV above its source at slow, so the device was in triode and passed 10 % of the ripple into the reference. The reference is now a separate, longer replica with its own resistor, which stays saturated at slow.

The rail costs about 2.9 mW at typical. A class-AB follower, whose pull-up rises as the rail falls, would need far less standing current and was not tried.
