* tank_coil: centre-tapped 2 nH differential coil
.subckt tank_coil outp outn ct

* The series resistance stands for the winding's metal loss alone, so it takes the kit's met5
* law (sky130_fd_pr__res_generic_m5: tc1 3.5e-3, tc2 -7.5e-7 about tnom = 30 C) at full weight.
* 2.285 ohm at 30 C gives 1.717 ohm at -40 C, 2.261 at 27 C and 2.914 at 110 C.
.model coil_metal r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* each half 1 nH, 2.29 ohm for Q 11 at 4 GHz
lhalfp outp midp 1n
rhalfp midp ct 2.285 coil_metal $ Q 11 at 30 C, 14.6 at -40 C, 8.6 at 110 C
lhalfn outn midn 1n
rhalfn midn ct 2.285 coil_metal

* oxide to substrate, 25 fF a port (estimate for a 2 nH top-metal spiral)
cportp outp 0 25f
cportn outn 0 25f
ctap ct 0 50f

.ends tank_coil
