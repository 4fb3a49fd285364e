# Gear C varactor too large at minimum size

A gear C varactor directly on the tank gave 0.68 MHz at 0.15 um / 0.3 um and still 0.6 MHz at 0.15 um / 0.13 um, against 250 kHz wanted. Overlap and fringe capacitance set a floor on how small a direct varactor can get.

Gear C now sits on its own capacitive divider (about 11 fF from the tank to a node with 30 fF to vss and a 20 kohm bias to vctl), like the tracking units. The dco bench gives 250 kHz at typical and 235 kHz to 280 kHz at the fast and slow corners.
