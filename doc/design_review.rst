Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second reading of the plan and the specification found two more cases (S1 and S2). The first transistor loop was then reviewed from its netlists, waveforms and figures (R12 to R20), and the logic bench found one more case in the band search (L1). The half-rate output path, which changes the architecture, was reviewed in the same way from its netlist, bench and runs at the crossings of the corner ranges (H1 to H6). With every row built, the whole design was reviewed once more from its cells, benches, logic, layout script, extraction, model and noise code, with reruns at one corner and held-out bank tables (R21 to R36). The rows below hold its findings on the VCO, its noise estimate and the drawn core (R21 to R26, R28 and R36), and on the jitter budget, the calibration, the logic's reset and timing, the set-up and CI's time (R27, R29 to R35). The 1.2 V core was then reviewed from reruns of the loop deck held open and closed, of the noise estimate on copies of the core, and of the drawn core's sign-off (R37 to R45). R45, the varactors' 2f0 current on vctrl, waits for the redraw of the amplitude calibration and stands in the pending list. The drawn divider and pump were then reviewed from reruns of the pfd, pumpcell and div2 benches on the extracted blocks, the extracted core's frequency against each varactor bias node and at both temperature ends, the loop model with its inputs changed one at a time, and held-out bank tables (R46 to R59). Each finding is kept here with its failing case, its severity, the fix and the test or run that covers it. A finding whose test is not run yet says so, and stands in the pending list until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With vmid on the steep part of the varactor C-V, Kvco at 4.000 GHz reached 246 MHz/V at typ and 271 MHz/V at slow, which put the unity-gain frequency at 4.1 MHz.
     - blocks loop_bandwidth
     - Kvco is budgeted at 4.000 GHz as 190 MHz/V ±20% with a split varactor, and Icp is 330 µA.
     - The vco bench prints kvco_mhz_per_v at 4.000 GHz at every corner, and the model bench measures Kvco at the lock point and at both extreme band offsets and uses them (row loop_bandwidth).
   * - R2
     - Kvco 20% low and Icp·R 5% low gave 2.02 MHz at slow, and the half-period sampling delay of the PFD was left out of the phase margin.
     - margin of loop_bandwidth and phase_margin
     - The Kvco budget includes the band offset left by calibration, and the model includes the sampling delay and 1 ns of divider delay.
     - The model bench at every corner, with Kvco at both extreme band offsets, the half-period sampling delay and the measured divider delay, prints the worse offset's bandwidth and phase margin (rows loop_bandwidth and phase_margin). `make crossings` ran the model bench once at the four crossings of the corner ranges, outside CI, and the design notes record the figures (2.21 to 2.85 MHz, 50.1 to 53.1°).
   * - R3
     - An NMOS-only pair commutes ±I/2, so 2 mA in 442 Ω gives 0.56 V differential, not 1.1 V, and about -104 dBc/Hz after the reserve.
     - blocks vco_phase_noise
     - The tail carries 3.5 mA for 1.0 V differential.
     - The vco bench prints amplitude_v, core_power_mw and pn_1mhz_dbc at every corner, and the phase-noise estimate uses the simulated swing (row vco_phase_noise at slow).
   * - R4
     - A tail current that follows vdd/R moved the amplitude by 1.48 times between corners (3.4 dB of phase noise).
     - margin of vco_phase_noise
     - The tail is mirrored from the 10 µA ibias input, and only the pump and CML tails use the V/R reference.
     - The vco bench prints tail_ma and amplitude_v at every corner.
   * - R5
     - Band 0 reaching only 3.999 GHz at slow let vctrl rail while the phase error grew 2 ps a cycle, so lock was declared and cal_fail never came.
     - false lock
     - The vctrl_monitor window comparator; lock needs vctrl inside the window, and 32 cycles at a rail end in cal_fail before lock and lock_lost after it.
     - The monitor is built and its bench prints its thresholds. The logic bench's scenario 3 (band 0 1 MHz short, auto-recalibration on and off) ends in cal_fail with locked never asserted, and scenario 4 (a drift of -200 MHz over 2 µs after lock) sets lock_lost and recalibrates when auto-recalibration is on.
   * - R6
     - Band 8 at 4.008 GHz and band 7 at 4.058 GHz both read 129 in a 128-cycle window; keeping band 7 asked the varactor for 58 MHz and the loop railed.
     - blocks cold_start_lock
     - Both candidates are counted afresh in 256-cycle windows, the slower is kept on a tie, and cal_fail follows above 3 counts.
     - The logic bench's scenario 5 keeps band 8 over eight VCO start phases and in an exact tie. The model bench's cold start locks at every corner, the lowest Kvco among them.
   * - R7
     - A search that ended on band 0 never counted band 0, and band 15's slower neighbour wrapped to band 0.
     - wrong band
     - Both candidates are counted afresh, counts are cleared at every start, and the neighbour never wraps.
     - The logic bench's scenario 6 places 4 GHz at each of the 17 positions with neighbour errors of 12 and 38 MHz in both orders (32 cases).
   * - R8
     - The ÷32 chain starts in any of 32 states, so the first error could reach 3.5 ns and kick vctrl past the pump's range, and a symmetric tank may never start.
     - blocks model_agreement
     - The tank is kicked and every divider latch is set by .ic, the first PFD error is measured and given to the model, and C1 is compared instead of vctrl.
     - The loop bench prints the first three PFD errors (-1000.2 ps first at typ, slow and fast). ``make dead-vco`` fails the loop bench with a dead tank, and ``make loop-second-state`` starts 3.5 ns early and still locks (30.9 ps at typ after 1.2 µs).
   * - R9
     - 2 µs at 5 ps with about 250 devices took 15 to 27 minutes before the model part, against a 30-minute aim.
     - CI time
     - The transistor run is 1.2 µs, a 100 ns slice is timed first, and the two-run form is kept in reserve.
     - ``make loop-slice`` took 89 s of CPU for 100 ns at typ, and a whole corner about 1150 s, so the two-run form is not needed. CI prints the CPU time of every bench.
   * - R10
     - A 10 kΩ preset left the first count window 0.9 count off, because C1 charges through R (226 ns or more).
     - margin of the band search
     - The preset drives both vctrl and the R-C1 node from at most 2 kΩ and is off outside preset.
     - The preset bench, from each end of the control range, holds the project row preset_settling (at most 10 mV): 2.7 mV at slow (1.71 V), 3.5 mV at typ and 4.7 mV at fast (1.89 V).
   * - R11
     - Gate delay differs 2.5 to 2.9 times between slow and fast, so a fixed late-flag point cannot track a transistor reset delay.
     - margin of lock detection and spur
     - The reset pulse is at least 150 ps at fast and the late-flag delay uses the same delay cell, so the window tracks.
     - The pfd bench holds the project row pfd_reset_pulse (at least 150 ps): 396 ps at slow, 272 ps at typ and 175 ps at fast. The flags set at 405 and 412 ps at slow and at 223 and 228 ps at fast, so the window tracks the pulse.
   * - S1
     - A kept band at 3.97 GHz at vmid, released with a 7 ns up error, drives vctrl past vdd - 0.45 V in the first cycle and holds it there for 32 cycles while the phase error is worked off, so a good band ends in cal_fail. A single cold start a corner can pass, because it depends on the release phase.
     - false calibration failure
     - Before the first lock the rail flags are not a failure. The 512-cycle timeout reports cal_fail, and lock still needs vctrl inside the window.
     - The logic bench's scenario 7 releases a band 30 MHz low at -7.8, -6 … +6, +7.8 ns (±8 ns would put the divider edge on the next reference edge). None ends in cal_fail, and each locks in 10.3 to 11.1 µs.
   * - S2
     - A loop started at its final vctrl with a 1 ns error makes one C1 pulse whose RMS over 1.2 µs is 42% of its peak, so a model that does not respond at all scores 42% and one 45% too small passes at 19%.
     - blocks model_agreement
     - model_error_pct takes, for the PFD phase error and for the C1 voltage in each cycle, the largest difference as a percentage of the transistor response's largest excursion, and prints the worse.
     - The loop bench prints model_error_pct this way at every corner (row model_agreement, at most 20%). tests/test_loop.py shows that a model scaled by 0.55 and a silent model both fail and the same model passes.
   * - R12
     - Kvco at the lock point was 134, 213 and 154 MHz/V and Icp·R 2.90, 2.73 and 3.05 V (typ, slow, fast), so the unity-gain frequency fell to about 1.7 MHz at slow.
     - blocks loop_bandwidth at slow
     - The varactors are biased from four taps 0.2 vdd apart, and the pump's sink and its reference are widened to match the bias unit, so Icp·R follows the supply alone.
     - The vco bench sweeps nine control voltages a band and prints Kvco at the lock point and at both extreme band offsets, and the bias bench prints Icp·R (+0.3, -0.9 and +1.0% of 3.10 V·vdd/1.8 V). The model bench holds loop_bandwidth and phase_margin at every corner.
   * - R13
     - Multi-finger devices in the pump and preset carried a fraction of the drain area their fingers give, and the pair and bank switches twice theirs.
     - accuracy of every schematic figure
     - One rule for ad, as, pd and ps from w and nf in every cell.
     - tests/test_cells.py reads every cell file and checks each MOS device against the rule, with a planted line that must fail.
   * - R14
     - The divider bench drove the divider at 0.5 V a side while the VCO gives about 0.4 V.
     - margin of divider_headroom
     - divider_margin_ghz is measured with the divider driven at the smallest differential swing among the corner's own VCO runs.
     - The model bench at every corner (row divider_headroom).
   * - R15
     - The vco bench (trap) and the loop bench (gear) kept different bands at slow.
     - model_agreement and loop_bandwidth inputs
     - The model takes its band, lock point and Kvco from runs at the loop's own method and step, and says so.
     - The model and loop benches print "VCO runs at gear, 5 ps", and the loop bench prints the model's Kvco beside the band.
   * - R16
     - The lock error is a static offset, and the reference spur is far inside its row (-76.5, -73.6 and -89.9 dBc in the first loop).
     - none
     - None needed.
     - The pump bench holds reference_spur at every corner and reference_spur_mismatch on ten fixed-seed samples at typ.
   * - R17
     - Magic's netlister would turn the core's 434 gate fingers into devices and roughly double the loop's CPU.
     - CI time of the extracted loop
     - The simulated netlist keeps the schematic's devices. layout/extract.py merges Magic's 605 drawn pieces back into the schematic's 90 devices and keeps the wiring capacitance, and a 100 ns slice of the extracted loop is timed first.
     - `make loop-slice` at typ with the extracted core took 94.6 s of CPU for 100 ns (946 s a microsecond, against 890 s on the schematic), so the whole loop runs at every corner. CI's table of bench CPU gives the full runs, and tests/test_extract.py checks the merge.
   * - R18
     - A model that returns exactly to its start carried the transistor loop's settling offset (8 mV at typ, 11 mV at slow) as 8% and 15% of error, and one slope missed the ±5% change of Kvco over the first cycles' 0.35 V swing.
     - model_agreement at slow
     - Each response is compared as its excursion from its own final value, and the time-domain model follows the measured tuning curve, run with the loop filter on vctrl.
     - The loop bench at every corner (row model_agreement), and the unit tests of S2.
   * - R19
     - COUNT held the last count minus 128, so the 256-cycle windows read back as -128 to -126.
     - wrong register after every calibration
     - COUNT holds the last count minus its own window's target, saturated to ±127, and BAND bit 7 tells which window.
     - The logic bench's scenario 8 reads COUNT after each calibration (+7 after a 128-cycle window, 0 with BAND bit 7 set after a 256-cycle one, and both saturations).
   * - R20
     - A stopped reference froze locked high while the pump walked vctrl to its lower limit.
     - false lock indication
     - A watchdog in the div_clk domain clears locked asynchronously and sets the sticky ref_lost.
     - The logic bench's scenario 9 stops the reference after lock. locked falls 3 div_clk edges after the first missing reference edge (at most 4), and ref_lost is set and cleared by writing 1. Every other scenario checks that no false ref_lost appears.
   * - R21
     - The tail gate saw its bias through 40 kΩ and 2 pF, a corner at 2 MHz, from a 1:350 copy of a w = 1 µm diode, so the bias chain's noise reached the tail at the 1 MHz offset. The tail bias was the largest VCO source at typ and fast (-113.7 dBc/Hz at typ).
     - vco_phase_noise, tail_filter_benefit
     - A 200 kΩ res_high_po with 20 pF of MOS gate capacitance under the filter MIM row puts the corner at 40 kHz. The tail is 520 µm at l = 1 µm, a copy of a 100 µA diode at w = 10 µm, l = 1 µm (ratio 52), which the bias cell mirrors up from ibias. preset shorts the resistor through a w = 8 µm switch during start-up, so the tail still settles within the 64 start-up cycles.
     - The vco bench prints the tail bias's L(1 MHz) and share at every corner (row tail_bias_share, reported). The tail_start bench holds the settling within 512 ns at every corner (row tail_settle).
   * - R22
     - ±100 µA into cs moved the frequency by 374 kHz with the filter and 90 kHz without it at a 0.8 V swing, through the pair's nonlinear capacitance on a freely swinging cs.
     - tail_filter_benefit
     - At the 1.2 V swing the pair switches fully and the filter holds cs. The pair keeps w = 24 µm, because a smaller pair lost swing and pushed the tail into triode (what-if runs at typ on copies of the first extracted core with the tail at 1.5 times: 1.21 V with w = 24 µm, 1.12 V with 16 µm and 0.89 V with 12 µm).
     - The vco bench prints the pushing in MHz/mA into cs, settled (read from 20 to 24 ns), with and without the filter at typ (rows pushing_with_filter and pushing_without_filter, reported).
   * - R23
     - The reference deck without the filter kept the filter MIMs' 716 fF of wiring on cs, a capacitor-loaded tail.
     - meaning of tail_filter_benefit
     - The reference is the same core with the filter coil shorted and the filter capacitor removed with every wiring capacitor on tf. The capacitor-loaded tail is printed as pn_1mhz_capacitor_tail_dbc, no row.
     - tail_filter_benefit at typ, and tests/test_vco_noise.py on the variant netlists.
   * - R24
     - The filter coil resonated at 7.2 GHz with the common source as extracted.
     - tail filter tuning
     - The coil is 3.87 nH (17.7 Ω, Q 11 at 8 GHz) for the 92.2 fF that the extracted cs carries at the lock point with the twelve-finger pair, averaged over 16 frozen phases, plus its own 10 fF port.
     - The vco bench prints the resonance of cs with the coil and cs's own capacitance at typ (row cs_resonance, reported).
   * - R25
     - The hierarchical extraction gave a net's whole junction area to more than one instance (cs read 9.66 µm² of source on xpairn and 4.83 µm² on xpairp).
     - every extracted VCO figure
     - layout/extract.py flattens the cell before Magic extracts it, and refuses a merge that moves junction area between nets.
     - tests/test_extract.py holds every net's summed AD + AS to Magic's own flat extraction of the drawn core, and the two pair halves to equal areas.
   * - R26
     - One via4 cut carried the whole tail current, the vss return was 110 µm of 1.2 µm metal3, and each pair guard ring was tied at one contact.
     - reliability of the drawn core
     - A 3 × 3 via4 array on a 4.6 µm landing and an 11 × 11 via3 array take tf down to a metal3 trunk, every tail row has its own strap and via2 row, a 5.65 µm metal3 strap and a 4 µm line take vss to its port, and each pair guard ring is covered in metal1 with 66 ties.
     - tests/test_current_density.py reads the kit's technology LEF ratings, derates them from 90 to 110 °C by Black's equation (0.9 eV, n = 2), and holds the cuts and the narrowest metal of every tail-current path to 5 mA. tests/test_layout.py checks the guard rings' metal1 and ties.
   * - R28
     - Noise reaching cs was weighted at f0, while cs's sensitivity sits at 2f0, and the flicker upconversion left out the mean of the varying sensitivity times the noise-modulating function (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", Section IV).
     - accuracy of the VCO estimate
     - Each harmonic of the sensitivity reads the noise at its own multiple of f0, up to the fifth. The baseband part weights each phase by the whole sensitivity, the varying part signed from a third weighted output.
     - tests/test_vco_noise.py: a source whose sensitivity sits at 2f0 must give the 2f0 density, and a half-cycle device must give mean(Γ·α) exactly, where the dc term alone is more than 4 times off.
   * - R27
     - The jitter budget gated all of the pump's noise by the duty cycle d, where its flicker, far below the reference frequency, passes only through the gate's mean and keeps d². The pump read 0.86 of the 0.87 ps at slow.
     - jitter and its largest source
     - kuslo/noise.py gates the pump's current noise as a rectangular pulse train does, each offset summing the densities aliased from every harmonic of the reference with the weight d² sinc²(kd), so the slow part keeps d²·S and the white part d·S. The pump deck's sweep runs to 100 GHz, past ten times the pulse's own bandwidth.
     - tests/test_noise.py: a white density gives d·S at two pulse widths, a 1/f-plus-white density gives d²·S for the flicker and d·S for the floor (a factor 1/d reads 17 times high), a density with a 1 GHz pole matches a brute-force sum, and a garbled or short spectrum fails. The model bench at slow gives 0.310 ps (clean-clone CI run), the pump and its bias 78% of the variance. The 0.25 ps aim is not met and stands in the pending list with three attempts.
   * - R29
     - Each 256-cycle count carried ±1 count of quantisation, and at fast, 1.89 V, 4 of 48 start phases kept band 11 (-29.7 MHz at vmid) over band 10 (+4.3 MHz). The model judged bandwidth and phase margin at half a band step.
     - loop_bandwidth and phase_margin at the offset calibration leaves
     - The final pair is counted in two 320-cycle windows and decided on one joint count from the first window's opening to the second one's close, which has one count of quantisation for both bands, so the kept band is at most 13.1 MHz farther than the nearest. The model judges bandwidth and phase margin at half a band step plus half a 256-cycle count (27.0 to 33.0 MHz over the corners).
     - The logic bench sweeps 16 start phases on each corner's bank table and checks each kept band against that table (row calibration_excess, 0.000 MHz, and calibration_lock_time, 12.13 µs at most). Rows loop_bandwidth and phase_margin at the new offset (2.23 MHz at slow and 53.6 deg at fast, the worst corners, clean-clone CI run).
   * - R30
     - On equal errors the final comparison kept the slower band, also when both bands read below the target, where the faster is nearer (a held-out table, band 13 at -28.1 MHz over band 12 at -2.5 MHz).
     - calibration keeps the farther band
     - The joint count decides two bands on the same side of 4 GHz the right way (negative keeps the faster, positive the slower). Only an exact zero falls back to the bands' own windows.
     - Logic-bench scenario 11, bands 14 MHz apart below 4 GHz and 15 MHz apart above. tests/faults/logic_tie_faster.patch decides on the bands' own windows again and must fail logic_bench (it fails scenario 11 at phases 14 and 15).
   * - R31
     - A 500 ns stop of the reference inside the final window set ref_lost, read COUNT +64 and kept a band 31 MHz off.
     - wrong band after a reference dropout
     - A reference lost at any state before LOCKED restarts the sequence, whatever auto_recal holds. STATUS reads ref_lost high and locked low while the reference is stopped.
     - Logic-bench scenario 12 stops the reference for 500 ns in the search and again in the final comparison, and the logic must restart and lock on the nearest band.
   * - R32
     - The reference domain took rst_n without a synchroniser, so a release near a reference edge could leave the sequencer waiting in IDLE.
     - logic may never start
     - The reference domain leaves reset through its own two-flop synchroniser, as the div_clk domain does.
     - The flow bench reports recovery and removal slack on the synchronised reset at its slow and fast libraries (rows reset_recovery_slack_slow, reset_removal_slack_slow, reset_recovery_slack_fast and reset_removal_slack_fast, 4.873 and 0.349 ns at slow, 6.878 and 0.151 ns at fast, clean-clone CI run). The reset test passes with no unknown output.
   * - R33
     - The SDC gave reg_addr to reg_rdata a two-cycle path that the datasheet did not state, and constrained div_clk at 7.0 ns where the watchdog assumes 6.6 ns (4.8 GHz at the VCO).
     - timing assumptions
     - reg_rdata is registered, so a read returns the register addressed at the previous reference edge, and the SDC drops the multicycle and constrains div_clk at 6.6 ns. The stall flag acts after the read register, so no div_clk path ends on a reference flop.
     - The flow bench, routed with no violation and positive slack at both libraries (rows flow_routing and the four slack rows). The datasheet's register table states the latency.
   * - R34
     - The half-rate crossing's 'tool:' row was not true, because a configuration of its own can hold that corner, and `make test` failed on a fresh clone because tests/test_layout.py found no build/layout.
     - a 'tool:' row that is not true, a set-up that fails
     - signoff/kuslo_crossing.toml holds the crossing (ss, 1.71 V, 110 °C, low R and C) with the half_rate rows, and the row is gone. The licon.16 row says that the KLayout deck has no licon.16 or varactor rule. `make test` installs the Python packages and draws and extracts vco_core before pytest, and `make signoff` runs every configuration in signoff/.
     - CI runs kuslo_crossing.toml (SIGNOFF PASS) and calls `make test` and `make signoff` on its clean clone. `make test` on a fresh clone with an empty HOME passed 501 tests in 31 s.
   * - R35
     - The clean-clone CI run took 50 to 55 minutes (75.7 after the 1.2 V core), because the benches' CPU alone filled 30 minutes of 8 cores and the loop benches started after the vco, pump and model runs.
     - CI time
     - The pump bench searches on the pump's net charge a cycle with 2-cycle runs and fewer VCO runs (105 to 129 s a run, from 286 to 388). The vco bench runs only the tuning points its figures read (about 43 runs, from 144), with the full sweep kept as `make vco-sweep`. The loop and model benches share one run pool, search the lock point two filtered runs at a time and start the transistor loop about 2 minutes in, beside the comparison's block runs. .ci/run prints its own wall time.
     - The clean-clone CI run took 65.7 minutes by its own count (3,940 s, from 75.7), 45.7 of them for the rows and 18.3 for the faults. Since then the loops start first, each bench keeps one ngspice run under `signoff run`, and the pump fault reruns one slow model run (R52). The green clean-clone run of the twelve-finger core took 3,853 s on 8 cores and 18,032 s of CPU against the 12,000 s aimed at for two cores, so R35 stays in the pending list with what holds the rest (the transistor decks, the ten mismatch samples and the benches' own block runs).
   * - R36
     - At a 0.8 V swing the repaired filter gained 0.1 dB in the review's estimate, because the pair barely entered triode.
     - tail_filter_benefit out of reach at the old swing
     - The tail runs 4.5 to 4.8 mA for about 1.2 V differential, within 10 mW at slow, and the pair's stress at the lock point stays under 1.95 V at every corner.
     - The vco bench at every corner (rows pair_vgs, pair_vds, pair_vgd, vco_core_power and vco_phase_noise), with the pushing of both decks and the white and flicker parts of both printed beside tail_filter_benefit at typ. The benefit read 2.4 dB at typ on that core, all of it upconverted flicker. With the repairs of R37, R38 and R40 it reads 4.3 dB (clean-clone CI run), the fifth entry of the attempts table in the design notes.
   * - R37
     - The bank switches' gates were the band ports themselves, so they swung with the tank through Cgd, and the VCO ran 4.7 MHz slower at typ with the loop deck's bits through 1 kΩ than with the ideal bits of its own runs (1.8 MHz at slow, 7.6 at fast in the filtered VCO deck).
     - model_agreement, band calibration, driver noise into the tank
     - Each switch gate has its own RC inside vco_core (11 kΩ of res_high_po and a MIM of about 2.5 times the gate, 7.5 ns for bit 3 through a 1 kΩ driver), and every deck drives the bits, preset and pll_en through the logic driver's 1 kΩ.
     - The vco bench prints bit_drive_shift_mhz, the frequency change at the lock point between bits driven from 0 Ω and from 3 kΩ, at every corner. Scratch runs of the drawn core at the three lock bands gave 0.9 to 2.4 MHz before the RC, and the clean-clone CI run gives 0.9, 0.3 and 2.7 kHz at typ, slow and fast after it. kuslo_vco signs the redrawn core off (DRC but the licon.16 tool item, LVS, drawn_range_high).
   * - R38
     - ibias was 10 µA with 1 MΩ returned to ground in the VCO runs and to the bench supply in the loop deck, so the pin took 9.0 and 10.8 µA and the VCO figures described a core biased 17% below the loop's.
     - every VCO figure, pair stress, core power
     - One source for every deck (kuslo/spice.py ibias_source()): 10 µA with 1 GΩ of source impedance, metered at the pin, so the pin takes 9.999 µA. The datasheet gives the ibias range that the core needs and the stress at its top.
     - Every bench prints ibias_ua. The VCO rows are judged at that bias at every corner, with 8.85 mW at slow and 1.65 V of Vgs at fast at the lock point (clean-clone CI run). Feeding the pin from this source showed that the bias cell's input switch needed 2.39 V at slow and 5.3 V at ss, 1.71 V, -40 °C, so it is now a low-threshold switch above a w = 4 µm diode, and the pin sits at 0.67 to 0.77 V at every corner and crossing (bias bench).
   * - R39
     - The filtered VCO runs were read at 12 to 16 ns, while the varactors' rectified charge still held vctrl 5.6 mV above its source, and the transistor loop started at the unfiltered lock point, about 46 mV below its own lock, so its stimulus was a phase step and a frequency step.
     - model_agreement
     - Filtered runs are read from 80 to 84 ns with the window's mean vctrl as their abscissa. The loop and model benches search the lock point with them, the model bench measures its Kvco with them, and the loop starts there. The VCO decks drive vco_core's preset pin through 1 kΩ as the loop does.
     - The loop bench prints lock_offset_mv, the loop's settled vctrl less the model's lock point, at every corner (row model_agreement). The clean-clone CI run gave 6.5, 7.5 and 4.3% at typ, slow and fast, with offsets of -4.4, -2.8 and -5.0 mV.
   * - R40
     - The VCO estimate added the harmonic bands of a cyclostationary source in power, and a source on only where the sensitivity's f0 and 2f0 terms cancel read -117.4 dBc/Hz against a true -124.6.
     - every VCO noise figure, the benefit, the figure of merit, sizing decisions
     - The pair and the bank switches take their white part from one more .noise output a frozen phase, weighted by the whole sensitivity and read at f0, and their slow part counts only what lies above their white floor. Stationary sources behind networks keep the band-by-band reading.
     - tests/test_vco_noise.py holds the cancelling source, which must read -124.60 dBc/Hz marked cyclostationary and -117.40 marked stationary, and a test that the white floor is not counted twice.
   * - R41
     - The kit's varactor takes its gate resistance from a behavioural expression that .noise treats as noiseless, so the varactor group read -141.7 dBc/Hz where its loss alone gives about -132.7.
     - VCO noise, about 0.2 dB
     - The frozen decks take a copy of the core with a 4kTG noise source across each varactor, G from an AC run of that varactor at the lock point and f0. The transient decks are unchanged.
     - tests/test_tank.py checks 4kTG in an ngspice run and the loss arithmetic. The vco bench prints the tank's loss by part at typ (tank_loss_coil_ms, tank_loss_varactors_ms, tank_loss_bank_ms, tank_loss_loads_ms, tank_loss_ms, tank_q).
   * - R42
     - A figure of merit of 186 dB at slow needs a current efficiency near 0.4, a swing past the pair's 1.95 V stress limit, where the tank's Q of 8.1, the pair's γ of 1.7 and an efficiency of 0.2 give a Leeson ceiling of about 184.5 dB at typ and 183.5 dB at slow.
     - the figure-of-merit aim
     - The aim becomes that ceiling, which the amplitude calibration is to reach in every band and corner. A tail of shorter fingers was tried for the filter's benefit as a what-if, and kept out (design notes, attempts).
     - The vco bench prints fom_db at every corner (184.1, 182.2 and 186.2 dB in the clean-clone CI run), and the design notes give the ceiling from the measured loss, γ and efficiency. The aim stands in the pending list with its best figures.
   * - R43
     - tests/test_current_density.py judged the tail path only inside windows copied from the layout script, and a copy with the vss pin behind one via3 cut (0.227 mA rated at 110 °C, 5 mA carried) passed every case.
     - the current-density test
     - The test traces the tail current from each port label through the metal stack and cuts to the device columns, splits it by resistance where the route loops, and holds every cut group and wire section on the route to its share. Unrated licon is held to the mcon rating and li1 may carry no run of its own. The design notes give the basis of the 110 °C derating.
     - tests/test_current_density.py on the drawn core, and the planted case tests/faults/vss_pin_one_via3.patch on a copy of the layout script, which must fail at that cut.
   * - R44
     - model_agreement, met on the first drawn core, was listed in signoff/pending at 30.9, 20.1 and 32.5%, so CI passed with a once-met row missed.
     - a once-met row on the pending list
     - R37 to R39, and the row is off the pending list.
     - CI: `signoff run` holds model_agreement at every corner.
   * - R46
     - Each varactor's bias is its AC-coupled node less vctrl, so the 20 kΩ bias resistors and the tap ladder move the frequency as vctrl does (together -186 MHz/V at typ). One .noise run of the nodes' weighted sum read -118.4 dBc/Hz at 1 MHz, where the estimate read those resistors at -152, so the typ figure was about 5 dB optimistic.
     - every VCO noise figure, the benefit, the figure of merit, the jitter
     - The estimate measures every bias node's static sensitivity (varactor nodes, taps, bank gates and channels, tail gate) with a step in series with its feed, checks that the varactor nodes add up to -Kvco, and adds one .noise run of their weighted sum to the phase noise of both decks and to the jitter. The tuning network is then designed for noise: each tap reaches its varactors through a 1 MΩ filter into its 10 pF, and the varactor nodes' bias resistors are 3.3 kΩ on taps 2 and 3 and 10 kΩ on taps 1 and 4.
     - tests/test_vco_noise.py's known answers (K²·4kTR on a node, two nodes on one resistor adding coherently, a missing or garbled sensitivity failing), and the vco bench at every corner, which prints the network's, the pair's and the tank's shares at 1 MHz.
   * - R47
     - With the first drawn pump extracted behind the first-cut PFD, the vctrl-side switches never turned on at fast (sw_up_v fell only to 1.29 V, sw_dn_v rose only to 0.78 V), and the net charge per comparison was 0.004 fC from -15 to +30 ps of phase error.
     - dead zone in the drawn pump
     - A NAND or NOR beside each switch drives it and parks it for preset, the pump is redrawn by hand with 5.9 to 9.2 fF on each input, and the PFD's output chain is three to four times the first cut. Every PLL bench simulates the drawn pump extracted.
     - The locked row pump_gain_min (pfd bench, at every corner), drawn_pump_gain_min in signoff/kuslo_pump.toml, and the transistor loop at every corner on the extracted pump. On the first drawn pump the pfd bench reads 0.026, 0.357 and -0.004.
   * - R48
     - model_agreement ran the time-domain model on the loop bench's own tuning curve, so a Kvco twice or half the one behind loop_bandwidth and phase_margin still read 0.0%.
     - a row that could not fail on its fault
     - The time-domain model runs on the tuning curve scaled to the lock point's gain pair (the model bench's kvco runs, repeated in the loop bench), and the linear model's own step response through 1/(1+G) is compared too; model_error_pct is the worse of the two. Both models answer the step about the transistors' settled error and C1, and the linear model is read one period late, where G's held and delayed charge for a cycle is complete.
     - tests/test_loop.py replays a stored loop bench response (tests/cases/loop_response_typ.json) with Kvco and both pump currents doubled and halved, and each pushes both models past 20%. CI holds model_agreement at every corner.
   * - R49
     - layout/charge_pump.tcl held a table of device terminals, assigned channels and tracks, checked collisions and packed risers, and its row split made the drive wiring (59 to 76 µm metal4 risers beside nets of the other phase).
     - a router in a block script, and the wiring of R47
     - The script places and wires the pump by hand: each driver beside its switch, the four inputs in one bundle from one edge, the matched rows kept, the copies' finger count one number.
     - `make extract` prints the wiring on up, up_b, dn, dn_b and the four drives (at most 10.0 fF), and signoff/kuslo_pump.toml passes DRC, LVS, LEF and its rows.
   * - R50
     - pfd_reset_pulse took 50% crossings at the PFD's pins, so a runt passed (298.7 ps at slow while the switch gates reached half swing), and drawn_pump_match, a DC sweep, signed off the pump of R47.
     - rows blind to the switching
     - The pfd bench reads the overlap where both vctrl-side switch gates are past 90% of their swing, and a pin or gate that misses 10% or 90% of vdd leaves the figure unprinted. The pump's own configuration drives the drawn pump from the PFD's schematic and prints its charge slope.
     - pfd_reset_pulse and pump_gain_min (pfd bench), drawn_pump_gain_min (pump_gain bench of signoff/kuslo_pump.toml), and tests/test_pfd_decks.py, where a runt, a slow switch and a dead pump must fail.
   * - R51
     - The typ lock window's PFD error fell from 24.9 to 17.0 ps across its 32 cycles, the tail of the zero after a 1 ns step.
     - lock error read from an unsettled loop
     - The step is 200 ps and the loop runs 1 µs, and the bench prints lock_drift_ps with the step and the stop time.
     - The locked row transistor_lock_settled (at most 2 ps at every corner), in CI.
   * - R52
     - The locked rows listed the loops last, the scripted benches ran up to four ngspice runs each inside signoff's one-a-core slots (10 to 26 processes on 8 cores), the pump fault reran the model bench at three corners, and CI took about 23,000 s of CPU, over three hours on two cores.
     - CI that two cores cannot land
     - The loop rows come first, every bench keeps one ngspice run at a time unless KUSLO_WORKERS says more (the noise variants too), the pump fault is aimed at loop_bandwidth_slow, the loop deck runs trap at 5 ps with levels for the varactor's overflow, filtered VCO runs are read at 40 ns, the model bench runs the bank at three voltages, and the drawn blocks are file targets.
     - CI prints each bench run's start, wall time and CPU (tools/bench_cpu.py) and its own total CPU and wall time; the pending row review_R35 carries the figures.
   * - R53
     - CONTROL written at the first or second reference edge after rst_n rose was lost, because the register block reset on the synchronised reset.
     - lost register writes
     - The register flops take rst_n directly, and the sequencer, counter and detector wait for the synchroniser.
     - Logic bench scenario 13 writes CONTROL at each of the first five edges in five resets and checks each write and its effect.
   * - R54
     - Locked in manual mode, a BAND_MANUAL write moved the band at once while locked stayed high.
     - a locked flag over a wrong band
     - band_manual is taken at each start of the sequence, as manual_band is, and the datasheet's register table says so.
     - Logic bench scenario 14.
   * - R55
     - At vdd ± 30 mV the typ core moved by about -120 to -143 MHz/V, most of it through the tap ladder, and no figure told an integrator.
     - supply noise outside the loop's bandwidth
     - The 1 MΩ tap filters (16 kHz) keep the ladder's supply ripple off the varactors above the loop's bandwidth, and the vco bench prints the pushing static and at 2.5 MHz.
     - The vco bench at every corner (static and 2.5 MHz pushing), and the datasheet's supply-pushing row.
   * - R56
     - The figure-of-merit ceiling used the typ tank's Q at every corner, the noise variants ignored KUSLO_WORKERS, the current-density test left out the pump's idle branches and the divider's rail, loads and inner nets, CI drew and extracted the blocks twice, and the notes misstated the filtered core's pushing, the restart's timing and a fixed failure.
     - small gaps
     - Each in place: the ceiling per corner's own Q (vco bench), the variants through one pool, the new routes in the test at their real currents, file targets for the layout, and the notes corrected.
     - The vco bench at every corner, tests/test_current_density.py, and CI's single draw and extraction.
   * - R57
     - The coils' series resistors had no temperature coefficient, so every corner ran the room-temperature Q; with the kit's met5 law the old core's pair Vgs at fast, -40 °C, reached 1.94 to 1.95 V and the drift from -40 to 110 °C at typ was -18.5 MHz instead of +4.6.
     - stress and drift modelled at the wrong loss
     - Both coils' resistors follow the kit's met5 law (tc1 3.5e-3, tc2 -7.5e-7, about 30 °C), and a drift bench calibrates at one end of the temperature range and locks at the other, both ways, from the largest offset calibration can leave.
     - The vco bench at every corner (pair stress rows), and the project row drift_room (drift bench, at least 0 V of room in the vctrl monitor's window at every corner).
   * - R58
     - A halved Kvco leaves 0.019 V of room or less at slow after the bank's calibration offset and a full temperature swing, and puts the offset lock points where the curve flattens (1.4 MHz of bandwidth).
     - a lower-noise plan that breaks lock range and bandwidth
     - Kvco stays. The network's noise is cut through its resistances and a filtered ladder instead, and the pump's reference device through its gate line was tried (recorded in the design notes, not kept).
     - drift_room, loop_bandwidth and phase_margin at every corner, and the network's share printed beside the pair's.
   * - R59
     - The vco bench's Kvco read 210.1 MHz/V at typ from a point at tolerance level 0 and one at level 2; at one level the slope was 185.0.
     - a gain figure mixing numerics
     - The bench repeats the easier run of each gain pair at the level the other needed, and writes each tuning point's level to tuning.csv.
     - The vco bench's Kvco at every corner against the model bench's.
   * - R60
     - The ±15% ibias range predates the twelve-finger pair: at +15% the core draws 10.21 mW at slow, 1.98 V pair Vgs at fast.
     - false range
     - Range narrowed, table withdrawn.
     - vco bench at 11.5 µA, slow and fast, outside CI.
   * - L1
     - With bands 40 MHz apart (band 6 at 4.029 GHz, band 7 at 3.989 GHz) the search read 126, 131, 128 and 130 on bands 8, 4, 6 and 5, ended on band 5 and compared it with band 6, so band 7, the nearest, was never counted. It happened in 4 of 64 VCO start phases.
     - wrong band (within the cal_fail limit)
     - A count of 128 or more keeps the trial bit, so the next slower band has always read below 128 and the final pair holds the nearest band. This departs from the plan's "above 128" rule, and the plan needs the same review.
     - The logic bench's scenario 10 runs the 64 start phases and keeps band 7 in each.
   * - H1
     - half_rate_div2 stopped dividing at ff, 1.71 V, 110 °C with low R and C and at ss, 1.71 V, 110 °C with low R and C (clk_half stayed within 3 mV), because its hold pair was half the width of cml_div2's.
     - no converter clock at two crossings
     - Hold pair as wide as the clock pair (w=8, nf=2), the clock common mode raised from 0.64 to 0.72 vdd, and the slave load from 623 to 657 Ω to keep the swing.
     - The half_rate bench at typ, slow and fast (rows half_rate_swing, half_rate_duty, half_rate_skew), the rows half_rate_swing_low_supply, half_rate_skew_low_supply and half_rate_runts_low_supply at 1.71 V, -40 and 110 °C at each corner (which give the fast_hot and slow_cold crossings exactly), and `make crossings` at the four crossings (design notes). The slow_low_rc case is held by a configuration of its own, signoff/kuslo_crossing.toml, with the half_rate bench and its four rows at that corner alone.
   * - H2
     - The slave tail kept 1 mV of drain headroom at slow and went into triode at ss, 1.71 V, 110 °C with low R and C.
     - margin of half_rate_swing and half_rate_skew
     - The cell's clock common mode is 0.72 vdd, above the buffer's 0.64 vdd, so the clock pair's sources and the tails sit higher.
     - Same runs as H1.
   * - H3
     - The converter's input stage (a cml_div2) free-runs at 4.4 to 7.1 GHz while half_rst holds clk_half balanced, because an AC-coupled divider with no input oscillates.
     - spurious converter clocks during reset
     - None in Kuslo. A held level would also decay through any AC coupling. The datasheet states that clk_half carries no clock while half_rst is high, so the converter must ignore its clock input until the first clk_half edge.
     - Stated in the datasheet. No bench checks the converter's behaviour.
   * - H4
     - half_rst reached the divider's reset sequencer asynchronously, and a release 238 to 250 ps after a clk_out rising crossing at slow gave runts or the other phase.
     - runts on the converter clock at start
     - Two CML flip-flops on the divider's own clock, set by half_rst directly, and a CML-to-CMOS stage retime the release, so the sequencer lets go 110 to 210 ps after a rising crossing. The first half-rate edge follows 3 full-rate edges, or 4 when half_rst falls on the sampling edge.
     - The half_rate bench sweeps the release over ten slots of a full-rate period at every corner (rows half_rate_start, half_rate_runts and half_rate_runts_low_supply). The sweep did not reproduce the fault on the first cell at 10 and 25 slots at slow, and it counts runts on the new cell with the synchroniser bypassed, which tests/faults/unsynchronised_release.patch plants (half_rate_runts must fail, at slow).
   * - H5
     - The half_rate bench released half_rst at two fixed absolute times and took the first zero crossing as the first edge, so a runt could pass as a clean start.
     - a start fault not caught
     - The release is swept over ten slots placed from a measured clk_out crossing, the first edge must reach 80% of the settled swing, and every later crossing that does not is counted as a runt.
     - The half_rate bench at every corner (rows half_rate_start and half_rate_runts).
   * - H6
     - The buffer and half_rate benches drove the output buffer with 1.0 V differential, where the vco bench reads 0.72 to 0.85 V differential at the lock point over the corners and crossings.
     - optimistic swing and skew
     - Both benches drive 0.36 V a side (0.72 V differential), the smallest lock-point amplitude (fast_hot). The half-rate cell still divides at 0.30 V a side at all seven corners.
     - The buffer and half_rate benches at every corner (rows buffer_swing, full_rate_swing and the half-rate rows).
