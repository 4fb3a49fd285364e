# Bias sum mirror read 18 % high

After the two bias legs were summed into one NMOS diode and turned back to PMOS for the outputs, the typical run gave 121 uA on `vbn` while the DCO tail read 104 uA a unit.

The sum diode works in weak inversion at about 3 uA a unit with 0.3 V on its drain. Its copy for the PMOS turn sat at 0.62 V, and in weak inversion that drain-voltage difference moves the current by nearly 20 % even at 1 um length.

The PMOS turn was removed. Every PMOS output now takes one device on each leg's gate (for example four units on each for the 100 uA into `vbn`), so no copy runs at a different drain voltage from its diode.
