Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second reading of the plan and the specification found two more cases. Each finding is kept here with its failing case, its severity, the fix and the test or run that covers it. A finding whose test is not run yet says so, and stands in the pending list until it is.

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
     - The vco bench prints kvco_mhz_per_v at 4.000 GHz at every corner. The model bench that uses it is not built yet.
   * - R2
     - Kvco 20% low and Icp·R 5% low gave 2.02 MHz at slow, and the half-period sampling delay of the PFD was left out of the phase margin.
     - margin of loop_bandwidth and phase_margin
     - The Kvco budget includes the band offset left by calibration, and the model includes the sampling delay and 1 ns of divider delay.
     - Not run yet: the model bench at every corner with Kvco at both extreme band offsets is not built.
   * - R3
     - An NMOS-only pair commutes ±I/2, so 2 mA in 442 Ω gives 0.56 V differential, not 1.1 V, and about -104 dBc/Hz after the reserve.
     - blocks vco_phase_noise
     - The tail carries 3.5 mA for 1.0 V differential.
     - The vco bench prints amplitude_v and core_power_mw at every corner. The phase-noise estimate is not built yet.
   * - R4
     - A tail current that follows vdd/R moved the amplitude by 1.48 times between corners (3.4 dB of phase noise).
     - margin of vco_phase_noise
     - The tail is mirrored from the 10 µA ibias input, and only the pump and CML tails use the V/R reference.
     - The vco bench prints tail_ma and amplitude_v at every corner.
   * - R5
     - Band 0 reaching only 3.999 GHz at slow let vctrl rail while the phase error grew 2 ps a cycle, so lock was declared and cal_fail never came.
     - false lock
     - The vctrl_monitor window comparator; lock needs vctrl inside the window, and 32 cycles at a rail end in cal_fail before lock and lock_lost after it.
     - The monitor is built and its bench prints its thresholds. The logic-bench cases (1 MHz short with auto-recalibration on and off, drift after lock) are not built yet.
   * - R6
     - Band 8 at 4.008 GHz and band 7 at 4.058 GHz both read 129 in a 128-cycle window; keeping band 7 asked the varactor for 58 MHz and the loop railed.
     - blocks cold_start_lock
     - Both candidates are counted afresh in 256-cycle windows, the slower is kept on a tie, and cal_fail follows above 3 counts.
     - Not run yet: the logic-bench scenario and the model's cold start at slow are not built.
   * - R7
     - A search that ended on band 0 never counted band 0, and band 15's slower neighbour wrapped to band 0.
     - wrong band
     - Both candidates are counted afresh, counts are cleared at every start, and the neighbour never wraps.
     - Not run yet: the logic bench with 4 GHz at each of the 17 positions is not built.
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
     - Not built yet: the logic bench sweeps the release phase over ±8 ns.
   * - S2
     - A loop started at its final vctrl with a 1 ns error makes one C1 pulse whose RMS over 1.2 µs is 42% of its peak, so a model that does not respond at all scores 42% and one 45% too small passes at 19%.
     - blocks model_agreement
     - model_error_pct takes, for the PFD phase error and for the C1 voltage in each cycle, the largest difference as a percentage of the transistor response's largest excursion, and prints the worse.
     - Not built yet: the model and the comparison come with the model bench.
