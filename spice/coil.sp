* Tank coil
* The kit has no inductor model, so the 1.5 nH centre-tapped coil is a pi model
* of two uncoupled halves. Series R sets Q = 10 at 3.2 GHz (3.0 ohm in all), and
* each end carries an estimated 30 fF to the substrate (node 0).
.subckt coil outp outn ct
lp outp mp 0.75n
rp mp ct 1.508
ln outn mn 0.75n
rn mn ct 1.508
cp outp 0 30f
cn outn 0 30f
.ends coil
