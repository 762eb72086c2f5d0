* Kuslo preset: switched vdd/2 divider onto vctrl and the C1 node
.subckt preset vdd vss preset vctrl vc1

* preset inverter
XMPI preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, 2 kohm Thevenin
* Both switches are wide because any difference in their on resistance moves vmid by about 0.1 mV per ohm.
XMDP div_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRDT1 div_top div_top_m vss sky130_fd_pr__res_high_po_1p41 l=8.6
XRDT2 div_top_m vmid vss sky130_fd_pr__res_high_po_1p41 l=8.6
XRDB1 vmid div_bot_m vss sky130_fd_pr__res_high_po_1p41 l=8.6
XRDB2 div_bot_m div_bot vss sky130_fd_pr__res_high_po_1p41 l=8.6
XMDN div_bot preset vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* transmission gates
* Low-threshold devices, because a regular PMOS does not turn on with its source near vdd/2.
XTVN vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XTVP vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XTCN vc1 preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XTCP vc1 preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* wire load estimate
XCWM vmid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
