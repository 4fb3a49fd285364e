* Tank coil
* The kit has no inductor model, so the 1.5 nH centre-tapped coil is a pi model
* of two coupled halves. Each half is 0.46875 nH with k = 0.6, which keeps
* 2*0.46875n*(1 + 0.6) = 1.5 nH differential and leaves 0.46875n*(1 - 0.6)/2 =
* 0.094 nH of common-mode inductance at the centre tap (0.375 nH uncoupled).
* Series R sets Q = 10 at 3.2 GHz (3.0 ohm in all), and each end carries an
* estimated 30 fF to the substrate (node 0).
.subckt coil outp outn ct
lp outp mp 0.46875n
rp mp ct 1.508
* Dots at outp and mn, so that a differential current aids in both halves
ln mn outn 0.46875n
rn mn ct 1.508
kpn lp ln 0.6
cp outp 0 30f
cn outn 0 30f
.ends coil
