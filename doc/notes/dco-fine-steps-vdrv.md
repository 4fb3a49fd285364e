# Gear C and tracking steps grew on the real rails

Once the gear C and tracking dividers took their bias from `vdrv` and the dco bench used the real bias block, the bench at typical gave 397 kHz for gear C and 14.1 kHz for a tracking unit, against 250 kHz and 10.7 kHz before. Gear B moved less, from 0.97 to 1.10 MHz.

The earlier figures were low. Each edge of these drivers pushed about 25 fC through the divider bias into the bench's `vctl` (an ideal source behind 1 kohm and 10 pF), and the dip lowered the gate of the vfine varactor during the measurement window. That raised the frequency against the step and hid part of it. On `vdrv` the charge is absorbed within a nanosecond.

The gear C varactor is now 2.0 um wide in place of 3.6 um and its divider top capacitor 2.5 um square in place of 2.7 um, and the top capacitor of the tracking divider is 2.65 um square in place of 2.9 um. The dco bench at typical then gives 235 kHz for gear C, 10.3 kHz for a tracking unit and 1.10 MHz for gear B.
