* CML divide-by-2 with reset start, for the half-rate converter clock
.subckt half_rate_div2 vdd vss vbn half_rst inp inn outp outn

* input coupling
* AC coupled from the output buffer, as cml_div2 is from the tank. 50 fF passes 80% of the
* swing to the clock gates.
XCP inp ckp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN inn ckn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 24.8 kOhm
XRBP ckp ckcm vss sky130_fd_pr__res_high_po_0p35 l=24
XRBN ckn ckcm vss sky130_fd_pr__res_high_po_0p35 l=24

* clock common mode
* 0.72 vdd, 30 uA. Higher than the buffer's 0.64 vdd, so the tails keep headroom hot at 1.71 V.
XRT vdd ckcm vss sky130_fd_pr__res_high_po_0p35 l=16.3
XRB ckcm vss vss sky130_fd_pr__res_high_po_0p35 l=42

* release synchroniser
* Two CML flip-flops on the cell's own clock retime the fall of half_rst, so the divider is
* released about 100 to 210 ps after a clk_out rising crossing at every corner, away from the
* edge where a late release gave runts. The latches are set by half_rst itself, so the hold
* takes effect without a clock and only the release waits for two clock cycles.

* first flip-flop, master transparent while ckn is high
* 8 kOhm, 0.4 V swing at one unit
XS11 vdd q1p vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS12 vdd q1n vss sky130_fd_pr__res_high_po_0p35 l=7.7
* Its data is a constant release, so one device with its gate at vdd is enough.
XS13 q1n vdd sample1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as the data side, 50 uA per micron
XS15 q1p q1n hold1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS16 q1n q1p hold1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow, to add little load to ckp and ckn, whose swing sets the divider's skew
XS17 sample1 ckn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS18 hold1 ckp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit, 50 uA
XS19 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* set, takes the whole tail into q1p while half_rst is high
XS10 q1p half_rst tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first flip-flop, slave transparent while ckp is high
* sized as the master
XS21 vdd q2p vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS22 vdd q2n vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS23 q2n q1p sample2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS24 q2p q1n sample2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS25 q2p q2n hold2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS26 q2n q2p hold2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS27 sample2 ckp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS28 hold2 ckn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS29 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS20 q2p half_rst tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second flip-flop, master transparent while ckn is high
* sized as the first
XS31 vdd q3p vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS32 vdd q3n vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS33 q3n q2p sample3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS34 q3p q2n sample3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS35 q3p q3n hold3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS36 q3n q3p hold3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS37 sample3 ckn tail3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS38 hold3 ckp tail3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS39 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS30 q3p half_rst tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second flip-flop, slave transparent while ckp is high
* Two units into the same 8 kOhm give 0.8 V of swing. The CML-to-CMOS pair below needs it to
* steer, because its loads leave little headroom at slow.
XS41 vdd q4p vss sky130_fd_pr__res_high_po_0p35 l=7.7
XS42 vdd q4n vss sky130_fd_pr__res_high_po_0p35 l=7.7
* as the other latches, the larger current only speeds the edge
XS43 q4n q3p sample4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS44 q4p q3n sample4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS45 q4p q4n hold4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS46 q4n q4p hold4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS47 sample4 ckp tail4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS48 hold4 ckn tail4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two units, 0.1 mA
XS49 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XS40 q4p half_rst tail4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML to CMOS
* The input pair's currents are mirrored to a rail-to-rail node, pulled up on the release side
* and down on the hold side. The release edge needs only the one PMOS mirror.
* standard Vt, so the pair still steers with its drains low at slow
XK1 mirror_up q4p convert_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 mirror_down q4n convert_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units, 0.1 mA
XK3 convert_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* wide enough to keep the input pair's drains near 0.7 V at slow, where it still steers
XK4 mirror_up mirror_up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XK5 mirror_down mirror_down vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the diode, so the release pull-up wins while the pull-down is still turning off
XK6 reset_sync_b mirror_up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* as its diode
XK7 mirror_sink mirror_down vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* small, it only has to keep reset_sync_b under the inverter's threshold (0.64 V at most)
XK8 mirror_sink mirror_sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK9 reset_sync_b mirror_sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half a unit keeps each diode conducting. Without it the release side starts from vdd,
* which delays the edge most at slow.
XK12 mirror_up vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK13 mirror_down vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Minimum inverter, as the SoC driver that the reset sequencer was tuned with. A sharper fall
* shortens the pull-low below and leaves the first low half-period at 76% of the swing (fast_hot).
XK10 reset_sync reset_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK11 reset_sync reset_sync_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset release order
* The outn side of the slave reset lets go on reset_sync itself, and the rest about two gate
* delays later on reset_late. In between, the slave's whole current pulls outp low, so the
* latches always start from a full 0 even though the held output sits at its common mode.
* skewed high, so reset_b rises early in the falling edge
XMI1 reset_b reset_sync vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2 reset_b reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* skewed low, so reset_late falls soon after
XMI3 reset_late reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4 reset_late reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master latch, transparent while ckn is high
* 1.66 kOhm, 0.5 V swing at 0.3 mA
XRM1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=6
XRM2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=6
* small, because the data pair loads the output nodes
XM1 mp outp sm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 mn outn sm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 sm ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 hm ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 units, 0.3 mA
XM7 tm vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* master reset, holds 0 by taking the whole master current into mp
XMR1 mp reset_sync tm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMR2 mn vss tm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* start pulse, from reset_b rising to reset_late falling
* It steers the transparent master to 1 while the slave is being pulled low, so a release
* late in the clock cycle still makes the next rising edge.
XMS1 mn reset_b set_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 set_mid reset_late sm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 mp vss sm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slave latch, transparent while ckp is high
* Both output edges follow a rising input crossing. The skew budget is set here, so the
* load is 657 Ohm for 0.4 V of swing at 0.6 mA, and the buffer restores the swing.
XRS1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.65
XRS2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.65
XM11 outn mp ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM12 outp mn ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* hold pair as wide as the clock pair, so it still regenerates hot at 1.71 V
XM13 outp outn hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM14 outn outp hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM15 ss ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM16 hs ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 12 units, 0.6 mA
XM17 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* slave reset
* The two halves split the slave current evenly, so the held output sits at the running
* common mode with no differential level. Any held level would pass the buffer's coupling
* capacitors as a baseline step and skew the first few nanoseconds after release.
XMR3 outp reset_late ts vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMR4 outn reset_sync ts vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire load estimate
XWCP ckp vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XWCN ckn vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XWMP mp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XWMN mn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XWOP outp vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XWON outn vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends half_rate_div2
