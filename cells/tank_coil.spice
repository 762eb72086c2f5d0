* tank_coil: centre-tapped 2 nH differential coil
.subckt tank_coil outp outn ct

* each half 1 nH, 2.29 ohm for Q 11 at 4 GHz
lhalfp outp midp 1n
rhalfp midp ct 2.285
lhalfn outn midn 1n
rhalfn midn ct 2.285

* oxide to substrate, 25 fF a port (estimate for a 2 nH top-metal spiral)
cportp outp 0 25f
cportn outn 0 25f
ctap ct 0 50f

.ends tank_coil
