# DCO tail PMOS out of saturation

The first core used a 20 um cross-coupled pair. In a single-point transient at typical (band 0, acquisition word 0), the centre tap sat at 0.82 V and the supply current was 4.55 mA instead of 5 mA. With a 60 um pair the current was right at typical, but the pushing bench at slow gave 31 MHz/V for the all-on word, against the 15 MHz/V budget.

The tail is 50 copies of the bias unit (4 um / 0.5 um PMOS at 100 uA), which needs about 0.92 V of source-gate voltage, so its overdrive is close to 0.5 V. A narrow pair needs a large gate-source voltage at 2.5 mA a side, which raises the centre tap and leaves the tail little drain-source voltage. At slow with the all-on word the centre tap was 0.63 V, the tail had 0.49 V, and its current moved by 1.6 % for a 40 mV supply step. The swing followed, and the varactors turned that into frequency.

The pair is now 160 um (80 fingers), and the fixed tank capacitor was reduced to keep the 3.6 GHz top. A 180 um trial put the centre tap between 0.43 V and 0.48 V over the three corners. With the final sizes the pushing bench gives between -13.9 and +9.2 MHz/V over the three corners and both words. The all-off word is now the worse one (-13.9 MHz/V at fast). Its cause was not isolated. In the 180 um trial the swing at that word moved by about 0.2 % for the 40 mV step while the centre tap stayed within 0.5 mV.
