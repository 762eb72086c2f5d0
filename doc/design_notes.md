# Design notes

These notes keep the order in which the loop was closed, and each failure met on the way with its cause and fix. Figures name the bench and corner that made them. Those made before the VCO core was drawn come from the schematic. From the drawn-core section on, every bench that holds vco_core simulates its extraction.

## Closing the loop

We closed the loop first around the real bias, PFD, pump and filter with a behavioural VCO and divide-by-32 (benches/dev_loop.sp, a development deck that `make sim BENCH=dev_loop` runs and no row judges). The VCO is an excess-phase integrator with 190 MHz/V. Started 1 ns early at the lock voltage, the loop settled in about 1 µs to a static error of +12 ps at typ (dev_loop bench), and vctrl dipped from 0.90 V to 0.53 V on the first cycles before it returned.

Then each block was swapped for its transistors. The VCO with its real divider and buffer loads was measured alone (the vco bench), the divider chain with the real bias (benches/divider.sp) and the buffer into a cml_div2 (benches/buffer.sp). The whole transistor loop (the loop bench) came last.

## Loop gain over the corners

The first cut's loop gain spread too far: Kvco at the three lock points was 134, 213 and 154 MHz/V and Icp·R 2.90, 2.73 and 3.05 V, which put the unity-gain frequency near 1.7 MHz at slow. Two changes mended it. The varactors now sit on four bias taps 0.2 vdd apart (0.35, 0.55, 0.75 and 0.95 vdd), each about one C-V step wide, so the steps add up to a near-straight line and the kit's shift of the step with process barely moves the slope. Kvco at the lock point and at both extreme band offsets now lies between 187 and 204 MHz/V at every corner (vco bench, `signoff sim` runs at each corner), a spread of 1.09:1. The pump's reference and sink copies were widened from 6.45 to 6.88 µm, so Icp·R is +0.3, -0.9 and +1.0% of 3.10 V·vdd/1.8 V at typ, slow and fast (bias bench).

The taps then cost phase margin. A vctrl step pushes charge through the varactors onto the taps, and the ladder's 40 kΩ alone took 55 to 70 ns to return it, so about a fifth of every step arrived late. The model bench measured 48.9° at typ and 45.4° at fast. 10 pF of MIM on each tap leaves a lag of about 11 ns from the 20 kΩ gate resistors alone, and the margin came back to 54.0, 55.6 and 52.5° at typ, slow and fast (model bench, `signoff sim` runs). More ladder current would have moved the taps' corner towards the loop, so the ladder stays at 10 µA.

## Control logic

kuslo_ctrl was written against real-number models of the bank (a measured table of frequency against band and vctrl), the pump (Icp up and down with the reset pulse) and the filter (R, C1, C2 and the preset's time constant). The logic bench closes the loop around them and the RTL and runs twelve scenarios. Its bank tables in `tests/cases/` come from vco bench runs at each corner (`make bank-tables`). Two of its cases changed the design. The search first kept a trial bit only above 128 counts, and with bands 40 MHz apart it could end two bands from the nearest one, which the final pair then never counted (L1 in the design review). It now keeps the bit at 128 or more. The first watchdog sampled the reference's toggle through a two-flop synchroniser and waited four quiet div_clk cycles, which took 6 edges to clear locked and raised false alarms with div_clk at twice the reference. It now uses two three-stage thermometers in the div_clk domain, each held clear by one level of the toggle, so a level that holds three div_clk edges means the reference has stopped. That takes 3 edges in the bench and cannot false-alarm below about three times the reference rate, while the VCO's top is 1.2 times.

The final comparison first counted each band of the pair in its own 256-cycle window. Each count carries ±1 count of quantisation (15.6 MHz), so two bands whose errors differ by two counts or less could be decided either way, and at fast, 1.89 V, 4 of 48 start phases kept a band 30 MHz off where the other was 4 MHz off (R29). Ties kept the slower band even when both read below 4 GHz (R30). We now count the pair in two 320-cycle windows and decide on the joint count from the first window's opening to the second one's close, less the reference cycles between. That span has one count of quantisation for both bands, and its sign says which band is nearer, so same-side pairs are decided the right way too. The worst case left is 13.1 MHz beyond the nearest band. The longer final windows cost 128 cycles, and the cold start of the logic bench's start-phase sweep takes 12.13 µs at most. A reference lost before lock now restarts the sequence (R31), the reference domain leaves reset through its own synchroniser (R32), and reg_rdata is registered (R33). Registering reg_rdata first gave -0.95 ns of setup slack at slow, because the watchdog's stall flag gated locked ahead of the read register, a div_clk path ending on a reference flop. STATUS now takes the sequencer's locked, and the stall flag acts after the read register.

## Loop model and comparison

The model bench measures every input at the corner in the same run: Icp up and down at the lock vctrl, R, C1 and C2 from the kit's devices with the varactors' load on vctrl, Kvco at the lock point and at both extreme band offsets (vmid ± half the band step plus half a 256-cycle count, the largest offset the calibration can leave, read off the kept band's curve), the PFD's reset pulse and propagation, the divider's delay and its highest working frequency at the VCO's own swing, and the preset's time constant. The VCO runs use gear at 5 ps, as the transistor loop does. A VCO step run showed that the varactor bias taps hold off about a fifth of a vctrl change and release it over 55 to 70 ns. The model carries that lag as a pole-zero pair, because without it the model corrected the first cycles too fast and the phase margin read 5 to 8° high.

The loop bench compares the model's PFD error and C1 voltage with the transistors' once a reference cycle, each as its excursion from its own final value, and the model follows the tuning curve measured around the lock point with the loop filter on vctrl. The filter's impedance at 2f0 moves the transistor loop's lock point by about 8 mV, which the bare VCO runs miss.

## Noise budget

Phase noise and random jitter are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The VCO's impulse sensitivity comes from two trap runs at 1.25 ps with 16 charge kicks each into the tank and the common source, 8 cycles apart, fitted as a five-harmonic series, and its dc term from runs at 2.5 ps with ±100 µA steady into each node. The bias network's noise is added from its own static sensitivities, as the next section describes. Sixteen `.noise` runs at frozen phases of the cycle give each device's and resistor's noise, flicker included, and the two combine into L(f). The loop jitter adds the pump and bias noise (`.noise` with both pump sides on, gated by the reset pulse as below), the filter resistor, the reference edge and the divider's last stage through the model's transfer functions, and integrates from 10 kHz to 62.5 MHz. The PFD's inner gates and the divider stages before the last are left out.

The pair devices and bank switches are cyclostationary, and their noise bands at the harmonics of f0 are correlated, so adding them in power overstated the pair by 2.3 dB (R40 in the design review). They now take their white part from one more `.noise` output at each frozen phase, weighted by the whole sensitivity and read at f0, which gives the mean of Γ²S over the cycle, and their slow part counts only what lies above each phase's own density at 100 MHz. The stationary sources behind networks (tail, tail bias, coils, varactor and ladder resistors, loads) keep the reading band by band. The kit's varactor loss is silent in `.noise`, so the frozen decks add a 4kTG source across each varactor, with G from an AC run of that varactor at the lock point and f0. That moves the varactor group from about -141.7 to -132.9 dBc/Hz at typ. The vco bench also prints the tank's loss by part at typ (kuslo/tank.py, AC runs of the passive tank with the pair and tail removed).

The pump delivers current only during the reset pulse, a duty d of 0.02 to 0.05, so its noise reaches the filter multiplied by a rectangular pulse train. The budget first scaled the whole density by d. Flicker far below the reference frequency passes only through the train's mean and keeps d²·S, while the white part keeps d·S, aliased from every harmonic of the reference up to the pulse's own bandwidth (R27). kuslo/noise.py now sums the density at each offset from every harmonic k of the reference with the weight d² sinc²(kd), and the pump deck's sweep runs to 100 GHz, because the density stays at 12 to 13 pA/√Hz from 0.3 to 30 GHz at slow. That took the jitter at slow from 0.87 ps to 0.31 ps. Holding the 100 MHz density out to the pulse's bandwidth would have read 0.37 ps. The pump and bias still dominate, 78% of the variance at slow: the reference device's flicker reaching the PMOS source through vbp (170 fs) and the output mirrors (175 fs, the sink 150 and the source 92). In the first drawn core the VCO's largest source at fast was the tail bias, whose noise passed the 40 kΩ and 2 pF tail-gate filter (a corner near 2 MHz). The tail gate is now filtered at 40 kHz. An earlier version of these notes said that the tail device's share at 1 MHz fell by about 27 dB with the filter. That was wrong: in the CI run of that core its total fell by 1.0 dB. Without the filter the old core swung 0.92 V instead of 0.81 V at the same tail current, so the pair and tank noise fell by 1 to 2 dB and the stretch row's benefit was small. The section on the tail filter at the larger swing gives the present core.

## Bias network noise

Each varactor's bias is its AC-coupled node (varp1 to varp4, varn1 to varn4) less vctrl, so a slow voltage on that node moves the frequency exactly as vctrl does. The 20 kΩ bias resistors, the ladder and the bank's bias resistors reach the frequency that way. The frozen decks cannot see this path, because they weight only currents into the tank and cs, the coupling capacitors block the slow current, and the held tank keeps every varactor at its quiescent bias. Counted, the network is the largest source of the VCO's phase noise at every corner.

kuslo/bias_nodes.py finds the bias nodes from the cell's devices, so a redesigned network is followed without a list of names: the c0 node of every varactor, the taps at the far ends of their feed resistors, the gate and the two channel nodes of every bank switch, and the tail gate. Each node is raised by 10 mV through a source in series with its feed (for a tap, between the tap and its varactor resistors), and the frequency is read from 6 to 10 ns against a baseline run at the same tolerance level. These runs start at trap's half-step level, where none of the 75 runs at the three corners rang. About half of them rang at level 0 and a third at level 2, and a level change moves the frequency by 1 to 3 MHz, a hundred times the step's own effect. The tail current is still settling at 10 ns, so the tail gate runs to 24 ns against a baseline of its own length. The two channel nodes of a switch are raised together, since an on switch ties them, and each takes half of the pair's sensitivity. The varactor nodes must add up to minus the bench's Kvco within 5%, or the bench fails. One `.noise` run whose output is a B-source summing the varactor nodes, bank gates and channel nodes times their sensitivities then gives the network's frequency noise S_f with every correlation in it, and L(f) = S_f/(2f²) joins the estimate as a group of its own. The taps act only through their varactor nodes, and the tail gate's noise already reaches the frozen decks as tail current into cs, so both are measured and printed but left out of the output. So are the varactors' own loss sources, whose conductance is the value at f0. The reference core without the tail filter gets the same network term, since the two share the network. The model bench's jitter budget counts the network too, with the weighted nodes and vctrl stepped in place of Kvco.

| Figure, vco bench, extracted | typ | slow | fast |
|---|---|---|---|
| Lock band and control voltage | 6, 0.8906 V | 3, 0.8569 V | 10, 0.9444 V |
| L(1 MHz) with the network, dBc/Hz (row at most -106 at slow) | -116.8 | -115.1 | -118.8 |
| L(1 MHz) without it, dBc/Hz | -122.0 | -119.9 | -124.4 |
| Network, pair and tank at 1 MHz, dBc/Hz (share) | -118.4 (70%), -124.2 (18%), -126.1 (12%) | -116.9 (67%), -122.1 (20%), -123.9 (13%) | -120.2 (72%), -126.8 (16%), -128.3 (11%) |
| varp1 to varp4, MHz/V | -4.6, -26.8, -48.7, -11.2 | -1.7, -13.2, -43.5, -33.1 | -11.0, -36.1, -40.8, -1.7 |
| varn1 to varn4, MHz/V | -5.0, -29.5, -48.8, -9.3 | -2.0, -16.6, -46.0, -28.9 | -11.8, -37.2, -39.1, -1.1 |
| Taps 1 to 4, MHz/V | -9.6, -56.5, -97.4, -20.3 | -3.5, -29.4, -89.2, -61.9 | -22.9, -73.3, -80.2, -3.1 |
| Varactor nodes added up, against Kvco at one level, MHz/V | -184.0, 184.9 | -185.1, 183.6 | -178.8, 178.6 |
| Largest bank sensitivity (channel nodes), MHz/V | 4.0 (bit 3) | 5.3 (bit 3) | 1.6 (bit 2) |
| Tail gate, MHz/V | -10.7 | -9.0 | 19.7 |
| Supply pushing, static at vdd ±30 mV, MHz/V | -120.3 | -134.2 | -107.6 |
| Supply into the weighted nodes at 1 kHz and 2.5 MHz, MHz/V | -122.3, 6.3 | -136.2, 8.2 | -107.8, 4.9 |

Each tap reads within 0.4 MHz/V of its two varactor nodes added up. The largest sources at typ are the tap-3 bias resistors (-124.2 dBc/Hz each), the ladder resistor above tap 3 (-127.9) and the tap-2 resistors (-128.5 and -129.4). S_f is flat to about 20 MHz, where the varactor nodes' own poles set in, so L falls as 1/f² over the whole loop band. Nearly all of the static supply pushing comes through the ladder, whose taps follow vdd, and the tap capacitors take it down to 5 to 8 MHz/V at the loop's 2.5 MHz. Moving the header's vdd parameter instead of the deck's supply sources gives the same -120.1 MHz/V at typ. The bank's gates and channels read below 1 MHz/V except the channels of an off switch, whose junctions follow their bias, and the bank's bias resistors stay under 0.5% of the network's noise (-145.0 dBc/Hz for the bit-3 pair at typ).

## Reference spur

The pump bench holds the PFD, pump, filter, preset and monitor in lock with vco_core and its coils on vctrl and the tail held off, because a growing oscillation shifts vctrl for microseconds. It searches the feedback offset at which the pump's net charge a cycle, metered in series with its output, is zero, on 2-cycle runs, then holds the loop on longer runs until C1 drifts less than 1 µV a cycle and takes vctrl's 125 MHz component after removing the residual drift, and turns it into a spur with Kvco from the corner's own VCO runs. The static offset is 32 to 41 ps at the corners, because the sink turns on before the source in the reset overlap.

## Drawn core

vco_core is the one drawn block. layout/vco_core.tcl places the kit's Magic generators and wires them, and `make layout` writes build/layout/vco_core.gds. The tank sits at the top with the pair on the axis, each bank bit's switch on the axis between its two MIMs, and the varactor branches outboard, one side the mirror of the other. Each switch's gate resistor lies across the axis between the bit's inverter and its switch, and the gate's MIM sits above the switch with its bottom plate on the vss line. The tail (two columns of five rows of 26 fingers), its gate filter and the sixth filter MIM sit below, and the 5 × 5 array of 32 µm MIM units for the filter and the four taps fills the bottom. The cell is 216.8 × 302.5 µm (65,599 µm², lvs figure of `signoff run signoff/kuslo_vco.toml`). The mirror is not exact in three places: each switch's bankp strap leaves above its centre and bankn below, because one multi-finger device cannot mirror its own terminals, the two gate crossings of the pair run 2 µm apart, and the vdd and vss rails sit on either side of the axis. The vss port label sits on the metal3 vss line at 251.5 µm, between the MIMs of bits 2 and 3, where a via3 from above can reach it. KLayout's deck finds no error. Magic's full rules flag only licon.16, once on every varactor finger, which the kit's own varactor generator does too (see the open items).

The first drawing's flat netlist had 605 pieces: 430 MOS fingers, 104 varactor fingers, 54 resistor strips and 45 MIM units. Simulating them as drawn would more than double the loop's device count (R17 in the design review). layout/extract.py (`make extract`) runs Magic's extraction with capacitance only, joins the resistor strips in series, groups the fingers by their nets and length, checks every group's size against the schematic within 1%, and writes the schematic's devices with the drawn junction areas and the wiring capacitance. Every inner net carries a label with its schematic name, so the groups are found by name. Both configurations give vco_core this netlist through the `extracted` key, and signoff's pex accepts it. The drawing today has 547 pieces, which the extraction merges into the schematic's 102 devices with 4,159.8 fF of wiring, 131.27 fF of it on outp and 131.54 fF on outn (`make extract`, summed from its netlist). lvs matches those 102 devices and 13 ports.

The wiring of the first extraction added about 122 fF to outp and to outn, 25 fF of it between them, which put the top of band 0 at 4.089 GHz at slow (core bench, `signoff run signoff/kuslo_vco.toml`), under the 4.10 GHz row. The two fixed tank MIMs went from 10.24 to 9.72 µm squares, and to 9.61 µm after the flat extraction added 9 fF a node. With the gate RCs and the mended bias input the core bench gives the top of band 0 at 4.400, 4.238 and 4.563 GHz and the bottom of band 15 at 3.606, 3.464 and 3.766 GHz at typ, slow and fast (clean-clone CI run of `signoff/kuslo_vco.toml`, extracted), 3.4% and 3.6% inside the two range rows at their worst corners.

tests/test_current_density.py traces the tail current from each port label (vss, tf, outp, outn and cs) through the drawn metal and cuts to the device columns, splits it by resistance where the route loops, and holds every cut group and wire section on the route to its share of 5 mA. The kit's technology LEF rates average current at 90 °C and gives no temperature law, so we carry each rating to 110 °C at the same lifetime with Black's equation, MTTF ∝ J⁻ⁿ exp(Ea/kT), with Black's own n = 2 and Ea = 0.9 eV for aluminium, which scales every rating by 0.472. With n = 1 the factor would be 0.223, and the tf landing's nine via4 cuts would rate 4.99 mA, just under the tail. The LEF rates neither licon nor li1, so licon is held to the mcon rating, the nearest rated cut of the same size, and li1 may carry no run of its own. Both are our assumptions. The tightest points are the pair's mcon and via2 columns at 1.09 times their current, and a copy of the layout with the vss pin behind one via3 cut (tests/faults/vss_pin_one_via3.patch) fails at that cut.

With the extracted core and the trimmed tank the loop keeps band 6, 3 and 10 at typ, slow and fast. The wiring dilutes the varactors, so Kvco at the lock points falls to 185, 184 and 166 MHz/V (vco bench), and the model bench reads a unity-gain frequency of 2.48, 2.33 and 2.64 MHz with 53.0, 54.3 and 51.3° of margin (both from the release run that the README quotes).

The schematic now writes each varactor as m=13 instead of vm=13, because signoff's lvs multiplies by m alone. An AC run at 4 GHz gives the same conductance and 1.8 fF more capacitance with m, which is the terminal capacitance of the twelve extra fingers that the drawing has too (29.5 against 27.7 fF at 0 V).

## Drawn divider and pump

The first cml_div2 and the charge pump are drawn the way vco_core is, each by one Magic script (layout/cml_div2.tcl, layout/charge_pump.tcl) that places the kit's generators and wires them. The drawing procedures the three scripts share (boxes, cuts, labels, generator calls and placement) sit in layout/common.tcl. `make layout` draws the three blocks and writes each one's GDS and its LEF abstract (`lef write -hide`, pins on their labelled metal and one obstruction a layer), and `make extract` merges the fingers back as for the core. Both schematics lost their estimated wire loads. signoff/kuslo.toml gives cml_div2 its layout key, so every PLL bench simulates the core and the divider extracted, and the core bench of the kuslo_vco configuration loads the tank with the drawn divider as well. The pump stays a schematic in the PLL benches, for the reason below.

The divider's two latches share one vertical axis, with the master above the vdd rail and the slave below it. Each latch runs outwards from the rail: loads, data and hold row, clock row, tail, vss rail. Every pair is mirrored about the axis. Each clock input runs from its coupling MIM down a metal3 trunk at the cell's edge to the two clock gates, and the right side is the mirror of the left. The two clock nets carry 18.36 and 18.32 fF of wiring. They differ in where it goes, because the vss line runs beside the ckp trunk (11.4 fF to vss) and the vbn line beside the ckn trunk (8.8 fF to vss and 2.3 fF to vbn). The cell is 30.0 × 78.4 µm.

The wiring costs the divider speed. At 0.70 V differential peak through its own coupling, loaded by a second stage, the drawn stage divides up to 10.25, 7.75 and 13.25 GHz at typ, slow and fast (div2 bench), against 13.25 GHz at slow on the schematic without wire loads. The largest wiring capacitances are vbn, tm and ts to vss (15.6, 14.8 and 14.8 fF), which cost little, and ckp and ckn, which divide the clock swing with the 50 fF coupling MIMs and so set the speed. A shorter clock trunk is where more speed would come from.

The pump's four matched rows (sink copies, sink cascodes, source cascodes, source copies) hold the reference device in the middle of its four copies, with a shorted dummy of the same cell at each end and every device in one orientation. They stack on one axis from the vss rail up, and the switches sit between the cascode rows: XMP3 and XMP4 abut above a channel, XMN3 and XMN4 below it. Each switch is driven by a NAND or NOR placed on its outer side (see the redrawn pump below), with the driver's half of the switch's own type next to the switch. A driver half is one two-finger device whose fingers keep their own gates, so a stack shares its middle diffusion as the node between its two devices. The inputs and preset come in from the left edge on metal3 tracks in the channel. Stubs from the lower row stay in the channel's lower half and stubs from the upper row in its upper half, with vctrl and dummy between the halves, so no stub of one row can cross a stub of the other. The replica amplifier's NMOS and PMOS devices continue the two switch rows to the right, and its inner nets cross the channel on metal4. The cascode bias sits below the amplifier and the four hold MIMs stand at the right. Every strap is placed by hand in layout/charge_pump.tcl, and the copies are one number there (`copies`). The l = 0.15 µm devices are drawn with 0.2 µm from gate to contact, in place of the kit's 0.145 µm, so that every column carries its own metal2 strip. layout/extract.py leaves the 36 dummy fingers out of the merge, as signoff's lvs drops shorted dummies. The cell is 13,820 µm². The match is 2.11, 2.12 and 2.15% at typ, slow and fast (pumpcell bench), the same as the schematic's, because the bench is a DC sweep and the extraction keeps capacitance only.

The pump as first drawn broke the loop's margins. With its extraction in every PLL bench, the transistor loop at slow settled with 76.2 ps of phase error at the PFD against the 50 ps row (loop bench, `signoff sim signoff/kuslo.toml loop --corner slow`), and the pump bench's search found zero net charge only near 70 ps of feedback delay. The DC match was unchanged, so the cause is in the switching. Each what-if below is the pump bench at slow on a copy of the extracted netlist or a changed drawing, and gives the feedback delay at which the pump's net charge a cycle is zero.

| Pump at slow | Delay for zero net charge, ps |
|---|---|
| as first drawn | about 70 (the hold did not settle) |
| wiring of source_c and sink_c removed | 77.8 |
| wiring of up, up_b, dn and dn_b removed | 90.1 |
| wiring of the four switch drives (sw_up_v, sw_up_d, sw_dn_v, sw_dn_d) removed | 49.9 |
| the same and of the inputs removed | 44.2 |
| switch rows moved next to each other, amplifier rows outside them | 83.7 |
| the same, with two-finger gates on up and dn | 78.5 |
| switch-drive tracks and risers spaced 1.5 µm from their neighbours | 92.9 |
| up gates with three fingers | 55.2 |
| up gates with two fingers | 52.8 |

The switch drives carry 42 to 51 fF of wiring each, about as much as the 40 µm up switch's own gate and twice the 16 µm down switch's, and the one-finger transmission gates drive that slowly enough that the up switch turns on late. Reducing the coupling alone made it worse, because the balance between the up and down paths moved the other way, Two-finger up gates (XTUV1, XTUV2, XTUD1, XTUD2) bring the pump back to the delay it needs without the switch-drive wiring, and the transistor loop at slow then settles 44.96 ps from phase with 17.18% model error, against 31.6 ps and 7.5% with the schematic pump (loop bench at slow, `signoff sim`). A clean-clone CI run with them read the PFD's reset pulse at 137 ps at typ and 34.5 ps at fast against its 150 ps row, because the PFD's output stage now drives 34 to 42 fF of drawn wiring on each pump input, and the run was stopped there. The up gates went back to one finger, and the PLL benches hold the pump's schematic until the PFD's output stage is sized for the drawn load and the pump's inputs are routed short. That is on the open list. The drawn pump is signed off in its own configuration, where its match is a DC figure.

The first drawing split each transmission gate between the two switch rows, with the amplifier rows between them, and joined the halves on 59 to 76 µm metal4 risers beside nets of the other phase, so each input carried 34 to 42 fF of wiring and each switch drive 42 to 51 fF. With that extraction the switches behind the one-finger gates never turned on at fast: up reached 1.14 V and dn 1.23 V at the pins, sw_up_v fell only to 1.29 V and sw_dn_v rose only to 0.78 V, and the net charge of a comparison was 0.004 fC from -15 to +30 ps of phase error. The pump was redrawn around a driver beside each switch:

| Switch | Drive | Driver | Input |
|---|---|---|---|
| XMP3, to vctrl | sw_up_v | NAND(up, preset_b) | up |
| XMP4, to dummy | sw_up_d | NOR(up_b, preset) | up_b |
| XMN3, to vctrl | sw_dn_v | NOR(dn_b, preset) | dn_b |
| XMN4, to dummy | sw_dn_d | NAND(dn, preset_b) | dn |

While preset is high every switch is parked towards the dummy node, as the transmission gates did. The four drives are labelled in the top cell, so a bench can probe them in the extraction. `make extract` prints the wiring of the inputs and drives: 5.9, 9.2, 8.8 and 6.6 fF on up, up_b, dn and dn_b, and 10.0, 9.5, 6.7 and 5.1 fF on sw_up_v, sw_up_d, sw_dn_v and sw_dn_d. With the PFD's schematic driving the extracted pump and vctrl held at vdd/2, every drive swings from rail to rail at every corner, and the charge of a comparison grows at 0.345, 0.268 and 0.468 fC/ps at typ, slow and fast, 1.01 to 1.08 times the pump current on each side within 30 ps of zero, crossing zero 0.2, -2.4 and -0.7 ps from zero phase. The delays from up to sw_up_v and from dn to sw_dn_v are 67.1 and 69.3 ps at typ when the switches turn on and 64.1 and 66.5 ps when they turn off, but the NAND turns its switch on through NMOS and the NOR through PMOS, so the two drift apart by 6 to 9 ps at slow and fast. The sizes were chosen for the charge, not the delays: XMN4's NAND is slow on purpose, because the sink otherwise broke before it made, sink_c fell while both sink switches were off, and each comparison lost 7.3 fC into vctrl when XMN3 closed.

tests/test_current_density.py holds the new blocks' routes to their currents at 110 °C in the same way as the core's tail. For the divider these are vss to both tails at once (1.2 mA), the vdd rail through one load of each latch (1.2 mA), and each load, drain and inner node to the 0.6 mA of its latch. The pump's vss and vdd run to the copies and their reference, and vctrl, dummy, sink_c and source_c to the switches, each at the largest pump current of the three corners (0.42 mA). Before the redraw the test held these routes to 1.32 mA, because it took each of the four copies to carry the whole pump current, where each carries a quarter of it; the first drawn pump passed that figure, and the redrawn one fails it on vctrl, which never carries more than the pump current. A resistor's ends join the routes as sinks, and its slot contacts are rated as the square cuts that fit along them. The bias branches of the pump's amplifier and cascodes are not traced. The narrowest margins are 1.32 times on the divider's metal1 vdd rail and 2.16 times on the via2 where the pump's switch drains land.

## PFD and the drawn pump's switching

The pump's DC match cannot see whether its switches switch, so the pfd bench now judges them with the PFD driving the drawn pump, extracted, as every PLL bench simulates it (the charge_pump entry among the drawn cells of signoff/kuslo.toml). vctrl is held at vdd/2 by a source that also meters the pump's output, and each run integrates that current over the reference period around the second comparison, after the first has set the PFD's state.

The reset pulse is now read where the switches are. It is the time during which both vctrl-side switch gates are past 90% of their swing (sw_up_v under 10% of vdd and sw_dn_v over 90%) with the inputs in phase. Each of up, up_b, dn, dn_b and the four switch gates must pass 10% and 90% of vdd in that comparison, or the figure is not printed and pfd_reset_pulse fails. The 50% crossings at the PFD's pins, which the row read before, passed a runt: behind the first drawn pump they gave 298.7 ps at slow while the switch gates reached half swing.

pump_gain_min is the charge slope about lock. The bench finds the feedback offset at which the net charge is zero (a Newton step on the pump current, then two secant steps), runs 13 offsets 5 ps apart over 30 ps either side of it, and divides each step's slope by the pump current of its side, the up current where fb is late and the down current where fb is early (in proportion for a step that crosses zero). Each current is the charge difference between offsets of 1.2 and 0.6 ns, two pulses that both switch fully, so the charge of the switching edges cancels. A pump that follows the phase reads 1, and a dead zone reads near 0. The pump_gain bench of signoff/kuslo_pump.toml runs the same search and sweep on the drawn pump behind the PFD's schematic, and its row drawn_pump_gain_min holds it to 0.5, so the pump's own configuration fails a dead zone as well. tests/test_pfd_decks.py runs both decks on an ideal PFD and pump, where the slope, the currents, the zero-charge point and the overlap have known answers, and on a slow switch, a runt and a dead pump, which must fail.

ngspice's default tolerances (10 fC of charge and 1e-3 relative) are coarse against about 2 fC between neighbouring sweep points, and with them the slope scattered by 20% from step to step at fast. A charge tolerance of 1e-18 C alone left 7 to 15% at slow. The charge runs set it together with a relative tolerance of 5e-4, which leaves 2 to 4% at every corner and takes about 1.7 times as long as a default run. The options are set again after every reset, because reset restores the deck's own.

The first drawn pump had a dead zone behind the first-cut PFD. Its one-finger transmission gates left every pin and switch gate short of 10% or 90% of vdd at every corner, so the overlap could not be measured, and pump_gain_min read 0.026, 0.357 and -0.004 at typ, slow and fast (pfd bench, with drawn_pump_gain_min 0.024, 0.357 and -0.001). The redrawn pump drives each switch from a NAND or NOR beside it, with 5.9 to 9.2 fF of wiring on each input. Behind the first-cut PFD its overlap at the switch gates read 108.8 ps at fast, where up took 101 ps to rise from 10% to 90%. The first inverter after the dynamic node, the predriver and the last stage of each output were then made larger, and the table gives the attempts (in-phase runs of the pfd bench's first comparison, the pump extracted).

| PFD output chain, multiples of the first cut (first inverter, predriver, last stage) | Overlap at the switches, fast, ps | at slow, ps | Pulse at the pins at slow, ps | PFD power at fast, µW | Kept |
|---|---|---|---|---|---|
| 1, 1, 1 | 108.8 | 288.1 | 398.6 | 173 | no, under the row |
| 1.5, 2, 1.5 | 133.6 | 309.0 | 426.2 | 187 | no |
| 1.5, 2.67, 2 | 116.2 | 307.1 | 425.2 | 201 | no |
| 2, 3, 3 | 136.6 | 313.3 | 435.5 | 219 | no |
| 3, 4, 3 | 167.3 | 333.5 | 453.8 | 228 | yes |
| 3, 4, 3 with the reset delay's PMOS at l = 0.45 | 158.7 | 317.2 | 437.5 | 228 | no, 9 ps from the row |
| 3, 4, 3 with the reset delay's PMOS at l = 0.4 | 149.3 | 301.2 | 421.5 | 228 | no, under the row |

Most of the gain came with the first inverter, which makes up and dn rise earlier. The reset delay cell is unchanged. What is left of the loss at fast is the rise of sw_dn_v (73 ps, through the two series PMOS of its NOR), so a faster NOR would let the reset delay shorten. The pulse at the PFD's pins, which the model bench reads for the pump noise's duty cycle, grows at slow from 398.6 to 453.8 ps, and at the switch gates from 288.1 to 333.5 ps.

| Figure, pfd bench, pump extracted | typ | slow | fast |
|---|---|---|---|
| Reset overlap at the switch gates, ps | 234.1 | 333.5 | 167.3 |
| pump_gain_min | 0.981 | 0.969 | 0.993 |
| Zero-charge offset of fb, ps | -11.8 | -15.3 | -12.4 |
| Pump current up and down from the charge, µA | 330.3, 330.7 | 261.6, 261.0 | 417.6, 419.1 |
| Late-flag windows, up and down, ps | 272.5, 278.3 | 358.0, 365.0 | 195.1, 197.5 |
| PFD power, inputs in phase, µW | 212.4 | 199.3 | 226.8 |
| CPU of the deck, s | 124 | 129 | 119 |

drawn_pump_gain_min reads 0.978, 0.984 and 0.983 at typ, slow and fast (pump_gain bench, 83 to 90 s of CPU a corner). With the pump current halved or doubled at the bias cell's diode (a what-if on the pfd bench's deck, run before the pump's gate-line filters were taken out, with the same switches and wiring), the currents read 165.6 and 654.8 µA at typ and pump_gain_min 0.956 and 0.988, and at fast 252.8 and 746.6 µA with 0.974 and 0.972, so the slope follows the current that the bench measures. With the planted short reset delay the overlap at fast falls to 96.3 ps.

The late-flag windows shrank from 310, 405 and 223 ps on the up side. The sampler's delay is unchanged (594 ps at fast), so the flip-flop's output now clears about 28 ps later after the fb edge at fast, with the larger first inverter on the same dynamic node. The flags stay clear in phase and set at 1.2 ns.

## Tail filter at the larger swing

The review of the built design traced the filter's -5.3 dB to four things: the tail bias reached the tail unfiltered at 1 MHz, the reference deck kept the filter MIMs' wiring on cs, the filter coil resonated at 7.2 GHz, and the extraction counted shared junctions twice (R21 to R25 in the design review). Repairing those alone gained little, because at 0.8 V differential the pair barely enters triode and there is little for the filter to do (R36). The core now runs at about 1.2 V.

The tail is 520 µm at l = 1 µm (260 fingers of w = 2 µm), a copy of a 100 µA diode of the same finger, so the ratio is 52 instead of 350. The bias cell mirrors the 10 µA ibias input up to that diode through an NMOS 1:10 and a low-threshold PMOS 1:1. The tail gate sees the diode through 200 kΩ of res_high_po (five 39 µm strips) with four MOS capacitors of 60 × 10 µm under the filter MIM row, about 20 pF, so the bias chain's noise is 28 dB down at the 1 MHz offset. That filter's time constant is 4 µs, longer than the 64 reference cycles that the control logic waits after pll_en, so preset shorts the resistor through a w = 8 µm switch until calibration ends. The tail_start bench (`signoff sim` at each corner, extracted) settles the tail to 1% in 328.6, 451.4 and 264.0 ns at typ, slow and fast (row tail_settle, at most 512 ns), and opening the switch moves it by 0.15, 0.11 and 0.22%. A w = 1 µm switch took 822 ns at typ, and without a switch the tail was still 4% short after 3 µs.

The pair keeps w = 24 µm. What-if runs on copies of the old extracted core with the tail at 1.5 times gave 1.21 V at typ with it, and 1.12 and 0.89 V with w = 16 and 12 µm, where the tail went into triode.

The filter coil is retuned to the common source as it runs. The vco bench freezes 16 phases of a settled cycle at the lock point, drives cs with an ac current, and averages its admittance over the phases. The extracted cs carries 65.6 fF there, plus the coil's own 10 fF port, so the old 6.6 nH coil resonated at 7.10 GHz. The coil was then 5.2 nH with 23.8 Ω (Q 11 at 8 GHz), which gave 8.007 GHz (vco bench, typ, row cs_resonance). The twelve-finger pair took cs to 92.2 fF (6.90 GHz with that coil, signoff sim of the vco bench at typ), and the coil is now 3.87 nH with 17.7 Ω.


The estimate at typ gives -119.8 dBc/Hz at 1 MHz with the filter and -117.4 without it, so the filter gains 2.4 dB, short of the stretch row's 4 dB. The white parts are -119.8 and -119.9 dBc/Hz, so the whole benefit is upconverted flicker (-140.4 with the filter against -121.0 dBc/Hz without it). The filter holds the pushing by current into cs at -0.72 MHz/mA, where the core without it pushes 7.8 MHz/mA. The capacitor-loaded tail, the old reference, reads -117.7 dBc/Hz. An earlier run of the schematic with the gate capacitors wired backwards (a corner near 265 kHz) read 8.7 dB, because there the bias chain's flicker reached the tail at 1 MHz and the core without the filter upconverted it. With the bias filtered at 40 kHz there is less slow noise for the filter to keep out. The tail bias is 0.27% of the noise at typ, 0.05% at slow and 0.03% at fast.

| Figure, vco bench, extracted | typ | slow | fast |
|---|---|---|---|
| Tail current at the lock point, mA | 4.83 | 4.50 | 4.84 |
| Differential amplitude at the lock point, V | 1.21 | 1.05 | 1.32 |
| Core power, mW (row at most 10 at slow) | 8.71 | 7.71 | 9.17 |
| Largest Vgs, Vds and Vgd of a pair device at the lock point, V | 1.52, 1.52, 1.21 | 1.52, 1.52, 1.05 | 1.51, 1.51, 1.32 |
| Largest Vgs and Vgd over every band and control voltage, V | 1.83, 1.65 | 1.73, 1.45 | 1.90, 1.77 |
| L(1 MHz), dBc/Hz (estimate, row at most -106 at slow) | -119.8 | -118.0 | -121.0 |
| White and upconverted-flicker parts, dBc/Hz | -119.8, -140.4 | -118.0, -144.5 | -121.2, -136.6 |
| Tail bias share of L(1 MHz), % | 0.27 | 0.05 | 0.03 |
| Pushing by current into cs, MHz/mA | -0.72 | -0.52 | -0.15 |
| Figure of merit, dB (aim 186 at slow) | 182.4 | 181.2 | 183.5 |
| Kvco at the lock point, MHz/V | 188 | 186 | 174 |
| Smallest band overlap, MHz | 106.2 | 74.2 | 131.3 |

Every column comes from the clean-clone CI run of the 1.2 V core before the bank-gate RCs and the single ibias source, when the VCO runs took 9.0 µA (`signoff run`, vco bench), with the estimate of that time. The section on the VCO as the loop runs it gives today's figures. The figure of merit misses the 186 dB aimed at, by 4.8 dB at slow. At typ the pair gives -121.0 dBc/Hz of the -119.8 at 1 MHz, the tank coil -126.4, the bank -138.5 and everything else less. The coil's share alone would give a figure of merit of 189 dB, close to the bound its Q of 11 sets, so the pair's own noise is what separates the core from that bound.

## Tail filter benefit: attempts

The stretch row asks the filter to gain at least 4 dB at typ. Every attempt is estimated with the method in use at its time.

| Attempt | Core | Benefit at typ, dB | Run |
|---|---|---|---|
| 1 | 3.2 mA, 0.8 V, schematic with wire-load estimates | 0.4 (3.3 without the estimates) | vco bench, typ, schematic |
| 2 | the same core drawn and extracted, against the capacitor-loaded reference | -5.3 | vco bench, typ, extracted |
| 3 | 4.8 mA, 1.2 V, 40 kHz tail-gate filter, coil at 8.0 GHz, fair reference, flat extraction | 2.4 | vco bench, typ, extracted |
| 3, re-estimated | the same core at 10.0 µA of ibias, with the estimate corrected for the pair's correlated bands and the varactors' loss | 3.8 | vco bench, typ, extracted |
| 4 | a tail of shorter fingers (w = 260 µm, l = 0.25 µm, its bias diode of the same finger), what-if on copies of the extracted core and the bias cell | 7.3 | estimate at band 6, 0.89 V, typ, extracted copies |
| 5 | the core of attempt 3 with the bank-gate RCs and the mended bias input, the design as built | 4.3 | vco bench, typ, clean-clone CI run, extracted |
| 5, re-estimated | the same core, with the bias network's noise counted in both decks | 2.0 (4.6 without the network) | vco bench, typ, extracted |
| 6 | the twelve-finger pair (36 µm), its filter coil retuned to 8.01 GHz, the tap filters and the coils' metal law, network counted in both decks | 6.1 (-120.3 dBc/Hz with the filter, -114.2 without) | vco bench, typ, signoff sim, extracted |

The fourth attempt was kept out of the design. Its benefit comes from the reference without the filter getting worse, because the short tail's flicker lifts that deck's tail group from -123.3 to -116.3 dBc/Hz, while the product core itself loses 0.3 dB (-121.25 against -121.56 dBc/Hz in the same driver, its flicker part from -138.2 to -135.0). A larger benefit bought with a noisier tail is not a better oscillator. The design as built then met the row at 4.3 dB (-121.9 dBc/Hz with the filter, -117.5 without). Between the third attempt's re-estimate and that run, the flicker part with the filter fell from -140.4 to -146.6 dBc/Hz and the pushing by current into cs from 0.75 to 0.31 MHz/mA (clean-clone CI run; an earlier reading of -0.01 MHz/mA was outp's sensitivity, not cs's), while the core without the filter still pushes 9.2 to 9.6 MHz/mA. The bank-gate RCs and the bias input are what changed. The benefit's margin rests on the reference deck without the filter, its 9.56 MHz/mA of pushing and its tail-bias noise at 1 MHz, rather than on the product core's pushing, so it moves with anything that changes that deck's flicker. With the bias network counted, both decks carry the same -118.4 dBc/Hz from the network, so the filter's 4.6 dB on the rest shrinks to 2.0 dB (-116.8 dBc/Hz with the filter, -114.8 without), and the stretch row is missed until the network's noise comes down.
 The sixth row is the core as built after the pair grew to twelve fingers. The filtered core gained 0.9 dB at 1 MHz from the wider pair (-120.3 dBc/Hz, its flicker part -131.2), and the reference deck without the filter lost more, its flicker part -115.6 dBc/Hz with 15.0 MHz/mA of pushing by current into cs against 2.2 with the filter, so the margin still rests on that deck.

## The VCO as the loop runs it

The model's agreement with the transistor loop fell from 11 to 12% on the first drawn core to 30.9, 20.1 and 32.5% on the 1.2 V core, because the VCO in the loop deck ran 6.7 MHz below the model's curve at typ (R37 to R39 in the design review). Three differences between the decks made most of it, and each is now the same in every deck.

The bank switches' gates were the band ports, so they swung with the tank through Cgd and the frequency followed the driver's impedance. Each gate now has its own RC inside vco_core: 11 kΩ of res_high_po (l = 10 µm) from the port and a MIM to vss of about 2.5 times the switch's gate (56, 112, 226 and 450 fF for bits 0 to 3), so bit 3 settles with 7.5 ns through a 1 kΩ driver, far inside the 16 reference cycles that the search waits. Between bits driven from 0 Ω and from 3 kΩ the drawn core moved by 2.2, 2.4 and 0.9 MHz at typ, slow and fast before the RC and by 1 kHz or less after it (scratch runs of the extracted core at each corner's lock band, gear at 2.5 ps). The vco bench prints that change at every corner as bit_drive_shift_mhz. Every deck now drives the bits, preset and pll_en through the logic driver's 1 kΩ.

ibias was 10 µA with 1 MΩ, returned to ground in the VCO runs and to the bench supply in the loop, so the pin took 9.0 and 10.8 µA. One source now feeds every deck: 10 µA with 1 GΩ of source impedance and a meter at the pin, which takes 9.999 µA. Every bench prints that current as ibias_ua. The tail then carries 5.33, 5.17 and 5.43 mA at typ, slow and fast, and the vco bench reads 1.33, 1.21 and 1.47 V of swing and 9.61, 8.85 and 10.29 mW, with the pair's largest Vgs at the lock point at 1.61, 1.63 and 1.65 V (clean-clone CI run, extracted). The core's 10 mW row is held at slow. The datasheet gives the ibias range the core needs. Feeding the pin from a real source also showed that the bias cell's input switch starved at low supply, so the pin needed 2.39 V at slow and 5.3 V at ss, 1.71 V, -40 °C to take 10 µA. The switch is now a low-threshold device above a w = 4 µm diode, and the pin sits at 0.67 to 0.77 V at every corner and crossing (bias bench).

The loop's tuning points were read 12 to 16 ns after the kick, while the varactors' rectified charge still held vctrl a few millivolts above its source, and the loop started from the unfiltered lock point. The filtered VCO runs are now read from 80 to 84 ns, each at its own mean vctrl, the loop and model benches search the lock point with them, and the model bench takes its Kvco from them too, so both benches and the loop start from the same point. A loop bench run at typ with these changes and the earlier C2 gave 3.15%, with the loop settling 1.76 mV below the model's lock point (`signoff sim` loop at typ, extracted). The loop bench prints that static offset as lock_offset_mv at every corner. In the clean-clone CI run with C2 halved and the mended bias input the model's agreement is 6.5, 7.5 and 4.3% at typ, slow and fast, against 30.9, 20.1 and 32.5% before, and the loop settles 4.4, 2.8 and 5.0 mV below the model's lock point.

The phase margin at fast was 0.75° above its row. C2 is now 0.56 pF instead of 1.1 pF, so with the varactors' 0.9 to 1.0 pF on vctrl the filter's pole moves to about 12 MHz, 4.5 times the unity-gain frequency. The model bench then gives 56.6, 58.3 and 53.7° at the worse band offset with 2.60, 2.35 and 2.50 MHz of bandwidth at typ, slow and fast (clean-clone CI run, extracted). R was left alone, because a larger R raised the bandwidth faster than the margin.

## Figure of merit and its ceiling

Leeson's formula with the tank's measured loss bounds the figure of merit at 10 log(η) + 20 log(2Q) - 10 log(2FkT/1 mW), with F = 1 + γ and η the share of the core's power that reaches the tank. At typ the passive tank loses 2.389 mS at f0 (coil 1.790, varactor branches 0.430, bank 0.128, loads 0.039, so Q is 8.12), the kit's pair has γ of about 1.7, and 1.33 V of swing into that loss is 2.13 mW of the core's 9.61 mW, an efficiency of 0.22. That gives a ceiling of 184.2 dB, and the estimate reads 184.1 dB. The vco bench now reads the tank's loss at every corner and prints each corner's own ceiling: 184.2 dB at typ (Q 8.15), 182.5 at slow (7.73, 1.22 V, 8.85 mW, 110 °C) and 186.1 at fast (8.57, 1.47 V, 10.29 mW, -40 °C). Without the bias network the estimate reads 184.2, 182.4 and 186.3 dB, on its ceiling at every corner and 0.2 dB over it at fast, which is within the estimate's accuracy. With the network counted it reads 179.0, 177.7 and 180.7 dB, about 5 dB under the ceiling (vco bench, `signoff sim` at each corner, extracted). More swing raises the ceiling and the pair's and tank's share, but not the network's, so the network has to come down before the swing is worth raising. An NMOS-only pair has η of about Vd/(π vdd), so the one large lever left is the swing, and the pair's gate-drain stress equals the differential peak. With every band held at the 1.95 V limit (the amplitude calibration) η would reach about 0.32 and the ceiling about 185.8 dB at typ and 184.7 dB at slow. The 186 dB first aimed at slow is past that, so the aim is now the ceiling itself. Reaching it needs the amplitude calibration, because today's tail already takes band 0 to 2.19 V of Vgs at fast. With the twelve-finger pair the clean-clone CI run reads 182.5, 178.6 and 186.0 dB with the network counted, against each corner's own ceiling of 183.6, 179.9 and 187.8 dB (Q 7.60, 6.22 and 9.87), 1.1 to 1.8 dB under it.

## Coils over temperature

The coils' loss is mostly the winding's metal, so their series resistors carry the kit's met5 law (the sky130_fd_pr__res_generic_m5 model: tc1 3.5e-3 and tc2 -7.5e-7 about tnom = 30 °C) at full weight, with 2.285 Ω a tank half and 23.8 Ω in the filter coil at 30 °C. Before, every corner ran the room-temperature Q.

| Corner | Temperature, °C | Tank coil, Ω a half | Filter coil, Ω | Tank coil Q at 4 GHz |
|---|---|---|---|---|
| fast | -40 | 1.717 | 17.88 | 14.6 |
| typ | 27 | 2.261 | 23.55 | 11.1 |
| slow | 110 | 2.914 | 30.35 | 8.6 |

On the core as it was, the cold coil took the swing at fast from 1.47 to 1.81 V and the pair's Vgs at the lock point to 1.949 V against its 1.95 V row, and the hot coil took the swing at slow from 1.21 to 0.98 V (vco bench at slow and fast, extracted). The larger swing also flattened the tuning curve at fast, to about 160 MHz/V at the lock point. The tuning network below adds tank loss and brings the fast swing back to 1.67 V.

## Start-up in the low bands

With the coils on their metal law the hot tank lost its ring in band 15, the lowest, at slow (110 °C, 1.71 V) and 0.4 V of vctrl. From 0.71 V the swing halved about every 5 ns, so it was still 0.13 V when the vco bench opened its 12 to 16 ns window, over the 0.1 V floor that told a dead tank, and the bench passed it. The model bench caught it: its divider check at the bank's smallest swing read 0.1 V. The core as it was without the coils' coefficient held 0.78 V there. At slow the pair runs 1.17 V of Vgs at 2.5 mA a side (cs at 0.53 V), so its gm grows nearly with its width, and the hot band-15 tank needs about 1.2 times the eight-finger pair's.

| Pair width, µm | Band 15 at 0.4 V, slow, differential peak after 60 ns, V | cs, V |
|---|---|---|
| 24 (8 fingers) | 0.000 (halving every 5 ns) | 0.53 |
| 30 | 0.594 | 0.59 |
| 36 (12 fingers) | 0.684 | 0.65 |
| 48 | 0.736 | 0.72 |

These are what-if ngspice runs on copies of the extracted core with only the pair's width changed, 60 ns from a 0.73 V start. The pair is now 12 fingers (36 µm), growing outwards from its inner edge in layout/vco_core.tcl, and the fixed MIMs go from 9.61 to 9.43 µm for the added gate and junction capacitance. The generator's ring at 12 fingers puts a row cut 0.165 µm from the side column's last one (mcon.2), so the script takes one cut out at each corner. The vco bench now also fails a ring whose last quarter of the window swings under 0.8 of its first quarter; the eight-finger pair's run reads 0.68 there and the twelve-finger one 1.00 (tests/test_vco.py holds a ring that halves every 5 ns). On the new pair the vco bench reads 1.017 V of swing at the slow lock point (0.902 before), -116.2 dBc/Hz and 178.7 dB, and 1.696 V at fast, where the pair's largest Vgs at the lock point is 1.793 V against its 1.95 V row and 2.203 V over the whole sweep, in band 0 (the reported row, open until the amplitude calibration). The range is 3.440 to 4.212 GHz at slow and 3.756 to 4.518 GHz at fast, and the core takes 8.97 mW at slow, under its 10 mW row (vco bench, `signoff sim` at slow and fast, extracted). The wider pair's sources also took cs from 65.6 to 92.2 fF, so the filter coil went from 5.2 to 3.87 nH to keep cs at 8 GHz. With that coil the clean-clone CI run reads 1.02, 1.31 and 1.68 V of swing at slow, typ and fast, -116.1, -120.3 and -124.1 dBc/Hz, a range of 3.439 to 4.215 GHz at slow and 3.754 to 4.527 GHz at fast, 9.02 mW at slow, and 1.78 V of Vgs at the fast lock point (2.19 V over the sweep), and the transistor loop at fast runs at its last deck level (failures table).

## Drift after calibration

Calibration picks its band at whatever temperature the chip has then, and the loop must then hold lock over the whole range. The drift bench (benches/drift.py) runs each corner's process and supply at -40 and 110 °C, with `.temp` written after the corner's header. At one end it finds the band nearest 4.000 GHz at vmid and its band step, takes the largest offset that calibration can leave, half the step plus half a 256-cycle count (the model bench's rule), and sets the band that far fast and that far slow. At the other end it finds the vctrl at which that band reaches 4.000 GHz and prints its room inside the vctrl monitor's window (vdd/4 to 3 vdd/4), the smaller distance to either edge. It does this both ways, and the row drift_room holds the smallest of the four at 0 or more at every corner. The VCO runs take the loop's gear at 2.5 ps, and every run of a corner is kept at one tolerance level, because the cold runs overflow the varactor model and a tighter level moves the frequency by up to 2.5 MHz.

| Figure, drift bench, extracted | typ | slow | fast |
|---|---|---|---|
| Drift of the kept band at vmid from -40 to 110 °C, MHz | -16.2 | -18.5 | -16.6 |
| Lock points, calibrated cold and locked hot, left fast and slow, V | 0.825, 1.150 | 0.778, 1.144 | 0.883, 1.190 |
| Lock points, calibrated hot and locked cold, left fast and slow, V | 0.642, 0.974 | 0.580, 0.932 | 0.676, 1.005 |
| Room in the window, V (row drift_room, at least 0) | 0.192 | 0.139 | 0.204 |
| Room on the core before the network redesign, V | 0.179 | 0.118 | 0.194 |
| CPU, s | 115 | 369 | 94 |

The clean-clone CI run of the twelve-finger core reads these (drift bench, extracted).

| Figure, drift bench, CI run, extracted | typ | slow | fast |
|---|---|---|---|
| Drift of the kept band at vmid from -40 to 110 °C, MHz | -16.6 | -16.9 | -18.1 |
| Lock points, calibrated cold and locked hot, left fast and slow, V | 0.829, 1.149 | 0.771, 1.131 | 0.894, 1.197 |
| Lock points, calibrated hot and locked cold, left fast and slow, V | 0.638, 0.972 | 0.588, 0.941 | 0.675, 0.996 |
| Room in the window, V (row drift_room, at least 0) | 0.188 | 0.151 | 0.203 |
| CPU, s | 68 | 73 | 86 |

The slow corner costs most, because its cold runs overflow the varactor model and take every run of the corner to the third tolerance level. With the metal law the kept band runs 16 to 19 MHz faster at -40 °C than at 110 °C at every corner.

## Tuning network noise

Each varactor's bias is its coupled node less vctrl, so a slow voltage on a node or its tap moves the frequency as vctrl does, and the network's frequency noise is the sum of K²·4kTR over its nodes. On the core as it was, taps 2 and 3 held 153 of the 184 MHz/V at the lock point, and their 20 kΩ bias resistors and the ladder behind them read -118.5 dBc/Hz at 1 MHz at typ, 6 dB above the pair. We kept Kvco, because the calibration offset and the drift need its range inside the monitor's window, and worked on the resistances instead.

The ladder now reaches each tap through 1 MΩ into the tap's 10 pF, a corner of 16 kHz, so neither the ladder's resistors nor the supply reach the varactors at the loop's bandwidth. The filter resistors are twenty 50.2 µm strips each, drawn under the tap rows of the MIM array. The bias resistors of taps 2 and 3 went from 20 kΩ to 3.3 kΩ, which costs about 0.17 mS of tank loss, and those of taps 1 and 4, which tune little near the lock point, to 10 kΩ. A resistor's noise at its node falls with its value while its loss rises, and spreading the tuning over more taps at a fixed loss gains only the unevenness of today's split (about 1.8 dB at typ), so the resistance was the lever used.

The supply now pushes the frequency by 6.3 MHz/V at 2.5 MHz at typ, against -122 MHz/V static, which the loop takes out. The taps settle to 1% of their value 80 µs after the supply comes up at slow (57 µs at typ), against 8 µs before (schematic runs of a 100 ns supply ramp), so vdd must be up that long before calibration starts. A preset bypass across each filter was tried and dropped (failures table).

| Figure, vco bench, extracted | typ | slow | fast |
|---|---|---|---|
| Lowest and highest frequency, GHz (rows at most 3.90 and at least 4.10) | 3.597, 4.381 | 3.445, 4.215 | 3.766, 4.542 |
| Smallest band overlap, MHz (row at least 1) | 103.6 | 74.3 | 124.1 |
| Kvco at the lock point and at the two band offsets, MHz/V (190 ±20% planned) | 183.5, 181.5, 185.0 | 179.8, 184.9, 179.0 | 172.8, 169.6, 173.2 |
| Differential amplitude at the lock point, V | 1.258 | 0.902 | 1.668 |
| Pair Vgs, Vds and Vgd at the lock point, V (rows at most 1.95) | 1.568, 1.568, 1.258 | 1.538, 1.538, 0.902 | 1.817, 1.817, 1.669 |
| Largest pair Vgs over the sweep, V (reported) | 1.833 | 1.622 | 2.236 |
| Core power, mW (row at most 10 at slow) | 9.60 | 8.69 | 10.30 |
| L(1 MHz), dBc/Hz, with the network and without it (estimate) | -120.1, -121.1 | -115.6, -116.5 | -123.8, -125.4 |
| Network, pair and tank at 1 MHz, dBc/Hz (estimate) | -127.0, -123.3, -125.3 | -123.3, -118.7, -120.5 | -129.0, -127.3, -130.0 |
| Supply pushing, static and at 2.5 MHz, MHz/V | -122, 6.3 | -138, 4.8 | -101, 6.3 |
| Tank Q at f0 | 7.63 | 6.20 | 9.76 |
| Figure of merit and its ceiling, dB (estimate) | 182.4, 183.4 | 178.3, 178.9 | 185.7, 187.7 |

The typ gain pairs ran at one tolerance level, and at fast the offset pairs at levels 2 and 3, where 22 of the 52 runs overflowed the varactor model. At fast the varactor nodes add up to -179.2 MHz/V against a Kvco of 172.8 MHz/V. The tail filter's benefit, a stretch row, reads 2.7 dB at typ with the network counted in both decks (3.2 dB without it). Every figure of the table comes from `signoff sim` runs of the vco bench at each corner with the estimator that counts the network.

The clean-clone CI run of the twelve-finger core, with its filter coil at 3.87 nH, reads these (vco bench at each corner, extracted).

| Figure, vco bench, CI run, extracted | typ | slow | fast |
|---|---|---|---|
| Lowest and highest frequency, GHz | 3.589, 4.369 | 3.439, 4.215 | 3.754, 4.527 |
| Smallest band overlap, MHz | 105.2 | 75.8 | 123.0 |
| Kvco at the lock point and at the two band offsets, MHz/V | 182.9, 182.8, 186.2 | 184.1, 188.9, 183.8 | 170.5, 168.2, 169.9 |
| Differential amplitude at the lock point, V | 1.306 | 1.024 | 1.682 |
| Pair Vgs and Vgd at the lock point, V | 1.504, 1.306 | 1.421, 1.025 | 1.779, 1.682 |
| Largest pair Vgs over the sweep, V | 1.792 | 1.547 | 2.186 |
| Core power, mW | 9.75 | 9.02 | 10.39 |
| L(1 MHz), dBc/Hz, with the network (estimate) | -120.3 | -116.1 | -124.1 |
| Network, pair and tank at 1 MHz, dBc/Hz (estimate) | -127.0, -124.1, -125.4 | -122.5, -119.5, -121.4 | -129.5, -128.2, -130.0 |
| Network, pair and tank shares, % | 21.6, 41.5, 30.7 | 23.2, 46.3, 30.1 | 28.8, 38.3, 25.8 |
| Supply pushing, static and at 2.5 MHz, MHz/V | -126.2, 4.6 | -143.8, 5.3 | -105.9, 5.5 |
| Tank Q at f0 | 7.60 | 6.22 | 9.87 |
| Figure of merit and its ceiling, dB (estimate) | 182.5, 183.6 | 178.6, 179.9 | 186.0, 187.8 |

The tail filter's benefit reads 6.1 dB at typ (tail filter attempts). The network stands 2.8 dB under the pair at typ, 3.0 at slow and 1.2 at fast.

## Tuning network: attempts

The aim is the network's share at 1 MHz at least 3 dB under the pair's at typ, with Kvco at the lock point and the band offsets within 190 MHz/V ±20% and the range, overlap, stress, power and drift rows met. Attempts 1 and 2 are what-if copies of the extracted core with the resistors changed, judged by a quick estimate (static sensitivity of each tap from ±30 mV steps at one tolerance level, and one .noise of the weighted sum) and by the phase-noise estimate of that time for the pair. Attempt 3 is the design as drawn, from the vco bench with the counted estimate.

| Attempt | Change | Network at 1 MHz, typ, dBc/Hz | Pair, dBc/Hz | Kvco at lock, typ, MHz/V | Range, GHz, and overlap, MHz | Met |
|---|---|---|---|---|---|---|
| 0 | the core as it was, 20 kΩ on every varactor node, taps straight on the ladder | -118.5 | -124.3 | 183.6 | not run at typ (slow 3.447 to 4.218, 73.6) | no, 5.8 dB over the pair |
| 1 | 1 MΩ tap filters, taps 2 and 3 at 6.3 kΩ | -124.6 | -123.8 | 183.7 | not run | no, 0.8 dB under the pair |
| 2 | 1 MΩ tap filters, taps 2 and 3 at 3.3 kΩ, taps 1 and 4 at 10 kΩ | -127.2 | -123.3 | 184.4 (174.3 at fast) | not run | yes, 3.9 dB |
| 3 | attempt 2 drawn and extracted | -127.0 | -123.3 | 183.5 (181.5 and 185.0 at the offsets) | 3.597 to 4.381, 103.6 | yes, 3.7 dB |
| 4 | attempt 3's network with the twelve-finger pair and its retuned filter coil, drawn and extracted | -127.0 | -124.1 | 182.9 (182.8 and 186.2 at the offsets) | 3.589 to 4.369, 105.2 | no, 2.8 dB |

The drawn filters and shorter resistors move the typ lock point from 0.884 to 0.921 V (band 6), about 7 MHz, which leaves both range rows 3% inside their limits, so the fixed tank capacitance was not trimmed. The drawn core keeps its 216.8 × 302.5 µm outline (65,599 µm²), because the filters sit under the tap MIMs. Attempt 4 is not a change of the network: the wider pair lowered the pair's own part by 0.8 dB (its larger gm for the same tail current), so the network, unchanged at -127.0 dBc/Hz, now stands 2.8 dB under it, and the aim is missed on the core as built (vco bench at typ, signoff sim). The best figure is attempt 3's 3.7 dB on the eight-finger pair, and attempts 0, 1 and 4 miss, so the aim stands on the pending list. The next lever is lower bias resistance on taps 2 and 3 against their loss in the tank.

## Pump noise: attempts

The aim is 0.25 ps at slow, about 3.2 dB less pump noise than the corrected budget's. None of the attempts below reached it, so none is in the product. Each is a what-if of the pump's noise deck at slow, on a copy of the pump or the PFD, put into the budget of the model bench's slow run. The other rows were checked by pump_match, the bias and pfd decks at every corner and the pump bench at typ.

| Attempt | Jitter at slow, ps | Other rows | Kept |
|---|---|---|---|
| Today's pump, gated as a pulse train | 0.310 | | yes |
| Four copies of the reference branch, so its noise reaches the source at unity | 0.275 | match, icp and preset unchanged, spur -76.65 dBc at typ, 0.45 mW more | no, misses the aim |
| Reset-delay PMOS at l = 0.4, pulse 244, 361 and 154 ps at typ, slow and fast | 0.294 | 4 ps above the pulse's 150 ps row at fast | no |
| Both together | 0.264 (best) | as above | no |
| Capacitors on the mirrors' sources | 0.30 to 0.32 | the cascodes' own noise passes | no |
| RC gate lines of 1.5 MΩ and 10.8 pF (10 kHz) on vbn for the whole pump and on vbp for the source copies, shorted while preset is high | about 0.23, scaled from the pump's noise (27.6 against 53.6 pA/√Hz at 1 MHz), no model run | vbn's capacitor hangs on the shared vbn line during preset, which then reached 95% at 452 ns at typ and 536 ns at slow against 74 and 99 ns, and the source copies were still off when preset fell | no, does not start in time |

The reset loop's own gates take 260 ps at slow and 88 ps at fast, a ratio of 2.9, so even a delay that did not vary over corners could not bring the pulse under about 330 ps at slow while fast stays at 155 ps. The mirrors' thermal noise and that pulse are what is left.

## Control logic through OpenROAD

flow/run.sh takes kuslo_ctrl through the stock OpenROAD-flow-scripts flow on sky130hd (`make flow`, or the flow bench), from the RTL in rtl/ with Yosys's read_slang, and stops after the final report, because the flow's `make lvs` fails as installed. Timing closes at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries together (CORNERS = slow fast), with a 5% derate on cells and nets, early and late, and a hold margin of 0.10 ns. Port budgets count from the registers' mean clock arrival, so the flow's own repair after the clock tree is replaced by flow/post_cts.tcl, which reads the SDC again once the tree exists. The first version counted them from the ideal edge, and hold repair put a 1.27 ns delay cell on the reg_addr path, which then missed setup by 0.06 ns after global routing.

The SDC gives ref_clk 8 ns and div_clk 6.6 ns, the 4.8 GHz that the watchdog's thermometers assume, divided by 32. The two clocks are asynchronous, and every path between them is bounded one by one with set_max_delay and no hold check, because a clock group would drop those bounds too. The Gray-coded count is bounded at one div_clk period into its first synchroniser stage. vctrl_high, vctrl_low and rst_n get one reference period. up_late and dn_late arrive up to 1 ns after the reference edge, the register bus has half a period on each side, and the analog controls and status outputs have half a period. reg_rdata is registered, so a read has one cycle of latency and no multicycle path. The reference domain's synchronised reset is timed for recovery and removal at both libraries.

| Figure | Value | Report |
|---|---|---|
| Routing and antenna violations | 0 | detailed route and the last antenna check |
| Setup slack at slow, ns | 0.385 | per-corner report after the final report |
| Hold slack at slow, ns | 0.353 | same |
| Setup slack at fast, ns | 2.163 | same |
| Hold slack at fast, ns | 0.172 | same |
| Power at the typical library, mW | 2.51 | report_power on the routed design, default activity, div_clk at 7.0 ns |
| Core area, µm² | 24,605 | the flow's final metrics |
| Standard cells, taps included | 1,380 | same |

These figures come from the flow bench (`signoff sim signoff/kuslo.toml flow`), which took about 3 minutes on 2 cores, and repeated runs gave the same figures. The logic has 211 flip-flops.

## Half-rate converter clock

half_rate_div2 takes its clock from clk_out_p and clk_out_n, after the output buffer, and not from the tank. The buffer already isolates the tank, so the tank's load, the VCO's range and the loop's own divider stay as they were, and the converter's clock input kicks back only onto the buffer output. Its own cml_buffer drives clk_half_p and clk_half_n, and every bench that holds the macro loads that output with a cml_div2, as it does clk_out.

The divider is a CML master-slave toggle, AC coupled from clk_out, with its clock common mode at 0.72 vdd. While half_rst is high the master is held at 0 and the slave's current is split evenly, so clk_half sits balanced with no differential level. We avoid a held level because it would pass the AC-coupled buffers as a baseline step and skew the first edges after release. The fall of half_rst goes through two CML flip-flops on the divider's own clock and a CML-to-CMOS stage, and only then reaches the reset sequencer. The flip-flops are set by half_rst directly, so a hold takes effect at once, and only the release waits for the clock. The sequencer lets go of the slave's outn side first and of the rest about two gate delays later, while a start pulse steers the master to 1. The first half-rate rising edge then follows the third full-rate rising crossing after half_rst falls, or the fourth where half_rst falls on the first flip-flop's sampling edge.

The half_rate bench drives the output buffer with a 4 GHz sine of 0.36 V a side (0.72 V differential), which is the smallest lock-point amplitude that the vco bench reads at any corner or crossing (fast_hot). It reads the settled swing, duty cycle and skew 8 ns after a first release, then sweeps the release over ten equal slots of one full-rate period, each placed from a measured clk_out crossing. For each slot it counts the full-rate rising crossings before the first half-rate edge that reaches 80% of the settled swing, and it counts every later crossing that does not reach it as a runt.

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|---|---|
| Half-rate swing, mV differential peak | 487.2 | 399.5 | 574.0 | 523.1 | 366.4 | 328.8 | 612.0 |
| Duty cycle, % | 50.02 | 50.07 | 50.01 | 50.01 | 50.04 | 50.04 | 50.03 |
| Skew to the full-rate edge, ps | 46.5 | 58.8 | 35.4 | 55.8 | 32.3 | 29.9 | 52.7 |
| Full-rate edges before the first half-rate edge | 3 to 4 | 3 to 4 | 3 to 4 | 3 to 4 | 3 to 4 | 3 | 3 to 4 |
| Runts over the sweep | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Full-rate swing with both dividers on clk_out, mV | 517.5 | 442.2 | 590.4 | 499.1 | 473.6 | 476.6 | 538.5 |
| Divider and its buffer, mW | 4.65 | 3.42 | 6.30 | 3.86 | 4.45 | 4.33 | 4.86 |
| Divider alone, mW | 2.64 | 1.95 | 3.57 | 2.15 | 2.57 | 2.48 | 2.74 |

The figures come from `signoff sim` runs of the half_rate bench at the configuration's corners and at the crossings (benches/crossings/kuslo.toml), on the schematic. The limits are 300 mV, 45 to 55% and 62.5 ps, a quarter of the full-rate period. The skew at slow is the tightest figure, 3.7 ps inside its limit. At 0.30 V a side, 17% under the smallest lock-point amplitude, the cell still divides at all seven corners, with 297.6 mV of swing at slow_low_rc as its lowest. At 0.25 V a side it stops dividing at slow_low_rc. The smallest amplitude over every band and control voltage, which the model bench uses for the divider margin (0.34 V differential at slow), is never seen in lock, so it sets no drive for the converter clock.

Three faults of the first cell were found at the crossings and in its review (H1, H2 and H4 in the design review). It did not divide at fast_hot and slow_low_rc, where its hold pair, half the width of cml_div2's, no longer regenerated, and its slave tail had 1 mV of drain headroom at slow. The hold pair now matches the clock pair (w=8, nf=2), the clock common mode went from 0.64 to 0.72 vdd, and the slave load from 623 to 657 Ω to keep the swing at slow_low_rc. Its release was asynchronous to the 4 GHz clock, and the review found runts or the other phase for a release 238 to 250 ps after a clk_out rising crossing at slow. The new sweep did not reproduce that on the first cell (10 and 25 slots at slow), but it counted runts on the new cell with its synchroniser bypassed. The synchroniser costs 0.59 to 1.10 mW over the corners.

The converter's input stage, modelled by cml_div2, free-runs at 4.4 to 7.1 GHz while clk_half is held, because an AC-coupled divider with no input oscillates (H3). A held level would decay through the coupling too, so the macro cannot prevent it. The converter must ignore its clock until the first clk_half edge, as the datasheet states.

## Corner crossings

The three corners of the configuration pair slow devices with the hot end and low supply, and fast devices with the cold end and high supply. `make crossings` runs each block's shortest bench once more at the crossings that the ranges also allow, through benches/crossings/ (the configurations with four corners added). They are not run in CI.

| Crossing | Devices | vdd, V | Temperature, °C | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 110 | low |
| slow_low_rc | ss | 1.71 | 110 | low |
| fast_high_rc | ff | 1.89 | -40 | high |

The first run met every row at every crossing except the half-rate divider, which did not divide at fast_hot and slow_low_rc. The half-rate section gives the cause and the mended figures. The table holds the figures of a later run of `make crossings` on the same blocks with vco_core extracted, with the half_rate and model benches run on their own (the model bench after the fix in the failures table), and it matched the first run wherever both gave a figure.

| Figure | Limit | slow_cold | fast_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| Highest frequency, GHz (vco) | at least 4.10 | 4.236 | 4.559 | 4.618 | 4.185 |
| Lowest frequency, GHz (vco) | at most 3.90 | 3.450 | 3.770 | 3.836 | 3.387 |
| Smallest band overlap, MHz (vco) | at least 1 | 78.5 | 119.1 | 103.9 | 102.0 |
| Phase noise at 1 MHz, dBc/Hz (vco, estimate) | at most -106 | -111.5 | -115.3 | -114.4 | -110.9 |
| VCO core power, mW (vco) | at most 10 | 4.69 | 5.26 | 5.60 | 5.86 |
| Top of band 0, drawn core, GHz (core) | at least 4.10 | 4.236 | 4.559 | 4.617 | 4.184 |
| Loop bandwidth, MHz (model) | 2 to 4 | 2.53 | 2.51 | 2.21 | 2.85 |
| Phase margin, deg (model) | at least 50 | 53.04 | 51.39 | 52.35 | 50.13 |
| Cold-start lock time, µs (model) | at most 15 | 10.40 | 10.38 | 10.98 | 10.54 |
| Divider margin, GHz (model) | at least 0 | 0.46 | 6.41 | 3.66 | 8.37 |
| Random jitter, ps rms (model, estimate) | at most 1.5 | 1.019 | 0.687 | 0.716 | 0.803 |
| Smallest VCO amplitude over the bands, V differential (model) | | 0.503 | 0.619 | 0.676 | 0.558 |
| Reference spur, dBc (pump) | at most -42 | -94.5 | -72.9 | -66.5 | -103.8 |
| Preset error, mV (preset) | at most 10 | 4.49 | 2.52 | 3.22 | 3.66 |
| PFD reset pulse, ps (pfd) | at least 150 | 332 | 263 | 390 | 177 |
| Output swing into a cml_div2 at 4.1 GHz, mV (buffer, 0.36 V a side) | at least 300 | 497.1 | 474.0 | 477.1 | 536.7 |
| ADC clock divider duty cycle, % (divider) | 45 to 55 | 49.67 | 50.65 | 50.52 | 49.94 |
| Icp·R from 3.10 V, % (bias) | | -5.2 | -7.1 | -9.4 | +7.6 |
| Icp·R from 3.10 V·vdd/1.8 V, % (bias) | | -0.2 | -2.3 | -4.6 | +2.5 |
| Pump up/down mismatch, % (pump_match) | | 1.8 | 3.0 | 3.2 | 1.6 |

The model bench's rerun first stopped at fast_hot and slow_low_rc, where a VCO run overflowed the varactor model and was not repeated at tighter tolerances (failures table). After the fix it gave the first run's figures.

The divider margin at slow_cold is the smallest anywhere, 0.46 GHz above the VCO's top of 4.236 GHz, because the cold ss divider is slow while the cold tank runs fast. It is met, but it is the figure to watch if the tank is trimmed up again. The passive crossings move Icp·R most, because the V/R reference follows the resistor while Kvco follows the varactor, and the bandwidth still lands between 2.21 and 2.85 MHz.

The core and vco benches were run once more at the four crossings on the 1.2 V core (`signoff sim` of benches/crossings/kuslo_vco.toml and benches/crossings/kuslo.toml, vco_core extracted). Every row is met at every crossing.

| Figure | Limit | slow_cold | fast_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| Top of band 0, drawn core, GHz (core) | at least 4.10 | 4.245 | 4.560 | 4.616 | 4.199 |
| Highest frequency, GHz (vco) | at least 4.10 | 4.245 | 4.561 | 4.609 | 4.199 |
| Lowest frequency, GHz (vco) | at most 3.90 | 3.456 | 3.775 | 3.840 | 3.395 |
| Smallest band overlap, MHz (vco) | at least 1 | 78.7 | 118.9 | 101.4 | 100.8 |
| Kvco at the lock point, MHz/V (vco) | | 189 | 187 | 169 | 200 |
| Tail current at the lock point, mA (vco) | | 3.52 | 4.79 | 4.50 | 4.84 |
| Differential amplitude at the lock point, V (vco) | | 0.94 | 1.14 | 1.09 | 1.24 |
| Core power, mW (vco) | at most 10 | 6.04 | 8.20 | 7.72 | 9.16 |
| Largest pair Vgs at the lock point, V (vco) | at most 1.95 | 1.35 | 1.47 | 1.53 | 1.46 |
| Largest pair Vgs over the sweep, V (vco) | reported | 1.42 | 1.83 | 1.96 | 1.61 |
| Phase noise at 1 MHz, dBc/Hz (vco, estimate) | at most -106 | -118.2 | -118.5 | -118.4 | -120.5 |
| Figure of merit, dB (vco, estimate) | reported | 182.5 | 181.4 | 181.5 | 183.0 |

The tail runs only 3.52 mA at slow_cold, 27% under typ, so the swing there is 0.94 V. Over the sweep at slow_low_rc the pair's Vgs reaches 1.96 V in a band that calibration only visits while it searches. At the lock point it stays at 1.53 V.

## Release run

With every row built, `signoff run --release` was run once on each configuration at the commit that added the half-rate clock and the crossings.

| Configuration | Verdict | What stood open |
|---|---|---|
| kuslo | SIGNOFF PASS | nothing. 37 of 37 spec items passed, the pll_power_mw goal read 23.242 mW against 36, and all four planted faults failed their rows |
| kuslo_vco | SIGNOFF FAIL | Magic's licon.16 on every varactor finger (104), the tool item of the pending list, which a release run does not accept. Lock, pex, lvs, the core bench and the planted fault passed |

The kuslo run took 36 minutes on 8 cores, 21.6 of them for the rows and 8.0 for the faults. Its transistor loop drew 20.74, 16.68 and 25.59 mW at typ, slow and fast with the half-rate path in place, and locked to 21.4, 20.3 and 24.5 ps. The tail filter's benefit, a stretch row, still reads -5.3 dB and gates nothing.

## CPU of the benches

A 100 ns slice of the first transistor loop took 89 s of CPU at typ (`make loop-slice`, gear at 5 ps), which is 890 s a microsecond. With the extracted core the same slice took 94.6 s with the stock ngspice that CI runs (`make loop-slice`, typ), 946 s a microsecond, so the whole 1.2 µs deck still stays under 30 minutes a corner. The loop bench therefore runs it at every corner, and the two-run form is not used. The table gives the CPU of each bench in the clean-clone run of `.ci/run` made before the half-rate path was added (8 cores, every bench started by `signoff run`, stock ngspice, vco_core extracted).

| Bench | typ, s | slow, s | fast, s |
|---|---|---|---|
| vco (151 VCO runs, phase-noise estimate) | 1082 | 785 | 910 |
| model (block runs, cold start, and the noise budget at slow) | 541 | 1076 | 547 |
| loop (1.2 µs transistor loop and the comparison's block runs) | 1148 | 1147 | 1183 |
| loop, the transistor deck alone | 983 | 988 | 994 |
| pump, at the corner | 310 | 316 | 374 |
| pump, ten mismatch samples at typ | 211 to 377 each | | |
| pfd | 71 | 74 | 71 |
| core (drawn core, two VCO runs) | 8 | 9 | 9 |
| logic (Icarus) | 229 | | |

The whole run took 49.6 minutes, against the 30 minutes that CI aims at. The rows of `signoff/kuslo.toml` took 36 minutes, most of it the loop benches, which `signoff run` starts after the vco, pump and model runs that the rows before them need. The planted faults took 12.8 more, because the pump fault reruns the model bench at every corner, and `signoff/kuslo_vco.toml` took under a minute. An earlier CI run stopped the vco bench at typ after its 20-minute time-out, with every bench sharing the 8 cores, so its time-out is now 45 minutes.

The clean-clone CI run of the 1.2 V core took 67.4 minutes on 8 cores with an empty HOME: 51.7 minutes for the rows of `signoff/kuslo.toml`, 14.4 for its faults, and a minute each for the other two configurations. The transistor loop moved to gear at 2.5 ps for 0.9 µs, and the vco bench at typ runs three phase-noise estimates, so the CPU grew.

| Bench, 1.2 V core | typ, s | slow, s | fast, s |
|---|---|---|---|
| vco (151 VCO runs, the estimate, and at typ both references and the cs impedance) | 1692 | 961 | 1154 |
| model (block runs, cold start, and the noise budget at slow) | 904 | 1468 | 947 |
| loop (0.9 µs transistor loop and the comparison's block runs) | 1855 | 1819 | 1795 |
| pump, at the corner | 305 | 266 | 345 |
| tail_start | 1.1 | 1.0 | 0.8 |

The clean-clone CI run of the core with its bank-gate RCs took 75.7 minutes (4,539 s, `.ci/run` on 8 cores with an empty HOME), 57.6 minutes of it for the rows of `signoff/kuslo.toml` and 16.5 for its faults. That is 8 minutes longer than the run before, against the 30 minutes aimed at (R35, in the pending list). The filtered VCO runs of the loop and model benches now last 84 ns instead of 16, the estimate reads one more weighted output at every frozen phase and runs the tank's AC decks at typ, and the vco bench adds its two bit-drive runs.

| Bench, bank-gate RCs | typ, s | slow, s | fast, s |
|---|---|---|---|
| vco (151 VCO runs, the bit-drive pair, the estimate, and at typ both references, the tank's loss and the cs impedance) | 1888 | 1114 | 1218 |
| model (block runs, cold start, and the noise budget at slow) | 1289 | 1866 | 1390 |
| loop (0.9 µs transistor loop and the comparison's block runs) | 2205 | 2136 | 2200 |
| pump, at the corner | 324 | 286 | 337 |
| pump, ten mismatch samples at typ | 243 to 388 each | | |
| tail_start | 0.9 | 1.2 | 0.8 |

The clean-clone CI run after the calibration repairs took 65.7 minutes (`.ci/run` on 8 cores with an empty HOME, 3,940 s by its own count), against the 30 minutes aimed at (R35, in the pending list). The rows of `signoff/kuslo.toml` took 45.7 minutes and its faults 18.3. The pump bench now searches the feedback offset on the pump's net charge a cycle with 2-cycle runs and fewer VCO runs, and the vco bench runs only the tuning points its figures read, so both take less than half their CPU. The loop and model benches share one run pool and start the transistor loop about 2 minutes in, beside the comparison's block runs, but the loop is still the longest path. `signoff run` starts benches in the order of the locked rows, so the three loops start behind the vco, pump and model runs, about 15 minutes in. Each scripted bench also starts up to four ngspice runs of its own inside signoff's eight slots, so the load reached 24 on 8 cores while the early benches ran, and the loop decks took 2,050 to 2,075 s of CPU where the loop bench alone at 3 workers took 1,764 s at typ. The next steps are fewer inner workers in CI while the pool is full, and a shorter or cheaper transistor loop, which the lock rows' settling and the model's agreement bound.

| Bench, calibration repairs | typ, s | slow, s | fast, s |
|---|---|---|---|
| vco (about 43 tuning points, the estimate, and at typ both references, the tank's loss and the cs impedance) | 1344 | 610 | 661 |
| model (bank scan, filtered runs, blocks, cold start, and the noise budget at slow) | 1222 | 1808 | 1220 |
| loop (0.9 µs transistor loop and the comparison's block runs) | 2048 | 2075 | 2075 |
| pump, at the corner | 110 | 118 | 133 |
| pump, ten mismatch samples at typ | 99 to 142 each | | |
| logic (Icarus, 16 start phases on each corner's bank table) | 390 | | |

The vco bench with the bias network counted took 1,069, 742 and 840 s at typ, slow and fast (`signoff sim` with one worker, the three corners at once on a shared machine), 2,651 s against 2,615 in the last clean-clone CI run. Each corner adds 25 static runs of the bias nodes (about 220 s) and the tank's loss at slow and fast. To pay for them the impulse sensitivity takes 16 kicks 8 cycles apart instead of 20 kicks 12 cycles apart, the static-current runs take 2.5 ps, and the product core's kicks are planned on the network's baseline instead of a run of their own. The estimate without the network reads the same before and after (the old settings in a scratch estimate of the extracted core, the new ones in the vco bench at typ).

| Estimate at typ, extracted, without the network | 20 kicks 12 cycles apart, static runs at 1.25 ps | 16 kicks 8 cycles apart, static runs at 2.5 ps |
|---|---|---|
| L(1 MHz) with the filter, and its white and flicker parts, dBc/Hz | -121.97 (-122.00, -144.0) | -122.01 (-122.05, -142.6) |
| L(1 MHz) without the filter, and its white and flicker parts, dBc/Hz | -117.36 (-121.67, -119.4) | -117.38 (-121.63, -119.4) |
| Filter's benefit, dB | 4.61 | 4.63 |
| Pushing by current into cs with and without the filter, MHz/mA | 0.314, 9.561 | 0.310, 9.571 |
| CPU of the kick runs and of the static runs, one estimate, s | 275, 87 | 140, 48 |

The full tuning sweep stays a make target (`make vco-sweep`). Its last runs gave 3.6057 to 4.40122 GHz with a smallest overlap of 103.2 MHz and a largest pair Vgs of 1.979 V at typ, and 3.46386 to 4.23797 GHz, 72.8 MHz and 1.909 V at slow (`make vco-sweep`, VCO extracted), equal to the CI subset's figures at both corners. The fast corner was not swept again. CI's earlier full sweep there gave 3.766 to 4.564 GHz, 129.1 MHz and 2.092 V, and the subset reads the same range, overlap and Vgs.

The first clean-clone CI run of the twelve-finger core took 4,129 s on 8 cores with an empty HOME and 19,278 s of CPU by its own count, and the green run after the CPU table's fix 3,853 s and 18,032 s, against the 12,000 s aimed at so that two cores land it (about 150 minutes there, against 120). The table is from the first run. The three loop runs start first. The fast loop's bench cost 2,116 s, because its deck overflowed at two levels before it ran through at the last (failures table). The ten mismatch samples cost 2,257 s, and the faults 2,220 s, 1,539 of it the pump fault's slow model run with its noise budget.

| Bench, twelve-finger core, CPU s | typ | slow | fast |
|---|---|---|---|
| loop (1 µs transistor deck and the comparison's block runs) | 1543 | 1516 | 2116 |
| loop, the deck alone at the level it ran | 1072 | 1060 | 1141 |
| model (bank scan, filtered runs, blocks, cold start, and the noise budget at slow) | 900 | 1540 | 1102 |
| vco | 1069 | 669 | 1120 |
| pump, at the corner | 216 | 218 | 210 |
| pump, ten mismatch samples at typ | 190 to 332 each | | |
| pfd | 139 | 145 | 139 |
| drift | 68 | 73 | 86 |
| logic (Icarus), flow (OpenROAD) | 466, 350 | | |

## Failures and fixes

| Block | Failure | Cause | Fix |
|---|---|---|---|
| all | A size written after a device line changed the device | ngspice does not read `*` after a device as a comment, so `w=5` in the note was taken as a parameter | Notes beside devices start with `$` |
| all | Devices with nf > 1 gave 15% to 5x wrong current, or a fatal `u0` error | The kit's models need `set ngbehavior=hsa`, which is read from .spiceinit before the deck | Plain decks run through `signoff sim`, which runs them under hsa, and kuslo/spice.py writes a .spiceinit with hsa into every run folder of the scripted benches |
| all | The fast corner's operating point printed "singular matrix" at the varactor's inner node and then converged | Source stepping passes through a singular point of the varactor model at -40 °C | A singular matrix that the run recovers from is not treated as fatal; a run that does not recover still fails on "timestep too small" or an interrupted simulation |
| vco_core | Tank resistance fell to 324 Ω differential | cap_var_lvt w=20 l=1 has a Q of about 1 at 4 GHz | Short fingers (w=2 l=0.5, vm=14) |
| vco_core | A band-0 VCO run of the loop bench at fast stopped with "cosh out of range" and "timestep too small" under trap at 5 ps | The varactor model's inner node has no capacitance of its own and a 0.7 ps series RC, where trapezoidal steps can ring. That run may also have been one that lost hsa to the .spiceinit race below, because the same point completes under trap with hsa | The loop bench integrates with gear at 5 ps, in its own VCO runs and in the loop alike. Gear reads the VCO about 0.4% slow (4.5716 against 4.5914 GHz on that point), so the loop keeps band 7 at typ where trap would keep band 8. The vco bench keeps trap at 5 ps |
| cml_div2 | The first divider did not divide at typ with regular NMOS pairs | At l=0.15 a regular nfet carries about 75 µA/µm at 1 V, so the tail sat in triode at 0.12 V | lvt pairs and a clock common mode of 0.64 vdd |
| cml_div2 | The latch lost its state at 1 GHz at slow | Hold-loop gain below 1 with 750 Ω loads | 1.0 kΩ loads and a hold pair wider than the data pair |
| cml_div2 | Odd divider start states put the first edge a cycle off | The slave inverted in the first draft | The slave follows the master and the master takes the inverted slave |
| cml_div2 | A start state set by .ic moved the first div_clk edge 228 ps | The AC-coupled clock nodes charge to the forced state during the operating point | The start state also sets those nodes (kuslo/loop.py) |
| bias | The V/R loop took 120 ns to start | Its amplifier tail came from vb_tail, which the 10 µA input charges slowly | A switched resistor tail, which also keeps the two references apart |
| bias | Regular PMOS needed 1.43 V of Vsg at 50 µA and put the error amplifier in triode | pfet_01v8 threshold near 1.0 V | lvt PMOS pass devices (l ≥ 0.35, the shortest lvt PMOS the kit models) |
| charge_pump | The pump could sit at zero current | The NMOS cascode bias was fed from the PMOS bias, which depended on it | The NMOS cascode takes its current from a branch that depends on vbn alone |
| charge_pump | Up and down currents differed by 4.8% at the top of the range | The PMOS source left triode margin too small there | A wider source and longer cascodes, 2.0 to 2.1% over 0.4 V to vdd - 0.4 V at all three corners |
| pfd | The reset pulse stuck at 0.7 to 2.6 ns | The output stage was driven straight from the dynamic up_n node, and its keeper latched onto it against the reset pull-up | A buffer inverter drives the output stage from up_n |
| pfd | A 2.5-pulse late window needed about ten delay cells | About 140 ps of the reset loop is fixed gate delay outside the cell | Less fixed delay in the loop and a slower cell (long PMOS), so five cells give 2.7 to 3.4 pulses |
| pfd | The late window did not track the reset pulse | The reset path switches the cell on a falling input and the window chain on a rising one | An inverter at the chain input, so both switch the same way |
| pfd | Reset pulse 145 ps at fast and up/up_b skew of 26 ps with the real pump | The steering switches load up with about 60 fF and dn with 25 fF, far more than first assumed | Larger final drivers with their P/N ratio set for equal edges, 0.84/0.42 keepers, and a 0.5 µm delay-cell PMOS |
| vctrl_monitor | The high threshold sat 15 mV low at fast and 31 mV low at slow and cold | With a standard PMOS mirror the NMOS pair went into triode with its gates at 0.75 vdd | lvt mirror and gain stage, within 2 mV at every corner |
| vco bench | One CI run stopped at fast with "cosh out of range" in a band-0 VCO run that passed by hand, and its log said "No compatibility mode selected" | Four runs shared one folder, and each rewrote its .spiceinit as it started, so a run could read the file half written and lose hsa | The .spiceinit is put in place by rename and written only when it differs, and a run whose log does not show hsa fails. tests/test_spice.py starts 32 runs in one folder |
| loop bench | The first transistor loop run pulled vctrl to 0.05 V in its first 9 ns | The PFD's flip-flops are dynamic, and the operating point with div_clk high left dn asserted until the first reference edge | The divider starts with div_clk low (state 15) and the PFD's arm and output nodes are set clear by .ic |
| loop bench | The secant search for the 4.000 GHz control voltage wandered | Each step used the two newest points, which stayed far apart on the curved tuning curve, so three steps ended 4.5 MHz off | Each step uses the two points nearest the target |
| all cells | Junction areas did not follow the finger geometry (XMR3 carried a quarter of its drain area, the pair and bank switches twice theirs) | Areas were written by hand, some as one finger and some as a fraction | One rule from w and nf in every cell (ad = floor((nf+1)/2)·w/nf·0.29 and its kin), checked on every device by tests/test_cells.py |
| charge_pump | Icp·R 6.7% low at typ and 7.4% low per vdd at slow | The sink runs at 0.25 V of drain while the unit diode sits at 0.86 V | XMR1 and the four sink copies widened from 6.45 to 6.88 µm (6.93 gave +1.85% at fast, 6.8 gave -2.06% at slow) |
| vco_core | Local gain from 9 to 227 MHz/V at fast, and Kvco of 134, 213 and 154 MHz/V at the three lock points | Two taps at fixed fractions of vdd, while the kit moves the varactor's C-V step by about ±0.11 V with process | Four taps 0.2 vdd apart, each about one C-V step wide. At the old varactor size this gave a flat 104 MHz/V, so the varactors were scaled 1.83 times, and 20 kΩ bias resistors replaced 11 kΩ to recover amplitude |
| loop_filter | The varactor load on vctrl rose from 0.20 to 0.50 pF | Eight larger varactors | C2 MIM from 1.4 to 1.1 pF |
| filter_coil | The tail filter sat off its 8 GHz resonance after the junction rule | The pair's source junction fell from 11.5 to 8.2 fF | Coil from 6.13 to 6.6 nH (30.2 Ω for Q 11) |
| vco bench | Runs stopped with "out of range for cosh" under trap at 5 ps at every corner, 2 to 5 of 151 runs a corner, mostly in bands 0 to 2 | Trap rings at the varactor model's 0.7 ps inner node until its charge equation overflows | Such a run is repeated with tighter tolerances (trtol=1, then also reltol=1e-4, then trtol=0.5), which move the frequency by under 0.1%. A run that still overflows stops the bench, and the bench reports how many runs were repeated. Gear or a 2.5 ps step passed every failing case but cost 1.9 times the CPU |
| model bench | Kvco above the offset read 233 MHz/V at slow against 185 | One run of a 50 mV pair was repeated at tighter tolerances, which move the frequency by up to 0.15% | Both runs of a pair are brought to the same tolerance level |
| loop model | The model corrected the 1 ns step too fast (13.8% on a 200 ns run at typ) | The varactor bias taps hold off about a fifth of a vctrl step and release it over 45 to 70 ns, which trap shows too | A VCO step run measures the share and the settling time, and both the model and its phase margin carry them |
| loop model | C1 error 19.1% at typ | The transistor loop settles 18 mV above the lock point of the VCO runs, 8 mV of it from the filter's impedance on vctrl at 2f0 | The model's tuning points are run with the loop filter on vctrl (11.8%) |
| kuslo_ctrl | A CONTROL write on the first or second reference edge after reset was lost, and the failure came back once the reference domain had its own reset synchroniser | The synchroniser held the registers for two more edges | The register block takes rst_n directly, and only the sequencer, counter and lock detector wait for the synchroniser |
| kuslo_ctrl | A restart written together with manual_band read the old band | A restart taken on the writing edge latches manual_band before the write lands | Restart is a registered pulse that acts a cycle after the write, when manual_band holds the value written, so locked stays high for that cycle |
| kuslo_sequencer | Locked on manual band 6, a BAND_MANUAL write of 7 left locked high for 14 reference cycles with the VCO up to 40 MHz off, and a write of 9 for 9 cycles at up to 120 MHz off before cal_fail | The band output followed the BAND_MANUAL register, while manual_band acted only at the next start | BAND_MANUAL is taken into the band at each start, like manual_band, so a write acts at the next start |
| kuslo_ctrl | Setup -0.57 and -0.19 ns at ss_100C_1v60 before layout | The decision after each window, and the Gray decode with its subtraction, each took one cycle | An extra decision state, a registered sample and the subtraction in two halves (+2.01 ns) |
| kuslo_sequencer | The search kept band 6 (29 MHz off) instead of band 7 (11 MHz off) in 4 of 64 start phases | A trial bit kept only above 128 counts leaves the next slower band up to one count above 4 GHz, outside the pair counted afresh (trials 8, 4, 6 and 5 read 126, 131, 128 and 130, then 261 and 258) | A count of 128 or more keeps the trial bit. The 256-cycle rule stays "above 256" |
| kuslo_watchdog | Locked cleared 6 div_clk edges after the reference stopped, and raised 2 false alarms with div_clk at twice the reference | Two-flop synchroniser, four quiet cycles and an edge detector in series, and a sampled toggle that aliases at high ratios | Two three-stage thermometers in the div_clk domain, each held clear by one level of the reference toggle (3 edges measured, no false alarm below about three times the rate) |
| kuslo_watchdog | The watchdog never armed with div_clk at exactly half the reference | The sampled toggle aliases at 2:1 | It arms on a ref_started flag from the reference domain |
| rnm pump | The up/dn-unknown assertion fired on every PFD edge | Icarus 13 returns 1 from $isunknown of a concatenation of known values | The models test for unknowns with a reduction XOR |
| logic bench | A release offset past one divider period moved the first div_clk edge a period early | The divider model wrapped | The bank model holds div_clk low until the requested edge, and the PFD is cleared after the reference edge before it |
| pump bench | The phase-offset search left 1.5 µV a cycle of drift at one mismatch sample | vctrl's cycle means over the first cycles still carry the ripple settling between C2 and C1 | The search reads the drift of C1, which equals vctrl's once settled and carries far less ripple |
| pump bench | The 125 MHz tone read 176 µV where finer steps gave 180 µV | Summing over ngspice's uneven steps leaked part of the 0.98 V level into the tone | The window mean is removed before the Fourier sum |
| pump bench | A run with the tank oscillating was still settling after 16 cycles | The growing oscillation shifts vctrl, and C1 takes the shift back over microseconds | The VCO tail is held off in the pump bench, and the oscillating run's tone agreed within 0.3% over its settled cycles |
| vco_core layout | KLayout m1.2 at the tail | The straps were placed for symmetric rows, but `botc 0` moves the tail's diffusion by 0.155 µm | Straps placed from the tail's measured contact rows |
| vco_core layout | KLayout m1.6, 34 places | The generator's lone gate pads on the second contact row are under the metal1 area rule | A metal1 bar over both pad rows |
| vco_core layout | KLayout m1.5, 8 places | 0.03 µm of metal1 around the guard-ring tie contacts | Tie metal1 grown 0.06 µm all round |
| vco_core layout | KLayout m2.5, 48 places | via1 flush with the metal ends | Every cut grows its two metals |
| vco_core layout | KLayout m5.2, 15 places | via4 pads wider than the 1.6 µm tap lines, and a notch at the tf drop | 1.3 µm stacks inside the lines, one metal5 block at the drop |
| vco_core layout | Magic varac.5, 208 places | The generator's finger wells cover the gate-contact poly by 0.015 µm instead of 0.15 µm | Wells lengthened in the varactor cell and its guard ring moved out 0.1 µm |
| vco_core layout | Magic reported 208 problems writing the GDS | Well extensions painted in the top cell over the generator's wells | Moved into the varactor cell |
| vco_core layout | lvs: vb_tail unlabelled | The label sat on subcell metal only | Top-cell metal1 under the label |
| vco_core layout | lvs: pair drains open | Drain straps stopped 0.35 µm short of the via stack | Straps extended |
| vco_core layout | lvs: tail sources fed through the substrate | The source via2 was 0.26 µm tall, so Magic wrote no cut | via2 made 0.32 µm |
| vco_core layout | KLayout m4.2, Magic met4.2 and an lvs open at the ladder top | The vdd feed stopped short after the ladder moved | Feed extended to the ladder top |
| vco_core layout | lvs read every varactor as 2 × 0.5 µm against 26 × 0.5 µm drawn | signoff's lvs multiplies by m alone, and the schematic wrote vm=13 | The schematic writes m=13 (see the drawn-core section) |
| vco_core | Top of band 0 at 4.089 GHz at slow after extraction, under 4.10 | About 127 fF of wiring on each tank node | Fixed tank MIMs from 10.24 to 9.72 µm |
| half_rate_div2 | No division at fast_hot and slow_low_rc (clk_half within 3 mV) | Hold pair half the width of cml_div2's, and 1 mV of slave-tail headroom at slow | Hold pair w=8 nf=2, clock common mode 0.72 vdd, slave load 657 Ω |
| half_rate_div2 | Runts or the other phase for a release 238 to 250 ps after a clk_out rising crossing (review, slow) | half_rst reached the reset sequencer asynchronously | Two CML flip-flops on the divider's clock and a CML-to-CMOS stage retime the release |
| half_rate_div2 | With a sharper CML-to-CMOS output, the first low half-period reached 76% of the swing at fast_hot and the sweep counted 10 runts | The reset sequencer's release order was set for a minimum inverter's edge | The synchroniser ends in a minimum inverter |
| CI | The first clean-clone run with the half-rate rows exited 1 after both verdicts | tools/bench_cpu.py found no CPU figure for the buffer and divider benches, which no row had run before, because their decks printed no analysis time | Both decks print rusage time after each transient. The half_rate bench printed it once after its release sweep, which gave the last transient alone (3 s of 28 s at typ), so it now prints it after each |
| model bench | A VCO run at fast_hot stopped the bench with "ngspice reported ''" instead of being repeated at tighter tolerances | The error pattern `^\s*Error` matched from the blank line before the error, so the reported line was empty and the cosh overflow was not recognised | The pattern takes spaces and tabs only, and tests/test_spice.py checks the line after a blank line |
| vco_core | At 0.8 V differential the repaired tail filter gained 0.1 dB in the review's estimate | The pair barely enters triode, so there is little for the filter to remove | Tail from 3.2 to 4.8 mA for about 1.2 V (R36) |
| vco_core | The tail gate's four MOS capacitors were first written with tailg on the drain and the gate on vss, which gives junction capacitance only and a corner near 265 kHz | A slip in the device line, found while the layout was drawn from it | Gates on tailg, drain, source and body on vss, in the schematic and the layout |
| vco_core | The tail took 822 ns to settle to 1% at typ after pll_en, past the 512 ns start-up wait | The 20 pF gate capacitance charged through a w = 1 µm switch while the 100 µA diode slewed | Switch w = 8 µm (451 ns at slow, schematic). Wider switches gain little, because the diode's slew then sets the time |
| filter_coil | Resonance with the common source at 7.10 GHz (vco bench method, typ) | The extracted cs carries 65.6 fF at the lock point against the 50 fF the coil was tuned for | 5.2 nH and 23.8 Ω (8.01 GHz) |
| vco bench | "out of range for cosh" at the tightest tolerances in bands 0 to 4, 7 of 151 runs at typ on the schematic, and once "out of range for *" in band 0 | The 1.2 V swing drives the varactor model's stiff inner node harder | Two more retry levels, trap and then gear at half the step, and the retry also takes the overflow of a product |
| loop bench | The start run at typ and the loop at fast stopped on the varactor's cosh overflow, and at slow the lock-point search never converged | Gear at 5 ps overflowed at the larger swing, and runs repeated at tighter tolerances read 0.4% faster than the others, so the search mixed two curves | Every loop-side run takes gear at 2.5 ps, which reads 0.1% slow and overflowed in none of the failing cases. The loop runs 0.8 µs, inside 30 minutes a corner |
| layout/extract.py | Junction areas of shared nets given to more than one instance | Magic's hierarchical extraction (R25) | The cell is flattened before extraction |
| layout/extract.py | The flat extraction stopped on "1.22376k" | Magic writes the vss net's large perimeter with a k suffix | The reader takes k |
| vco_core layout | One via4 cut carried the whole tail current (R26) | The tf drop was drawn as a single cut | 3 × 3 via4 on a 4.6 µm landing, 11 × 11 via3, a metal3 trunk and a strap for every tail row |
| vco_core layout | Magic wrote no cut for the preset switch's via1 | The via1 regions were 0.23 µm wide | 0.26 µm, centred on the columns |
| cml_div2 layout | lvs: vdd shorted to outp and outn | After a vertical flip, `place` keeps the generator's box names, so the slave's load stack landed on the vdd head | The stack always goes on the generator's top head |
| cml_div2 layout | lvs: the clock bias strips floated | 0.26 µm stacks on their heads were too small for a via2 cut | Heads extended on metal1 to a 0.5 µm stack |
| cml_div2 layout | lvs: the substrate came out as a net of its own | The tail's generator ring is bare li, so its via1 tie landed on nothing | Both joints to the ring land on mcon |
| cml_div2 layout | lvs: mp, mn, inp and inn unlabelled | Labels over subcell metal only are moved off by Magic | Labels on shapes drawn in the top cell |
| cml_div2 layout | KLayout m3.3cd and Magic met3.3d | Plates joined 3.9 µm wide count as wide metal3 against 0.3 µm gaps | Joined by 0.3 µm bridges at most 2.5 µm long |
| cml_div2 layout | KLayout m4.2 | The slave's load stacks sat 0.16 µm from the vss and vbn lines | Lines moved out to ±6.3 µm, clock trunks to ±7.3 µm |
| cml_div2 layout | Current check: each rail's joint to the vss line rated 0.45 mA against 0.6 mA | Two via3 cuts | A 1.4 µm array of six cuts |
| cml_div2 layout | Current check: a tail section carried current on li alone | The straps covered 0.8 µm of the 6 µm columns | via1 along every column, as on the pairs |
| div2 bench | Every step passed at fast, so the figure was the top of the grid | The grid stopped at 12 GHz | Grid to 20 GHz |
| charge_pump layout | lvs: gates of XMP3 and XMP4 unlabelled | The generator alternates the gate contacts of short fingers, and the lower pad row was not joined to the upper | Both pad bars tied beside every device |
| charge_pump layout | KLayout and Magic poly.2 in the wide pfets | The fingers stop 0.03 µm short of the poly bar that `gate` in layout/common.tcl draws | The script draws its own bar over the finger ends in the pfets only (on the nfets it broke poly.4) |
| charge_pump layout | Magic capm.2b and capm.11 | A top-plate strap ended 1.1 µm from its MIM's plate | The strap climbs to metal4 2.2 µm from the plate |
| charge_pump layout | KLayout mcon.2 | The matched rows' ring ties were drawn once along the row and again for each device | One tie along the row |
| charge_pump layout | KLayout m1.6 | Lone gate pads of the 0.35 µm cascodes and the dummies | A bar over both pad rows of every matched device |
| charge_pump layout | KLayout via2.5 and via2.4a | Tracks ended 0.025 µm past their via2, strips 0.03 µm | Tracks run 0.3 µm past their last via, the via2 0.15 µm inside |
| charge_pump layout | Current check: a 0.33 µm metal2 strip over a switch column carried 0.66 mA, rated 0.436 mA | Every strip drawn at the minimum | The strips of vctrl, dummy, sink_c and source_c widen to 0.56 µm on the half they leave by |
| charge_pump layout | The first clean floorplan measured 34,836 µm² | The switch, gate and amplifier devices stood in two long rows | Four shorter rows and shared riser lanes, 25,906 µm² |
| charge_pump layout | KLayout m3.2 after that change | A MIM strap ran 0.26 µm from a feed track | Straps step clear of the feed tracks |
| pumpcell bench | A sweep that stopped early would still have printed a mismatch | The figure came from the points reached | Printed only after all 21 points |
| charge_pump layout | Transistor loop at slow settled 76.2 ps from phase, against 50 | The drawn wiring of the switch drives (42 to 51 fF a net) slows the one-finger transmission gates, so the up switch turns on late | Two-finger up gates gave 44.96 ps, but the PFD's reset pulse then fell to 137 and 34.5 ps at typ and fast; the PLL benches keep the pump's schematic (open) |
| vco_core layout | KLayout m1.1 in 16 places | The generator's metal1 slivers at the guard-ring corners | Corners filled |
| vco_core layout | KLayout m3.3cd and Magic met3.3c | 0.3 µm gaps beside the wide vss metal3 | 0.4 µm |
| vco_core layout | KLayout m3.7 and m3.2 holes in the vss metal3 | An erase that reused the previous box | Removed |
| vco_core layout | Magic met3.2 between the drain plate and the vss line | The plate came within 0.2 µm | The plate starts at its edge |
| vco_core layout | capm.11 at the sixth filter MIM | A riser tab 1.0 µm from the MIM | Lowered to 1.4 µm |
| vco_core layout | The tank wires opened when the fixed MIMs were trimmed | Their ends were fixed at ±15.96 µm | They follow the MIM size |
| vco_core layout | The extraction's merge found the w = 8 µm preset switch's gate on vb_tail | The taller device was drawn at the old switch's height | Moved 3.5 µm down, after which DRC and LVS pass |
| vco bench | The typ estimate stopped with "the samples leave a gap of 0.72 rad in the cycle, too wide for 5 harmonics" in the clean-clone CI run | A kick that landed on a rising crossing came just after it in one run and just before it in the other, and the mean of the two runs' last crossings read its phase as π instead of 0 | Each run's phase is read from its own last crossing and the two are averaged on the circle (tests/test_vco_noise.py plants a kick on a crossing) |
| model bench | The divider margin search stopped at typ with "timestep too small" at the run's last point | The stop time fell 0.4 ps after a 5 ps step, and trap failed on that last fraction of a step | Divider runs stop on a whole number of steps |
| model bench | "the kept band does not tune monotonically" at fast | The filtered lock point, read at 80 ns against its own mean vctrl, was added to the bank rows read at 12 to 16 ns, which run about 1 MHz apart | The lock point stays off the rows' curve, which only places the band offsets |
| bias | The ibias pin needed 2.39 V at slow and 5.3 V at ss, 1.71 V, -40 °C to take 10 µA, above the supply | The input switch (regular, w = 2 µm) had little gate drive above a w = 1 µm diode, which the old 1 MΩ source hid | A low-threshold w = 4 µm switch above a w = 4 µm diode, with the 10:1 mirror widened to match |
| vco_core layout | KLayout m1.2 in 4 places and Magic met1.2 in 16 at the new switch-gate straps | The metal1 leaving each switch's upper gate bar started at the bar's lower edge, 0.13 µm from the column tops | It starts inside the bar |
| vco_core layout | The vss port label lay under bit 3's gate MIM, out of reach of a via3 from above, and the planted single-via3 copy no longer joined the vss line | The MIM's bottom plate sits on the end of the vss line, where the label was | The label moved down the line to 251.5 µm, between the MIMs of bits 2 and 3 |
| noise budget | The pump gave 0.86 of the 0.87 ps of jitter at slow | Its whole density was scaled by the duty cycle, where flicker far below the reference keeps the square of it | Gated as a pulse train, the slow part by d² and the white part by d (0.31 ps) |
| noise budget | The pump's wideband density that aliases into the band was missing | The pump deck's sweep stopped at 100 MHz, while the density stays at 12 to 13 pA/√Hz to 30 GHz | The pump deck sweeps to 100 GHz, past ten times the pulse's bandwidth |
| pump bench | The offset search took four or five 6-cycle runs at slow | C1's drift in a run started with vctrl at vc1 settles through R into C2 and the varactors for about 13 ns, and its error grows with the drift | The search reads the pump's metered net charge a cycle, which settles within a cycle, and C1's drift stays the hold's check |
| pump bench | C1's drift moved by 0.95 µV a cycle at chgtol = 1e-16 and 2.2 µV at 1e-15 | The charge tolerance is coarse against the pump's few femtocoulombs a cycle | Every pump run keeps chgtol = 1e-17 (0.04 µV from 1e-18) |
| kuslo_ctrl | Setup slack of -0.95 ns at slow after reg_rdata was registered | The watchdog's stall flag gated locked ahead of the read register, a div_clk path ending on a reference flop | STATUS takes the sequencer's locked, and the stall flag acts after the read register |
| pfd bench | pfd_reset_pulse passed a pump whose switches never switch, 298.7 ps at slow while the switch gates reached half swing | The pulse was read at 50% crossings of the PFD's pins, with no check that they reach the rails | The overlap is read at the vctrl-side switch gates past 90% of their swing, and a pin or switch gate that misses 10% or 90% of vdd leaves it unmeasured |
| charge_pump, drawn | Dead zone behind the PFD: pump_gain_min -0.004, 0.026 and 0.357 at fast, typ and slow, and no pin or switch gate at full swing | One-finger transmission gates drove each switch through 42 to 51 fF of drive wiring, and each PFD output carried 34 to 42 fF | A NAND or NOR beside each switch, inputs routed short, and the PFD's output stage sized for them |
| pfd | The overlap at the redrawn pump's switch gates read 108.8 ps at fast against 150 | up took 101 ps to rise at fast through the first-cut output chain | First inverter, predriver and last stage three, four and three times larger: 167.3 ps |
| pfd bench | The charge slope scattered by 20% between neighbouring 5 ps points at fast | ngspice's default tolerances (10 fC of charge, 1e-3 relative) against about 2 fC between points, and an `option` set before a reset is lost | The charge runs set chgtol 1e-18 and reltol 5e-4 after every reset |
| VCO noise estimate | At typ the estimate read the varactors' 20 kΩ bias resistors at -152 dBc/Hz and missed the bias network's -118.4 dBc/Hz at 1 MHz, so L(1 MHz), the filter's benefit and the figure of merit read 5.2, 2.6 and 5.2 dB better than the core | It weighted only currents into the tank and cs, the coupling capacitors block the slow path, and the frozen decks hold the varactors at their quiescent bias | Every bias node's static sensitivity is measured with a step in series with its feed, and one `.noise` run of their weighted sum adds the network's frequency noise to every VCO figure and to the jitter (bias network section) |
| vco bench | Two `make extract` runs differed in one wire by 0.000001 fF, which moved some runs to another retry level and their frequency by up to 5.7 MHz (band 1 at 1.4 V) | The varactor's overflow retries tighten the tolerances, and the retry level a run needs is not stable against tiny changes | `make vco-sweep` reads the extraction in build/layout and does not extract again, so a sweep and a bench run compare on one netlist. The vco bench's Kvco at the high offset read 216.9 against 162.0 MHz/V when one run of its pair needed a retry and the other did not. The bench now repeats the easier run of each gain pair at the level the other needed, as it does for the bit-drive pair, and writes each tuning point's level to tuning.csv. At typ Kvco reads 184.9 MHz/V at one level, where it read 210.1 across levels 0 and 2 |
| charge_pump | With its extraction the vctrl-side switches never turned on at fast and the net charge of a comparison was 0.004 fC from -15 to +30 ps of phase error, a dead zone | 34 to 42 fF of drawn wiring on each input and 42 to 51 fF on each switch drive behind one-finger transmission gates | A NAND or NOR beside each switch, which also parks it for preset, and the layout redrawn around them: 5.1 to 10.0 fF on every input and drive, full swing and about the pump current's slope at every corner |
| charge_pump | Each in-phase comparison of the redrawn pump put -7.3 fC into vctrl at typ, so the charge crossed zero 21 ps from zero phase | XMN4's NAND turned it off before XMN3 was on, sink_c fell while both sink switches were off, and it drew from vctrl when XMN3 closed | XMN4's NAND made slow (1 µm) and XMP4's NOR wider: -0.08 fC at typ, and zero charge within 2.4 ps of zero phase at every corner |
| pfd bench | The reset pulse passed its 150 ps row at slow (298.7 ps) while the pump's switch gates reached only half swing | The row read 50% crossings at the PFD's pins, where a runt passes | The pump's four switch drives are labelled in its top cell, so a bench can read the pulse where the switches are, and each drive now reaches 10% and 90% of vdd at every corner |
| charge_pump layout | The layout script held a table of device terminals, gave every net a channel and a track, checked metal2 collisions and packed metal4 risers into lanes, and its row split made the long input and drive wiring | It was written as a general router rather than a drawing of this block | Redrawn by hand: each driver beside its switch, the inputs in one bundle from the left edge, explicit straps |
| charge_pump layout | Stubs from the upper and lower switch rows crossed in their shared channel and shorted dn to preset and four of the amplifier's nets together | The two rows' pads fell within a strip's width of each other in x, and both rows' stubs ran through the whole channel | Each row's stubs reach only its own half of the channel, vctrl and dummy run between the halves, and a net with pins on both rows joins its two tracks on metal4 |
| charge_pump layout | Every column landed on its track was open in the extraction | Via2 drawn 0.18 µm wide is under Magic's contact size, and Magic wrote no cut for it | Via2 drawn 0.28 µm wide, and landings closer than their vias allow share one |
| charge_pump layout | The drivers' middle nets named the substrate and the wells in the extraction | A label over metal1 of a generator's subcell has no metal1 of the top cell to sit on, and Magic put it on the top cell's nwell | A patch of metal1 in the top cell under each such label |
| tank_coil, filter_coil | Every corner ran the coils' room-temperature Q, so the cold swing, the pair's stress at fast and the drift over temperature were modelled at the wrong loss | Fixed series resistors | The kit's met5 law on both resistors, about 30 °C. The fast swing then reached 1.81 V and the pair's Vgs 1.949 V against 1.95, until the network's added loss took them to 1.67 and 1.82 V |
| vco_core | The tuning network read -118.5 dBc/Hz at 1 MHz at typ, 6 dB above the pair | 20 kΩ on the varactor nodes of taps 2 and 3, which hold most of Kvco at the lock point, and the ladder's 40 kΩ straight on the taps | 1 MΩ filters from the ladder to the taps, 3.3 kΩ on taps 2 and 3 and 10 kΩ on taps 1 and 4 (-127.0 dBc/Hz, 3.7 dB under the pair) |
| vco_core | A preset bypass across the tap filters left tap 2 at 0.16 V 1 µs into a supply ramp, against 0.99 V | Its lvt PMOS, gated by preset's inverse, does not turn on while the tap and the ladder are still low | The bypass was dropped. Before it the taps took 8 µs to settle through the ladder after the supply ramp, and with the filters they take 80 µs at slow, which vdd must be up ahead of calibration |
| drift bench | The first run stopped with its target 0.4 MHz beyond the nearest point and no point past it | The lock point was read only between two points that bracket the target | The secant through the two nearest points, once the nearer is within 1 MHz of the target |
| drift bench | The cold lock search wandered, with 4.0255 GHz at 0.9624 V and 4.0236 GHz at 0.9689 V | The cold runs overflowed the varactor model under gear at 2.5 ps, and the run repeated at reltol 1e-4 read about 2.5 MHz higher than its neighbours | Every run of a corner is kept at one tolerance level, and the figures are taken again after the level is raised |
| tuning network estimate | Tap 4 read +67.9 MHz/V, and the taps added up to -71 MHz/V against a Kvco of 183 | The two runs of tap 4's ±20 mV pair had overflowed to levels 1 and 3, which read a few MHz apart | Both runs of a pair at one level, and ±30 mV steps (-184.2 against 183.6 MHz/V) |
| vco_core | Band 15 lost its ring at slow once the coils followed temperature, and the vco bench passed it | The hot tank needs about 1.2 times the eight-finger pair's gm, and the bench told a dead tank only by a 0.1 V floor, which a ring halving every 5 ns still cleared 12 ns in | Twelve fingers (36 µm) and the fixed MIMs trimmed for them; the vco bench fails a ring whose envelope falls under 0.8 across its window |
| vco bench | The lock search at fast ended 1.8 MHz off after three steps | Runs repeated at tighter tolerance levels read up to 4 MHz higher than level-0 runs at the same vctrl, and the secant mixed them with the tuning curve | After the first guess the secant takes the lock runs alone, all at the level the hardest of them needed, with a fourth step |
| filter_coil | With the twelve-finger pair the common source resonated at 6.90 GHz (vco bench at typ) and the filtered pushing rose to 3.9 MHz/mA | The wider pair's sources took cs from 65.6 to 92.2 fF at the lock point | 3.87 nH and 17.7 Ω, Q 11 at 8 GHz again |
| CI | The clean-clone run of the twelve-finger core exited 1 after every configuration passed (kuslo_vco open on its tool item) | tools/bench_cpu.py took every folder with a run.log for a bench run, so each planted fault's own folder and the flow's inner folder read as runs without a CPU figure | Only folders two below a spec folder are bench runs, which tests/test_bench_cpu.py holds, with a run that prints no CPU still failing |
| loop bench | With the twelve-finger pair the fast loop deck overflowed the varactor's cosh at every undamped setting tried: trap at 5 ps (12 to 85 ns in), with trtol=1 (4 to 67 ns), gear at 2.5 ps (128 to 140 ns), trap at 2.5 ps with trtol=1 (396 ns), and gear at 2.5 ps with trtol=1 (537 ns in the bench's deck, though a copy of the deck before the filter coil's retune ran through) | The larger pair drives a 1.7 V swing at fast, and the varactor model's sub-picosecond inner node rings or its Newton steps run away; where it happens moves with any change of the deck | A last level, trap at 5 ps with xmu=0.4, which ran the whole fast deck in each of five what-if decks (xmu 0.3 and 0.4, with and without trtol=1, on the decks before and after the retune). Its damping reads the fast tank 17% low and 1.3 MHz high against gear at 2.5 ps over 35 ns, and the fast loop bench at that level reads 23.2 ps from phase, 0.02 ps of drift and its settled vctrl 46.5 mV under the gear runs' lock point (clean-clone CI run). xmu 0.45 at 5 ps overflowed; at 2.5 ps with trtol=1 it ran through with 4.6% less swing, at twice the CPU |
| pump bench | One mismatch sample at typ stopped with C1 drifting 1.76 µV a cycle while the pump's net charge was 0.03 aC | The hold drove the pump's own charge to zero, but C1 loses charge besides the pump: the VCO's control pin alone takes 2.2 nA there for microseconds as the tap filters take up the varactor nodes' shift, and meters on the VCO, monitor and preset account for 2.3 of the 5.3 nA that the drift asks | The hold steps the offset by the charge that C1's drift asks of the pump, as the loop would, and that sample holds at -14.28 ps with 40 aC a cycle from the pump and -69.98 dBc (the sample's cells from the earlier CI run, rerun by hand) |

## Start conditions

The loop bench measures where the first div_clk edge lands from the preset divider state (state 15: div_clk starts low and rises after 15 VCO cycles, 4.58 ns at typ), then places the reference edge 1 ns later. The first three PFD errors at typ were -1000.2, -972.5 and -916.2 ps, and the first error was -1000.2 ps at slow and fast too. `make loop-second-state` starts the divider in state 5 with the same reference, so the first error is -3515 ps (the review's 3.5 ns case). vctrl fell to 0.06 V on the first cycles, past the pump's range as the review predicted, and the loop still recovered and locked at typ, to 30.9 ps after 1.2 µs with every flag low. `make dead-vco` runs the loop bench on a copy whose VCO tail gate is tied to vss. The bench failed in its own VCO runs with "differential peak 0.000206 V after 1.2e-08 s, the tank is not oscillating" and printed no figure. On the re-biased core it fails the same way at 0.000203 V. On the 1.2 V core the copy is simulated from its schematic, where the cut is, and the bench fails at 0.000233 V (`make dead-vco`, typ).

## Open items

- The layout script's shared `gate` procedure leaves its poly bar 0.03 µm short of the finger ends in the pump's 5 µm pfets, so charge_pump.tcl draws its own bar there.
- The tail filter's benefit, a stretch row, reads 6.1 dB at typ with the tuning network counted in both decks (clean-clone CI run). The filtered core's pushing by current into cs is 2.2 MHz/mA against 15.0 without the filter, so the margin rests on the reference deck's pushing and flicker.
- The figure of merit reads 182.5, 178.6 and 186.0 dB at typ, slow and fast, 1.1 to 1.8 dB under each corner's ceiling at today's swing (figure-of-merit section).
- vctrl carries the varactors' 2f0 current, which returns through C2 (R45 in the design review), so halving C2 raises its 8 GHz ripple. The local 2f0 return for the varactors' control node waits for the redraw of the amplitude calibration, and the loop bench does not yet print vctrl's 2f0 amplitude. The tuning network's redesign left it out too, because a capacitor on vctrl inside the core adds to the loop filter's C2 (0.56 pF beside the varactors' 0.9 to 1.0 pF), which sets the filter's pole and the phase margin, so it has to come with a change of the filter.
- Earlier notes gave the first drawn core's slow sensitivity to current into cs as 1.94 GHz/mA with the filter and 0.51 GHz/mA without it, and called the path a settling artefact. Those figures were MHz/mA, and the path is physical, since static-current runs settle within a few percent by 20 ns. The vco bench now reads them from 20 to 24 ns.
- Over every band and control voltage of the sweep, the pair's largest Vgs reaches 1.79, 1.55 and 2.19 V at typ, slow and fast at 10.0 µA (row pair_vgs_any_band, reported, clean-clone CI run), in band 0, which calibration visits only while it searches. At the lock point it stays at 1.78 V or less at every corner.
- Magic's DRC on the hierarchical .mag (not flattened) shows layer-overlap errors where via4 crosses the MIM top-plate contacts of the generator cells. signoff and tests/test_layout.py check the flattened GDS, where they do not appear.
- Magic's full rules flag licon.16 once on every varactor finger (104 in all), and the kit's own cap_var_lvt generator gives the same error on its own, so the item stays open as a tool limit in `signoff/pending`. The KLayout deck is clean, and tests/test_layout.py checks that licon.16 is the only Magic error and that it falls exactly once a finger.
- The jitter misses its 0.25 ps aim, at 0.338 ps at slow (the pump attempts section). An RC on vbp, which earlier notes gave as a likely fix, does not help, because the resistor's own noise reaches the source mirror unfiltered below the RC's corner (234 to 339 fs for 100 kΩ and 10 pF). It also breaks the cancellation of vbn's noise between the source and the sink, which both follow vbn while both sides are on, so vbn needs the same RC. With both lines filtered the pump's noise halves, but vbn's capacitor then slows the bias of every vbn-fed block at start-up.
- The tuning network stands 2.8 dB under the pair at typ, against the 3 dB aimed at (tuning network attempts).
- The vco bench reads the amplitude 12 to 16 ns after the kick, before the decoupled varactor taps have settled, which reads 0.5% high at slow and 2% high at fast against 200 ns runs.
- Trap at 5 ps overflows the varactor model in some VCO runs of every corner, and such runs are repeated with tighter tolerances, then at half the step, then with gear at half the step (see the failures table). At fast the transistor loop runs at its last deck level, trap at 5 ps with xmu=0.4, whose damping reads the tank 17% low and puts the settled vctrl 46.5 mV under the model's lock point from gear runs (clean-clone CI run); the loop's rows at fast rest on that deck.
- The static supply pushing is 106 to 144 MHz/V, 60 to 80% of Kvco, which the loop takes out; at 2.5 MHz it is 4.6 to 5.5 MHz/V behind the tap filters (clean-clone CI run).
- The monitor thresholds are vdd/4 and 3 vdd/4 from a resistor divider, which is 0.45 V and vdd - 0.45 V at 1.8 V only. At 1.71 V they sit 22 mV away from the planned points. The up/up_b skew reaches 17.6 ps at ss, 1.71 V and -40 °C (one in-phase PFD run).
- The band search keeps a trial bit at 128 counts or more, and the watchdog uses toggle-level thermometers, both departures from the plan's wording that the design review lists (L1 and R20).
- The tap filters take 80 µs at slow to settle after the supply comes up, so vdd must be up that long before rst_n releases calibration. No bench starts from a supply ramp.
- The logic bench's bank tables (tests/cases) come from vco bench runs of the 1.2 V core and have not been made again from the twelve-finger core's full sweep, so calibration_excess and calibration_lock_time are judged on that older bank.
- doc/tuning_curves.png comes from the full sweep of the core with its bank-gate RCs, before the tap filters and the twelve-finger pair, and was not drawn again; the tables above give the present range and overlap.
