# Output path tails in triode

The first output-path runs (typical and slow) drew 3.3 and 2.7 mA instead of the 3.7 mA set by 37 vbn units. An operating point showed the tail nodes at 0.18 V at typical and 0.14 V at slow, below the 0.25 to 0.3 V that a vbn unit needs.

The input pairs were narrow (8 and 16 um at 0.13 um), so they needed 0.7 V of gate-source voltage. The buffer was re-biased to 0.75 of vdd and its 400 ohm loads dropped the driver's input common mode to vdd - 0.24 V.

The pairs were widened to 24 and 48 um, the buffer re-bias raised to 0.85 of vdd and its loads cut to 330 ohm. The tails then sat at 0.34 to 0.36 V at typical and 0.28 to 0.31 V at slow, and the path drew 3.7 mA at typical and 3.3 mA at slow from the bias of that time.
