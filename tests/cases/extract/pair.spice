* small cell for the extraction tests
.subckt pair vdd vss outp outn tf
xpairp outp outn tf vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpairn outn outp tf vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfilterc0 tf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfilterc1 tf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xvar outp vdd vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=3
xbias outp vdd vss sky130_fd_pr__res_high_po_0p35 l=10
.ends pair
