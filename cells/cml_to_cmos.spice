* CML to CMOS converter
.subckt cml_to_cmos vdd vss vbn inp inn out

* Both inputs are AC coupled into inverters that bias themselves at their own trip point,
* so the duty cycle does not depend on the CML common mode. vbn is not used here.

* input coupling
* 98 fF, over 90% of the swing reaches the gate
XCP inp ai sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN inn bi sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased inverters
* 50 kOhm feedback
XRFA ao ai vss sky130_fd_pr__res_high_po_0p35 l=50
XRFB bo bi vss sky130_fd_pr__res_high_po_0p35 l=50
* near minimum to keep the trip-point current low
XPA ao ai vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA ao ai vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB bo bi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB bo bi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second inverters
XPA2 a2 ao vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 a2 ao vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2 b2 bo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 b2 bo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled keepers
* weaker than the second inverters, they only pull a2 and b2 into opposite phase
XPKA a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNKA a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKB b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNKB b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* drives a tspc_div2 clock and its wire
XPO out b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO out b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a2 gets the same load as b2 to keep both paths at the same delay
XPD a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate
XWO out vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends cml_to_cmos
