* CML clock output buffer
.subckt cml_buffer vdd vss vbn inp inn outp outn

* input coupling
* AC coupled from the tank, whose common mode is vdd. The tank sees about 15 fF and
* 21 kOhm on each side.
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRBP gp gcm vss sky130_fd_pr__res_high_po_0p35 l=24
XRBN gn gcm vss sky130_fd_pr__res_high_po_0p35 l=24

* gate common mode
* 0.64 vdd, 30 uA
XRT vdd gcm vss sky130_fd_pr__res_high_po_0p35 l=20.7
XRB gcm vss vss sky130_fd_pr__res_high_po_0p35 l=37.6

* output stage
* 508 Ohm, 0.5 V swing at 1 mA
XRL1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1
XRL2 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1
* switches fully on the tank swing
XM1 outn gp t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 outp gn t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 20 units, 1 mA
XM3 t vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* wire load estimate
* the outputs run to the ADC clock divider, about 20 fF each
XWGP gp vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XWGN gn vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XWOP outp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XWON outn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends cml_buffer
