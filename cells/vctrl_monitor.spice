* Kuslo vctrl window monitor
.subckt vctrl_monitor vdd vss vbn vctrl vctrl_high vctrl_low

* threshold divider, 0.75 and 0.25 of vdd
XR1 vdd ref_high vss sky130_fd_pr__res_high_po_0p35 l=97  $ 90 kohm a quarter, 5 uA
XR2 ref_high ref_mid vss sky130_fd_pr__res_high_po_0p35 l=97
XR3 ref_mid ref_low vss sky130_fd_pr__res_high_po_0p35 l=97
XR4 ref_low vss vss sky130_fd_pr__res_high_po_0p35 l=97

* PMOS bias from vbn
XMB1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a fifth of the unit, 10 uA
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator, NMOS pair for the 1.35 V input
* The mirror load is lvt to keep its drains high enough for the pair to stay saturated with
* the gates at 0.75 vdd. A standard-vt load put the pair in triode at cold and moved the threshold by 30 mV.
XMH1 high_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail
XMH2 high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for offset
XMH3 high_stage ref_high high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, see above
XMH5 high_stage high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6 high_gain high_stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice XMH5, matches the 10 uA sink
XMH7 high_gain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH8 vctrl_high high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH9 vctrl_high high_gain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, PMOS pair for the 0.45 V input
XML1 low_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
XML2 low_mirror ref_low low_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for offset
XML3 low_stage vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 low_stage low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 low_gain low_stage vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice XML5, matches the 10 uA source
XML7 low_gain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 vctrl_low low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9 vctrl_low low_gain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XCH vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ wire load estimate
XCL vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ wire load estimate
.ends vctrl_monitor
