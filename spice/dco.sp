* Digitally controlled oscillator
.subckt dco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0
+ early gear1 gear0 beta3 beta2 beta1 beta0 vfine vctl vdrv vbp vdd vss
xcore outp outn ct vbp vdd vss dco_core
xcoarse outp outn band3 band2 band1 band0 vctl vss dco_bank_coarse
xacq outp outn acq5 acq4 acq3 acq2 acq1 acq0 vctl vdrv vss dco_bank_acq
xfine outp outn early gear1 gear0 beta3 beta2 beta1 beta0 vfine vctl vdrv vdd vss dco_bank_fine
xcoil outp outn ct coil

* Tank wiring inside the core and coarse bank comes with their extraction, and
* the routes between them, to the coil and to the undrawn blocks are estimated.
xwiring outp outn ct vss dco_wiring

* bank rails to the undrawn banks
cwctl vctl vss 10f
cwdrv vdrv vss 10f
.ends dco
