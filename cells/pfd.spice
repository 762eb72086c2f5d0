* Kuslo phase-frequency detector with late-phase samplers
.subckt pfd vdd vss ref fb up up_b dn dn_b up_late dn_late

* up flip-flop
* up_n and dn_n are dynamic. They float high while the clock is low, so a deck that starts
* mid-cycle must set them, and the arm nodes, by .ic.
XMup1 up_arm_p ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arm precharge while the clock is low
XMup2 up_arm reset up_arm_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off during reset, so no fight with the discharge
XMup3 up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ arm discharge, in the reset loop
XMup4 up_n up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ clears the output, in the reset loop
XMup5 up_n ref up_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock-to-output edge
XMup6 up_stack up_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMup7p up_q up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light load, feeds only the NAND and the sampler
XMup7n up_q up_n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* dn flip-flop
XMdn1 dn_arm_p fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arm precharge while the clock is low
XMdn2 dn_arm reset dn_arm_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off during reset, so no fight with the discharge
XMdn3 dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ arm discharge, in the reset loop
XMdn4 dn_n dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ clears the output, in the reset loop
XMdn5 dn_n fb dn_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock-to-output edge
XMdn6 dn_stack dn_arm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdn7p dn_q dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light load, feeds only the NAND and the sampler
XMdn7n dn_q dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* reset NAND and delay
XMrs1 reset_n up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrs2 reset_n dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrs3 reset_n up_q reset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrs4 reset_stack dn_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdap reset_mid reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay cell, the long PMOS sets the delay
XMrdan reset_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdbp reset_late_n reset_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrdbn reset_late_n reset_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrs5p reset reset_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four gates and the reset line
XMrs5n reset reset_late_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCreset reset vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ wire load estimate

* up and up_b drivers
XMupo0p up_s up_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24  $ keeps the driver load off the dynamic node, and three times the first cut so that up rises early
XMupo0n up_s up_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMupo1p up_a up_s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24  $ drives the larger last stage
XMupo1n up_a up_s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMupo2n up_t vdd up_s vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ matched to the delay of o1
XMupo2p up_t vss up_s vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24
XMupo3p up up_a vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16  $ drives a local gate in the pump (11.5 um of gate), 6 fF of its wiring and the wire estimate below, with edges near 40 ps at fast
XMupo3n up up_a vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
XMupo4p up_b up_t vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16  $ the same for up_b (12 um of gate, 9 fF)
XMupo4n up_b up_t vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
XMupo5p up_t up_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ cross-coupled pair pulls the edges together
XMupo5n up_t up_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMupo6p up_a up_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMupo6n up_a up_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCup up vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ estimate of the route to the pump, which the pump's extraction does not hold
XCupb up_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ estimate of the route to the pump, which the pump's extraction does not hold

* dn and dn_b drivers
XMdno0p dn_s dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24  $ as on the up side
XMdno0n dn_s dn_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMdno1p dn_a dn_s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24  $ drives the larger last stage
XMdno1n dn_a dn_s vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMdno2n dn_t vdd dn_s vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ matched to the delay of o1
XMdno2p dn_t vss dn_s vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.4616 pd=5.62 ps=11.24
XMdno3p dn dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.15 nf=2 ad=1.4355 as=2.871 pd=10.48 ps=20.96  $ sized as up for equal edges, though dn's local gate is light (4 um of gate)
XMdno3n dn dn_a vss vss sky130_fd_pr__nfet_01v8 w=4.95 l=0.15 nf=2 ad=0.7177 as=1.4355 pd=5.53 ps=11.06
XMdno4p dn_b dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.15 nf=2 ad=1.4355 as=2.871 pd=10.48 ps=20.96  $ drives 11 um of local gate and 7 fF of wiring
XMdno4n dn_b dn_t vss vss sky130_fd_pr__nfet_01v8 w=4.95 l=0.15 nf=2 ad=0.7177 as=1.4355 pd=5.53 ps=11.06
XMdno5p dn_t dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ cross-coupled pair pulls the edges together
XMdno5n dn_t dn_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdno6p dn_a dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdno6n dn_a dn_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCdn dn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ estimate of the route to the pump, which the pump's extraction does not hold
XCdnb dn_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ estimate of the route to the pump, which the pump's extraction does not hold

* ref window delay
XMrefd0p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ cells see a falling input, as in the reset path
XMrefd0n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd1ap ref_delay1_mid ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay cell
XMrefd1an ref_delay1_mid ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd1bp ref_delay1 ref_delay1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd1bn ref_delay1 ref_delay1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd2ap ref_delay2_mid ref_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMrefd2an ref_delay2_mid ref_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd2bp ref_delay2 ref_delay2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd2bn ref_delay2 ref_delay2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd3ap ref_delay3_mid ref_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMrefd3an ref_delay3_mid ref_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd3bp ref_delay3 ref_delay3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd3bn ref_delay3 ref_delay3_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd4ap ref_delay4_mid ref_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMrefd4an ref_delay4_mid ref_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd4bp ref_delay4 ref_delay4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd4bn ref_delay4 ref_delay4_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd5ap ref_delay5_mid ref_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMrefd5an ref_delay5_mid ref_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd5bp ref_late_n ref_delay5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd5bn ref_late_n ref_delay5_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrefd6p ref_late ref_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrefd6n ref_late ref_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up late sampler
XMups1n up_master ref_late_n up_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static latches, minimum size at 125 MHz
XMups1p up_master ref_late up_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups2p up_master_n up_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMups2n up_master_n up_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups3p up_master_fb up_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups3n up_master_fb up_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups4n up_master ref_late up_master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups4p up_master ref_late_n up_master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups5n up_slave ref_late up_master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups5p up_slave ref_late_n up_master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups6p up_slave_n up_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMups6n up_slave_n up_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups7p up_slave_fb up_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups7n up_slave_fb up_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups8n up_slave ref_late_n up_slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups8p up_slave ref_late up_slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMups9p up_late up_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ wire to the control logic
XMups9n up_late up_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCuplate up_late vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ wire load estimate

* fb window delay
XMfbd0p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ cells see a falling input, as in the reset path
XMfbd0n fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd1ap fb_delay1_mid fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay cell
XMfbd1an fb_delay1_mid fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd1bp fb_delay1 fb_delay1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd1bn fb_delay1 fb_delay1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd2ap fb_delay2_mid fb_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMfbd2an fb_delay2_mid fb_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd2bp fb_delay2 fb_delay2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd2bn fb_delay2 fb_delay2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd3ap fb_delay3_mid fb_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMfbd3an fb_delay3_mid fb_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd3bp fb_delay3 fb_delay3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd3bn fb_delay3 fb_delay3_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd4ap fb_delay4_mid fb_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMfbd4an fb_delay4_mid fb_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd4bp fb_delay4 fb_delay4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd4bn fb_delay4 fb_delay4_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd5ap fb_delay5_mid fb_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same cell
XMfbd5an fb_delay5_mid fb_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd5bp fb_late_n fb_delay5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd5bn fb_late_n fb_delay5_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbd6p fb_late fb_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbd6n fb_late fb_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn late sampler
XMdns1n dn_master fb_late_n dn_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static latches, minimum size at 125 MHz
XMdns1p dn_master fb_late dn_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns2p dn_master_n dn_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdns2n dn_master_n dn_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns3p dn_master_fb dn_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns3n dn_master_fb dn_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns4n dn_master fb_late dn_master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns4p dn_master fb_late_n dn_master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns5n dn_slave fb_late dn_master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns5p dn_slave fb_late_n dn_master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns6p dn_slave_n dn_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdns6n dn_slave_n dn_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns7p dn_slave_fb dn_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns7n dn_slave_fb dn_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns8n dn_slave fb_late_n dn_slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns8p dn_slave fb_late dn_slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdns9p dn_late dn_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ wire to the control logic
XMdns9n dn_late dn_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCdnlate dn_late vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ wire load estimate

.ends pfd
