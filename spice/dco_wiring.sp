* DCO tank wiring estimate
.subckt dco_wiring outp outn ct vss

* Routes that neither drawn cell holds, on the floorplan of the note on the tank
* wiring estimate, each sized by its length from Magic's extraction of 100 um
* test lines of the same layer, width and spacing with the kit's nominal rules.
clead_p outp vss 4.3f ; coil lead, 40 um, TopMetal1 5 um
clead_n outn vss 4.3f
ccoarse_p outp vss 7.8f ; core pins to coarse bank, 100 um (65 um paired), TopMetal1 3 um
ccoarse_n outn vss 7.8f
cspine_p outp vss 5.5f ; coarse bank down to the acquisition and fine banks, 80 um paired, TopMetal1 3 um
cspine_n outn vss 5.5f
cacq_p outp vss 3.8f ; acquisition bank bus over its units, 40 um, TopMetal1 3 um
cacq_n outn vss 3.8f
cfine_p outp vss 5.6f ; fine bank bus over its units, 60 um, TopMetal1 3 um
cfine_n outn vss 5.6f
cstages_p outp vss 5.7f ; feed to sampler, cml2cmos and cml_buf, 80 um paired and 3 drops of 8 um, Metal5 2 um
cstages_n outn vss 5.7f

* Coupling where the pair runs 5 um apart (3 um on Metal5), and the crossover
* of outn under the outp coil lead
cpair outp outn 7.2f ; 65 + 80 um TopMetal1, 80 um Metal5, crossover 1.4 fF

cct ct vss 10.3f ; coil centre tap to core ct pin, 110 um, TopMetal1 3 um
.ends dco_wiring
