* vco_core: NMOS cross-coupled LC VCO core with switched bank, four-tap varactors and tail filter
.subckt vco_core vdd vss outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3

* cross-coupled pair
xpairp outp outn cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 $ gm 1.5 times the eight-finger pair, which let band 15 die at slow and 110 C
xpairn outn outp cs vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 $ gm 1.5 times the eight-finger pair, which let band 15 die at slow and 110 C

* tail source and its gate filter
* The gate filter's corner sits at 40 kHz, so the bias chain's noise reaches the tail 28 dB down
* at the 1 MHz offset, where it would move the amplitude and, through the pair, the frequency.
* Its 4 us time constant would outlast the 64 start-up cycles, so preset shorts the resistor
* until calibration ends. The gate holds no dc current, so opening the switch moves nothing.
xtail tf tailg vss vss sky130_fd_pr__nfet_01v8 w=520 l=1 nf=260 ad=75.4 as=75.98 pd=595.4 ps=599.98 $ 4.8 mA, 52 times the 100 uA bias diode; l=1 for flicker
xtailr vb_tail tailg vss sky130_fd_pr__res_high_po_0p35 l=195 $ 200 kohm, five 39 um strips
xtailc0 vss tailg vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ MOS gate, 5 pF each, 40 kHz corner with the 200 kohm
xtailc1 vss tailg vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xtailc2 vss tailg vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xtailc3 vss tailg vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xtailsw vb_tail preset tailg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ settles the tail within the 64 start-up cycles at slow

* filter capacitor, 12 pF
xfilterc0 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc1 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc2 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc3 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc4 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc5 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* fixed tank capacitance, 356 fF differential
xfixed0 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ trimmed after extraction to re-centre the bands, 356 fF differential with xfixed1
xfixed1 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43

* An off switch has both plates biased to vdd through the resistors, so the
* tank swing cannot forward-bias its junctions or turn it on.
* Each switch gate sits behind its own RC, so it stays an AC ground whatever drives the bit,
* where a gate on the port swung with the tank through Cgd and moved f0 with the driver's impedance.
* bank bit 0
xbankp0 outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47 $ 40 fF a side, 17 fF differential step
xbankn0 outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xswitch0 bankp0 switchg0 bankn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ Q about 30 with its MIM at 4 GHz
xswitchr0 b0 switchg0 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm hides the driver from the gate, and bit 3 settles with 7.5 ns through 1 kohm
xswitchc0 switchg0 vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 56 fF, two and a half times the switch's gate
xbiasp0 bankp0 bitn0 vss sky130_fd_pr__res_high_po_0p35 l=49 $ 50 kohm
xbiasn0 bankn0 bitn0 vss sky130_fd_pr__res_high_po_0p35 l=49
xinvp0 bitn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loaded by resistors only
xinvn0 bitn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loaded by resistors only

* bank bit 1
xbankp1 outp bankp1 sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
xbankn1 outn bankn1 sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32
xswitch1 bankp1 switchg1 bankn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ Q about 30 with its MIM at 4 GHz
xswitchr1 b1 switchg1 vss sky130_fd_pr__res_high_po_0p35 l=10
xswitchc1 switchg1 vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 112 fF, scaled with the switch
xbiasp1 bankp1 bitn1 vss sky130_fd_pr__res_high_po_0p35 l=49
xbiasn1 bankn1 bitn1 vss sky130_fd_pr__res_high_po_0p35 l=49
xinvp1 bitn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loaded by resistors only
xinvn1 bitn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loaded by resistors only

* bank bit 2
xbankp2 outp bankp2 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xbankn2 outn bankn2 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xswitch2 bankp2 switchg2 bankn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ Q about 30 with its MIM at 4 GHz
xswitchr2 b2 switchg2 vss sky130_fd_pr__res_high_po_0p35 l=10
xswitchc2 switchg2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=9.4 $ 226 fF, scaled with the switch
xbiasp2 bankp2 bitn2 vss sky130_fd_pr__res_high_po_0p35 l=49
xbiasn2 bankn2 bitn2 vss sky130_fd_pr__res_high_po_0p35 l=49
xinvp2 bitn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loaded by resistors only
xinvn2 bitn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loaded by resistors only

* bank bit 3
xbankp3 outp bankp3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xbankn3 outn bankn3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xswitch3 bankp3 switchg3 bankn3 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.28 ps=111.86 $ Q about 30 with its MIM at 4 GHz
xswitchr3 b3 switchg3 vss sky130_fd_pr__res_high_po_0p35 l=10
xswitchc3 switchg3 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=14.5 $ 450 fF against 180 fF of gate
xbiasp3 bankp3 bitn3 vss sky130_fd_pr__res_high_po_0p35 l=49
xbiasn3 bankn3 bitn3 vss sky130_fd_pr__res_high_po_0p35 l=49
xinvp3 bitn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loaded by resistors only
xinvn3 bitn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loaded by resistors only

* varactor bias ladder
xladder4 vdd lad4 vss sky130_fd_pr__res_high_po_0p35 l=9.7 $ taps at 0.35, 0.55, 0.75 and 0.95 vdd, 10 uA
xladder3 lad4 lad3 vss sky130_fd_pr__res_high_po_0p35 l=38.8
xladder2 lad3 lad2 vss sky130_fd_pr__res_high_po_0p35 l=38.8
xladder1 lad2 lad1 vss sky130_fd_pr__res_high_po_0p35 l=38.8
xladder0 lad1 vss vss sky130_fd_pr__res_high_po_0p35 l=67.8

* tap filters
* Each tap takes the ladder through 1 Mohm into its 10 pF, a 16 kHz corner, so the ladder's own
* noise and the supply reach the varactors more than 40 dB down at the loop's 2.5 MHz. The taps
* reach 1% of their value 80 us after the supply comes up (slow corner), so vdd must be up that long
* before calibration starts.
xtapfilter1 lad1 varb1 vss sky130_fd_pr__res_high_po_0p35 l=1004 $ 1 Mohm, twenty 50.2 um strips
xtapfilter2 lad2 varb2 vss sky130_fd_pr__res_high_po_0p35 l=1004
xtapfilter3 lad3 varb3 vss sky130_fd_pr__res_high_po_0p35 l=1004
xtapfilter4 lad4 varb4 vss sky130_fd_pr__res_high_po_0p35 l=1004

* tap decoupling, 10 pF a tap
* A vctrl step pushes charge through the varactors onto the taps. With 10 pF a tap moves by about
* 1.5% of the step, and the filter returns it over 10 us, far below the loop's bandwidth.
xtapc1_0 varb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF unit, five to a tap, about 50 times the two varactors on it
xtapc1_1 varb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc1_2 varb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc1_3 varb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc1_4 varb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc2_0 varb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc2_1 varb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc2_2 varb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc2_3 varb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc2_4 varb2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc3_0 varb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc3_1 varb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc3_2 varb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc3_3 varb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc3_4 varb3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc4_0 varb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc4_1 varb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc4_2 varb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc4_3 varb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xtapc4_4 varb4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* varactors
* Each tap sits 0.2 vdd above the next, about the width of one varactor's C-V step, so the steps
* add up to a straight line and the kit's 0.11 V corner shift of the step barely moves the slope.
* A bias resistor's thermal noise moves the frequency through its node's share of Kvco, and near
* the lock point taps 2 and 3 hold most of it, so their resistors are the smallest the tank's loss
* allows.
xcouplep1 outp varp1 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77 $ 232 fF, about twice the varactor's largest capacitance
xvarp1 varp1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13 $ short fingers for the lowest well resistance, 13 fingers (m) for 190 MHz/V from the eight
xvarrp1 varp1 varb1 vss sky130_fd_pr__res_high_po_0p35 l=9.1 $ 10 kohm, taps 1 and 4 tune only towards the ends of the range
xcouplep2 outp varp2 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarp2 varp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrp2 varp2 varb2 vss sky130_fd_pr__res_high_po_0p35 l=2.35 $ 3.3 kohm
xcouplep3 outp varp3 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarp3 varp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrp3 varp3 varb3 vss sky130_fd_pr__res_high_po_0p35 l=2.35
xcouplep4 outp varp4 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarp4 varp4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrp4 varp4 varb4 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xcouplen1 outn varn1 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarn1 varn1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrn1 varn1 varb1 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xcouplen2 outn varn2 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarn2 varn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrn2 varn2 varb2 vss sky130_fd_pr__res_high_po_0p35 l=2.35
xcouplen3 outn varn3 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarn3 varn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrn3 varn3 varb3 vss sky130_fd_pr__res_high_po_0p35 l=2.35
xcouplen4 outn varn4 sky130_fd_pr__cap_mim_m3_1 w=10.77 l=10.77
xvarn4 varn4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
xvarrn4 varn4 varb4 vss sky130_fd_pr__res_high_po_0p35 l=9.1

.ends vco_core
