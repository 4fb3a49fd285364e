# Control rail slow to settle after enable

With the two-pole rppd and cap_cmim filter that gives the control rail its supply rejection, the typical bias run showed `vctl` reaching 99 % of its value 2.8 us after `en`, while `ready` rose after 12 ns. Band search would then start with the bank drivers still on a low rail.

The filter's time constants (about 0.1 and 0.4 us) follow directly from the 10 MHz rejection, so a lighter filter would settle faster only by passing more ripple.

A boost divider with a tenth of the resistance now drives both filter nodes through pass gates until a 6 pF timer, charged by 20 uA from the bias, reaches the gate threshold. `ready` waits for the boost to end. The rail now settles to 1 % in 0.11 to 0.18 us, and `ready` rises 160 to 230 ns after `en` over the three corners.
