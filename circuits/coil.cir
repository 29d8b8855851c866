* centre-tapped tank coil, pi model
* 1.0 nH differential gives about 280 ohm of loaded tank resistance, so 4.5 mA of tail
* current sets about 0.8 V differential peak, and the 650 fF it needs at 6.25 GHz leaves
* room for the band bank above the fixed loads of the core, varactor and divider
.subckt coil p n ct vss

* half windings, 0.333 nH each, k 0.5 gives 1.0 nH differential
lhalfp p midp 0.333n
lhalfn ct midn 0.333n
kturns lhalfp lhalfn 0.5

* metal loss for q 10 at 6.25 GHz in differential mode
rhalfp midp ct 1.96
rhalfn midn n 1.96

* oxide to substrate
csubp p vss 20f
csubn n vss 20f
csubct ct vss 10f
.ends coil
