* Kuslo charge pump: cascoded current steering with a replica-held dummy node
.subckt charge_pump vdd vss vbn up up_b dn dn_b preset vctrl

* preset inverter
XMPI preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch drivers, each beside its switch
* Each is a NAND or NOR that also parks its switch towards the dummy node while preset is high.
* The input device of each stack sits at the output and the preset device at the rail. Sizes
* set the delays from up to sw_up_v and from dn_b to sw_dn_v equal at typ, and the charge of an
* in-phase comparison near zero at every corner.
* sw_up_v = NAND(up, preset_b)
XUVN1 sw_up_v up up_v_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turns XMP3 on, as fast as XDVP1 turns XMN3 on at typ
XUVN2 up_v_mid preset_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ in series, same width
XUVP1 sw_up_v up vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ turns XMP3 off, as fast as XDVN1 turns XMN3 off at typ
XUVP2 sw_up_v preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ second finger of the same device, holds sw_up_v high in preset
* sw_up_d = NOR(up_b, preset)
XUDP1 sw_up_d up_b up_d_mid vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ turns XMP4 off just after XMP3 comes on
XUDP2 up_d_mid preset vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ in series, same width
XUDN1 sw_up_d up_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ turns XMP4 on as XMP3 goes off
XUDN2 sw_up_d preset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds sw_up_d low in preset
* sw_dn_v = NOR(dn_b, preset)
XDVP1 sw_dn_v dn_b dn_v_mid vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ turns XMN3 on
XDVP2 dn_v_mid preset vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ in series, same width
XDVN1 sw_dn_v dn_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ turns XMN3 off
XDVN2 sw_dn_v preset vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ holds sw_dn_v low in preset
* sw_dn_d = NAND(dn, preset_b)
XDDN1 sw_dn_d dn dn_d_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow on purpose: XMN4 goes off after XMN3 is on, so sink_c is never left floating
XDDN2 dn_d_mid preset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series, same width
XDDP1 sw_dn_d dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ turns XMN4 on as XMN3 goes off
XDDP2 sw_dn_d preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds sw_dn_d high in preset

* Sink and source are four copies of the reference devices, not wider ones, so each copy
* matches the reference finger for finger.

* reference branch
XMR1 ref_s vbn vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.5 nf=2 ad=0.9976 as=1.9952 pd=7.46 ps=14.92 $ 6.88 wide for 330 uA at the 0.25 V drain of the sink, where the unit diode sits at 0.86 V
XMR2 vbp vcn ref_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMR3 ref_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMR4 vbp vcp ref_p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* sink
XMN1a sink_s vbn vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.5 nf=2 ad=0.9976 as=1.9952 pd=7.46 ps=14.92
XMN1b sink_s vbn vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.5 nf=2 ad=0.9976 as=1.9952 pd=7.46 ps=14.92
XMN1c sink_s vbn vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.5 nf=2 ad=0.9976 as=1.9952 pd=7.46 ps=14.92
XMN1d sink_s vbn vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.5 nf=2 ad=0.9976 as=1.9952 pd=7.46 ps=14.92
XMN2a sink_c vcn sink_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2b sink_c vcn sink_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2c sink_c vcn sink_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2d sink_c vcn sink_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN3 vctrl sw_dn_v sink_c vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN4 dummy sw_dn_d sink_c vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* source
XMP1a source_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMP1b source_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMP1c source_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMP1d source_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMP2a source_c vcp source_s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMP2b source_c vcp source_s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMP2c source_c vcp source_s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMP2d source_c vcp source_s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMP3 vctrl sw_up_v source_c vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMP4 dummy sw_up_d source_c vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* cascode gate bias
* vcn takes its current from the vcp branch, not from vbp, so the cascodes cannot latch off with vbp at vdd.
XMCP1 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCP2 vcp vcp vcp_r vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRCP vdd vcp_r vss sky130_fd_pr__res_high_po_0p35 l=3.5
XMCN1 vcn vcp vcn_p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRCN1 vdd vcn_p vss sky130_fd_pr__res_high_po_0p35 l=3.5
XMCN2 vcn vcn vcn_r vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRCN2 vcn_r vss vss sky130_fd_pr__res_high_po_0p35 l=4.5

* replica amplifier, NMOS input half
XMAT amp_n_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMA1 amp_n_l vctrl amp_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMA2 amp_n_r dummy amp_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMA3 amp_n_l amp_n_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 amp_n_r amp_n_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 dummy amp_n_l vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMA6 amp_n_m amp_n_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA7 amp_n_m amp_n_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA8 dummy amp_n_m vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* replica amplifier, PMOS input half
XMBT amp_p_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ four 3 um fingers, to fit the amplifier row
XMB1 amp_p_l vctrl amp_p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB2 amp_p_r dummy amp_p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB3 amp_p_l amp_p_l vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 amp_p_r amp_p_r vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 dummy amp_p_l vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMB6 amp_p_m amp_p_r vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 amp_p_m amp_p_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 dummy amp_p_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* dummy node hold and compensation
XCD1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCD2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCD3 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCD4 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* bias decoupling
XCBP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP vdd vcp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
