* CML master-slave divide-by-2
.subckt cml_div2 vdd vss vbn inp inn outp outn

* input coupling
* The input is AC coupled because the VCO tank sits at a common mode of vdd, which leaves
* no headroom for the clock pair. 50 fF passes 80% of the swing to the clock gates, and the
* tank sees about 15 fF and 41 kOhm on each side.
XCP inp ckp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN inn ckn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 24.8 kOhm
XRBP ckp ckcm vss sky130_fd_pr__res_high_po_0p35 l=24
XRBN ckn ckcm vss sky130_fd_pr__res_high_po_0p35 l=24

* clock common mode
* 0.64 vdd, 30 uA
XRT vdd ckcm vss sky130_fd_pr__res_high_po_0p35 l=20.7
XRB ckcm vss vss sky130_fd_pr__res_high_po_0p35 l=37.6

* master latch, transparent while ckp is high
* 1.0 kOhm, 0.6 V swing at 0.6 mA
XRM1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=3.14
XRM2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=3.14
* lvt leaves room for three devices under the load at 1.71 V
XM1 mp outp sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 mn outn sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* hold pair wider than the data pair, so the latch still holds at 1 GHz in the slow corner
XM3 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* steers fully with 0.4 V of clock
XM5 sm ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM6 hm ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 12 units, 0.6 mA
XM7 tm vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* slave latch, transparent while ckn is high
XRS1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.14
XRS2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.14
XM11 outn mp ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM12 outp mn ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM13 outp outn hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM14 outn outp hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM15 ss ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM16 hs ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM17 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.ends cml_div2
