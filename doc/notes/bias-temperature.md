# Bias current followed temperature

The first bias was a weak-inversion beta multiplier alone. Its corner runs gave a DCO tail of 5.1 mA at typical, 4.6 mA at slow and 5.7 mA at fast, but the crossing runs gave 3.1 mA at slow and -40 C and 6.5 mA at fast, 105 C and 1.14 V. The DAC reference followed, with vrefh at 0.99 V in the hot fast crossing, 0.15 V below the supply.

A beta multiplier in weak inversion sets its current by n kT/q ln K over the resistor, so the current rises with absolute temperature. The slow and fast corners hide this because their temperatures push against their process.

A second leg now forces the gate-source voltage of one NMOS unit across a 22 kohm rppd, which gives a current that falls with temperature. The outputs take one part from the rising leg for every three from the falling leg. From -40 to 105 C the tail now moves by about 2 % at each process corner, and the crossings give 3.9 and 5.3 mA. The remaining spread (4.2 mA at slow, 5.9 mA at fast) follows the rppd sheet resistance.
