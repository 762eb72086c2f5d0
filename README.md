# Kuslo

Kuslo is a 4.000 GHz integer-N charge-pump PLL on SKY130 that clocks the time-interleaved pipelined ADC of a receiver SoC. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 110 °C, locks to a 125 MHz reference with N = 32, and drives the ADC clock divider through a CML buffer. The oscillator is an NMOS cross-coupled LC VCO with the tail noise filter of Hegazi, Sjöland and Abidi ("A Filtering Technique to Lower LC Oscillator Phase Noise", Section IV): a 12 pF MIM shunts the tail source near 2f0, and a filter coil resonates at 8 GHz with the common-source node.

Every block is a hand-written SPICE subcircuit on the kit's devices, one file a cell in `cells/`, with the reason for each size beside the device. `cells/kuslo_pll.spice` wires them into the top level.

```
 ref_in ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► vco_core + tank_coil ──► cml_buffer ──┬──► clk_out_p/n
             ▲  │ late flags     ▲              ▲ preset      │       filter_coil                         │
             │  ▼                │ vbn          │             │               half_rst ──► half_rate_div2 ─► cml_buffer ──► clk_half_p/n
             │ (control logic) ◄─┴── bias ◄─ ibias   vctrl_monitor ▼
             │                                           cml_div2 ─► cml_div2 ─► cml_to_cmos ─► tspc_div2 x3
             └──────────────────────────── div_clk 125 MHz ◄──────────────────────────────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 125 MHz CMOS reference |
| ibias | input | 10 µA, from -15% to under +15%, from the SoC's bias generator, into about 0.7 V, feeds the VCO tail |
| pll_en | input | enables the bias and so every block |
| preset | input | holds vctrl and C1 at vdd/2 with the pump steered off, and bypasses the VCO tail's gate filter so the tail settles during start-up |
| band0 to band3 | input | bank code, 0 is the highest frequency |
| clk_out_p, clk_out_n | output | 4 GHz CML clock to the ADC clock divider |
| div_clk | output | 125 MHz CMOS divided clock |
| up_late, dn_late | output | phase-window flags of the last reference cycle |
| vctrl_high, vctrl_low | output | vctrl outside its working window |
| half_rst | input | holds the half-rate divider while high; asserted asynchronously, released on the full-rate clock |
| clk_half_p, clk_half_n | output | 2 GHz CML clock to the converter, divided from clk_out |

## Control logic

kuslo_ctrl (`rtl/`, synthesisable SystemVerilog) runs on the reference. After reset it holds pll_en and preset high for 64 cycles, then searches the bank by successive approximation over the four bits, counting div_clk edges in 128-cycle windows that open 16 cycles after each band change. A count of 128 or more keeps the trial bit. The band it ends on and its neighbour on the other side of 4 GHz (no wrap past band 0 or 15) are then counted afresh in two 320-cycle windows, and the pair is decided on one joint count, the div_clk edges from the first window's opening to the second one's close less the reference cycles between them. That span carries one count of quantisation for both bands, so a negative joint error keeps the faster band and a positive one the slower, and at zero the band whose own window reads nearer 320 is kept (the slower on an exact tie). Two bands on the same side of 4 GHz are then decided the right way, and the kept band's error at vmid is at most 13.1 MHz more than the nearest band's, within one 256-cycle count (15.6 MHz), as long as no two bands lie within one search count (31.25 MHz) of each other below 4 GHz. The logic bench kept the nearest band at each of 16 start phases on every corner's bank table. A kept band more than 4 counts off 320 (50 MHz) ends in cal_fail. Otherwise preset falls, and locked is asserted after 64 clean cycles with vctrl inside the monitor's window. A loop that has not locked 512 cycles after preset falls ends in cal_fail. A reference lost at any point before lock starts the sequence again. After lock, 4 cycles in a row with a late flag or 32 with vctrl outside the window set lock_lost and, with auto_recal, start the sequence again. The div_clk edge counter runs in its own domain and crosses in Gray code, and each clock domain leaves reset through its own two-flop synchroniser. A watchdog in the div_clk domain clears locked and sets ref_lost within 4 div_clk edges when the reference stops. A cold start takes 11.3 to 12.1 µs (logic bench, 16 start phases on each corner's bank table).

| Port | Direction | Description |
|---|---|---|
| ref_clk, rst_n | input | reference and asynchronous reset, active low |
| div_clk | input | divided VCO clock |
| up_late, dn_late, vctrl_high, vctrl_low | input | analog flags, synchronised inside |
| reg_addr[2:0], reg_wdata[7:0], reg_write | input | register bus, written on the rising reference edge |
| reg_rdata[7:0] | output | read data of the register addressed at the previous rising reference edge (registered, one cycle of latency, 0 in reset and for two cycles after) |
| pll_en, preset, band[3:0] | output | to the analog blocks |
| locked, cal_fail | output | status |

| Address | Register | Fields (reset value) |
|---|---|---|
| 0 | CONTROL | 0 enable (1), 1 auto_recal (1), 2 manual_band (0), 3 restart (write 1, acts one cycle later, reads 0) |
| 1 | BAND_MANUAL | 3:0 band (0) |
| 2 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lock_lost and 4 ref_lost (both sticky, write 1 to clear) |
| 3 | BAND | 3:0 selected band, 7 window of COUNT (0 for 128 cycles, 1 for 320) |
| 4 | COUNT | last count minus its window's target, signed, saturated to ±127 |

The logic is checked around real-number models of the bank, pump and filter (`rnm/`) by a self-checking bench (`benches/logic_tb.sv`). The transistor loop is run with its band code and preset driven by the bench, from the band that the logic would keep. `flow/run.sh` (`make flow`, and the flow bench) takes kuslo_ctrl through the stock OpenROAD-flow-scripts flow on sky130hd, timed at the slow and fast libraries with a 5% derate.

## Drawn blocks

Three blocks are drawn: vco_core, the first cml_div2 and the charge pump. vco_core holds the pair, the tail device with its gate filter and preset bypass switch, the filter capacitor, the fixed tank capacitance, the switched bank with its switches, bias resistors and inverters, and the varactors with their coupling capacitors, bias resistors and tap ladder, each tap behind a 1 MΩ filter into its 10 pF. The tail carries about 5.2 mA for 1.3 V differential at 10 µA of ibias, a copy of a 100 µA diode in the bias cell seen through a 40 kHz gate filter (200 kΩ and 20 pF of MOS gate), which preset shorts during start-up. Each bank switch's gate sits behind its own RC (11 kΩ and a MIM of about 2.5 times the gate), so the gate is an AC ground at f0 and 2f0 and the frequency does not follow the impedance of the logic that drives the bits. The tank coil and the filter coil stay outside as pi models, their series resistance on the kit's met5 temperature law. `layout/vco_core.tcl` draws it from the kit's Magic device generators (`make layout`, into `build/layout/`), symmetric about the tank's differential axis. `layout/extract.py` (`make extract`) flattens the cell, extracts the capacitance with Magic and merges the drawn fingers back into the schematic's devices, and every bench that holds a drawn block simulates that netlist. Every path of the tail current is sized for 5 mA at 110 °C from the kit's technology LEF, which tests/test_current_density.py checks on the drawn cell along the route from each port label to the device columns. `signoff/kuslo_vco.toml` signs the core off as an analog block: DRC in the kit's KLayout deck and Magic's full rules, LVS, and the core bench, which runs the drawn core alone with its coils and loads and holds the top of band 0 to 4.10 GHz at every corner.

The first cml_div2 (layout/cml_div2.tcl) has its latches on one axis with every pair and load mirrored and the two clock inputs wired alike. The charge pump (layout/charge_pump.tcl) is placed and wired by hand: its source and sink copies sit in rows with their reference device in the middle and a shorted dummy at each end, each of its four switches is driven by a NAND or NOR beside it that also parks it for preset, and the four inputs come in as one bundle from one edge, so each input carries 5.9 to 9.2 fF of wiring and each switch drive 5.1 to 10.0 fF (`make extract` prints them). The copies' finger count is one number in the script. Both blocks lost their estimated wire loads, and every PLL bench simulates both extracted: the divider in both of the loop's divide-by-2 stages and as the load of the output buffer and of the core bench, the pump behind the PFD, whose output chain is sized for the pump's drawn inputs. `signoff/kuslo_divider.toml` holds the drawn divider to 5.5 GHz with 0.70 V differential peak at its input (div2 bench), and `signoff/kuslo_pump.toml` holds the drawn pump's up and down currents within 3% from 0.4 V to vdd - 0.4 V (pumpcell bench) and its charge slope about lock, driven from the PFD's schematic, to at least half the pump current (pump_gain bench), each with DRC, LVS, extraction and the LEF check. `make layout` also writes each block's LEF abstract to `build/layout/`, which each configuration hands to signoff's lef check, and `doc/layout.png` shows the three blocks at one scale (`make layout-png`). The layout scripts share their drawing procedures in `layout/common.tcl`.

## Results

vco_core, cml_div2 and the charge pump are simulated from their extractions (capacitance only, drawn fingers merged back) in every bench that holds them, and every other block from its schematic with junction areas (and estimated wire loads where the cell has them). So the VCO, noise, model, loop and spur figures below rest on the extracted core, divider and pump, and the model figures come from the model fed by that corner's block runs. Every figure is from the clean-clone CI run (`signoff run` of every configuration) with the drawn divider, at 10.0 µA of ibias. Phase noise and jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Figure | typ | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, GHz | 3.589 | 3.439 | 3.754 | at most 3.90 | vco bench, extracted |
| Highest frequency, GHz | 4.369 | 4.215 | 4.527 | at least 4.10 | vco bench, extracted |
| Top of band 0, drawn core alone, GHz | 4.369 | 4.214 | 4.527 | at least 4.10 | core bench (`signoff/kuslo_vco.toml`), extracted, drawn divider as load |
| Smallest band overlap, MHz | 105.2 | 75.8 | 123.0 | at least 1 | vco bench, extracted |
| Kvco at the 4.000 GHz lock point, MHz/V | 183 | 184 | 171 | (190 ±20% planned) | vco bench, extracted |
| Frequency change at the lock point, bits from 0 Ω against 3 kΩ, MHz | 0.0011 | 0.0002 | 0.0039 | (0.5 aimed) | vco bench, extracted |
| Current into ibias, µA | 9.999 | 9.999 | 9.999 | (10.0 planned) | vco bench |
| Differential amplitude, V | 1.31 | 1.02 | 1.68 | (1.2 planned) | vco bench, extracted |
| VCO tail current, mA | 5.41 | 5.27 | 5.49 | (4.8 planned) | vco bench, extracted |
| VCO core power, mW | 9.75 | 9.02 | 10.39 | at most 10 at slow | vco bench, extracted |
| Largest pair Vgs and Vgd at the lock point, V | 1.50, 1.31 | 1.42, 1.02 | 1.78, 1.68 | at most 1.95 | vco bench, extracted |
| Largest pair Vgs over every band and control voltage, V | 1.79 | 1.55 | 2.19 | reported | vco bench, extracted |
| VCO phase noise at 1 MHz, dBc/Hz (estimate) | -120.3 | -116.1 | -124.1 | at most -106 at slow | vco bench, extracted |
| Tail bias share of the 1 MHz phase noise, % (estimate) | 3.1 | 0.023 | 3.6 | reported | vco bench, extracted |
| VCO figure of merit, dB (estimate) | 182.5 | 178.6 | 186.0 | reported (each corner's ceiling 183.6, 179.9, 187.8) | vco bench, extracted |
| Tail filter benefit at 1 MHz, dB (estimate) | 6.1 |  |  | stretch, at least 4 at typ (met) | vco bench, extracted |
| Pushing by current into cs with and without the filter, MHz/mA | 2.19, 14.96 |  |  | reported | vco bench, extracted |
| Passive tank loss at f0, coil, varactors, bank and loads, mS, and Q | 1.774, 0.611, 0.429, 0.039; Q 7.60 | 2.271, 0.661, 0.503, 0.040; Q 6.22 | 1.350, 0.471, 0.118, 0.038; Q 9.87 | reported | vco bench, extracted |
| Common source with the filter coil, resonance, GHz | 8.01 |  |  | reported (8 planned) | vco bench, extracted |
| Tuning network, pair and tank shares of the 1 MHz phase noise, % (estimate) | 21.6, 41.5, 30.7 | 23.2, 46.3, 30.1 | 28.8, 38.3, 25.8 | reported (network 3 dB under the pair at typ aimed) | vco bench, extracted |
| Supply pushing, static and at 2.5 MHz, MHz/V | -126.2, 4.6 | -143.8, 5.3 | -105.9, 5.5 | reported | vco bench, extracted |
| Lock point's room in the vctrl monitor's window, calibrated at one temperature end and run at the other, V | 0.188 | 0.151 | 0.203 | at least 0 | drift bench, extracted |
| Tail settling after pll_en with preset high, ns | 326 | 482 | 254 | at most 512 | tail_start bench, extracted |
| Drawn core area, µm² | 65,599 | | | reported | lvs of `signoff/kuslo_vco.toml` |
| Drawn divider's highest input at 0.70 V differential peak, GHz | 10.25 | 7.75 | 13.25 | at least 5.5 | div2 bench (`signoff/kuslo_divider.toml`), divider extracted |
| Drawn divider and pump areas, µm² | 2,352 and 13,820 | | | reported | lvs of `signoff/kuslo_divider.toml` and `signoff/kuslo_pump.toml` |
| Kvco at the lock points of a band half a step fast and slow, MHz/V | 183, 186 | 189, 184 | 168, 170 | (190 ±20% planned) | vco bench, extracted |
| Kvco at the model's two band offsets, filtered runs at the loop's method, MHz/V | 169, 181 | 183, 179 | 138, 162 |  | model bench, extracted |
| Largest band offset calibration can leave at vmid, MHz | 29.8 | 32.8 | 26.5 | (half a band step and half a count) | model bench, extracted |
| Unity-gain frequency, worse band offset, MHz (model) | 2.49 | 2.44 | 2.22 | 2 to 4 | model bench, extracted |
| Phase margin, worse band offset, deg (model) | 58.6 | 60.5 | 54.5 | at least 50 | model bench, extracted |
| Closed-loop -3 dB bandwidth, MHz (model) | 4.05 | 3.99 | 3.55 |  | model bench, extracted |
| Icp·R, V | 3.111 | 2.919 | 3.287 | (3.10·vdd/1.8 ±2% planned) | model bench |
| Divider margin at the VCO's own swing, GHz | 3.71 | 1.70 | 6.00 | at least 0 | model bench, extracted |
| Cold-start lock time, µs (model with the control RTL) | 11.91 | 11.33 | 11.82 | at most 15 | model bench, extracted |
| Cold-start lock time, longest of 16 start phases on each corner's bank table, µs | 12.13 |  |  | at most 15 | logic bench (RTL) |
| Kept band's error beyond the nearest band's over those start phases, MHz | 0.000 |  |  | at most 15.625 | logic bench (RTL) |
| Random jitter, 10 kHz to 62.5 MHz, ps (estimate) |  | 0.338 |  | at most 1.5 at slow (0.25 aimed) | model bench, extracted |
| Pump and bias share of the jitter variance, % (estimate) |  | 78 |  | reported | model bench, extracted |
| Jitter figure of merit, dB (estimate) |  | -236.6 |  | reported | model bench, VCO extracted, P 19.1 mW (analog blocks at their operating point) |
| Lock error, last 32 cycles of 1 µs, ps | 23.9 | 34.8 | 23.2 | at most 50 | loop bench, extracted |
| Lock window drift, first 8 cycles less last 8, ps | 0.55 | 1.29 | 0.02 | at most 2 | loop bench, extracted |
| Model against transistors, phase step, % | 11.6 | 9.1 | 8.3 | at most 20 | loop bench, extracted |
| Loop's settled vctrl less the model's lock point, mV | -3.9 | -3.1 | -46.5 | reported (fast: the deck's last level, trap with xmu=0.4) | loop bench, extracted |
| PLL analog power in lock, mW | 24.2 | 19.9 | 29.7 | at most 36 at typ | loop bench, extracted |
| Whole-PLL power, analog and logic, mW | 27.5 |  |  | at most 36 | loop and flow benches |
| Control logic power, typical library, mW | 3.30 |  |  | reported | flow bench, routed |
| Control logic slack, setup and hold at slow and at fast, ns | 0.445, 0.333 and 1.908, 0.140 |  |  | at least 0 | flow bench, routed, 5% derate |
| Reference reset, recovery and removal slack at slow and at fast, ns | 5.019, 0.333 and 6.935, 0.142 |  |  | at least 0 | flow bench, routed, 5% derate |
| Control logic routing violations, core area | 0, 32,454 µm² |  |  | 0, reported | flow bench, routed |
| Reference spur, dBc | -71.0 | -69.2 | -72.4 | at most -42 | pump bench, extracted |
| Reference spur, worst of ten mismatch samples, dBc | -70.0 |  |  | at most -42 | pump bench, extracted |
| Logic bench failures, scenarios | 0, 14 |  |  | 0, at least 6 | logic bench (RTL) |
| Output bits unknown after reset | 0 | | | 0 | reset test (RTL) |
| Preset error at the first count window, mV | 3.5 | 2.6 | 4.7 | at most 10 | preset bench |
| PFD reset pulse, ps | 234 | 333 | 167 | at least 150 | pfd bench |
| Smallest pump charge slope about lock, share of the pump current | 0.981 | 0.969 | 0.993 | at least 0.5 | pfd bench, pump extracted |
| Drawn pump up/down mismatch, 0.4 V to vdd - 0.4 V, % | 2.11 | 2.12 | 2.15 | at most 3 | pumpcell bench (`signoff/kuslo_pump.toml`), pump extracted |
| Pump current, µA | 331 | 262 | 419 | (330 planned) | model bench |
| Buffer swing into a cml_div2 at 4.1 GHz, mV | 503.1 | 425.7 | 579.4 | at least 300 | buffer bench, 0.36 V a side |
| Half-rate swing, mV | 484.5 | 394.5 | 567.5 | at least 300 | half_rate bench |
| Half-rate duty cycle, % | 50.00 | 50.07 | 50.01 | 45 to 55 | half_rate bench |
| Half-rate edge delay after clk_out, ps | 48.7 | 61.0 | 37.3 | at most 62.5 | half_rate bench |
| Half-rate start, full-rate edges, and runts | 3 to 4, 0 | 3 to 4, 0 | 3 to 4, 0 | 3 to 4, 0 | half_rate bench, release swept over a period |
| Half-rate path power, mW | 4.65 | 3.42 | 6.30 | reported | half_rate bench |

The transistor loop starts 200 ps early at the PFD in the band and at the control voltage where its own VCO runs find 4.000 GHz with the loop filter on vctrl (read after 40 ns against their mean vctrl), and runs 1 µs on the whole transistor deck, trap at 5 ps from a 4 mV tank kick, again with trtol=1, then as gear at 2.5 ps, and last as trap at 5 ps with xmu=0.4 where the varactor model's cosh overflows (the bench prints the level it ran; xmu's damping reads the fast tank 17% low against gear). The step is small enough that the zero's tail has died out of the lock window (lock_drift_ps) and large enough to stand above what the VCO's own start does to the first cycles. `doc/lock_transient.png` shows the typ run with both models. The time-domain model runs on the loop bench's tuning curve scaled to the lock point's gain pair, the same gain that sets the model's bandwidth and phase margin, and the linear model is the step through 1/(1+G) itself. Both start from the transistors' state at the third reference edge and answer the step about the transistors' settled error and C1, and the linear model is read one period late, where G's held and delayed charge for a cycle is complete. model_error_pct is the worse of the two. The VCO figures use trap at 5 ps, and the model takes its band, lock point and Kvco from VCO runs at gear at 2.5 ps, filtered and read the same way. Every deck feeds ibias from one 10 µA source with 1 GΩ of source impedance (9.999 µA into the pin) and drives the band bits, preset and pll_en through the logic driver's 1 kΩ. The jitter is estimated at the slow corner alone, where its row is held, with the pump's noise gated by its reset pulse as a pulse train (flicker by the square of the duty cycle, the white floor by the duty cycle), and the VCO's phase noise counts its tuning network: every bias node's static frequency sensitivity, checked to add up to -Kvco, weights one .noise run of the network.

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`. The figure of merit is aimed at the core's own Leeson ceiling, which the amplitude calibration (not yet built) is to reach, and the pair's largest Vgs over the whole tuning sweep, a reported row, passes 1.95 V in band 0 at typ and fast. The design notes give both.

## Use

`signoff` is a tool the project needs: it runs the benches at each corner and judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh clone, with the tools in place:

```
make test       # installs the Python packages, draws and extracts the three drawn blocks, runs pytest
make signoff    # signoff run on every configuration in signoff/, with each bench's CPU
```

`make sim BENCH=loop CORNER=typ` runs one bench at one corner. `make flow` runs the OpenROAD flow into `build/flow/`. `make crossings` runs each block's bench once at the crossings of the corner ranges (slow and cold, fast and hot at the low supply, and slow or fast devices against low or high resistors and capacitors), which CI does not run. The crossing where the first half-rate cell stopped dividing (ss, 1.71 V, 110 °C with low R and C) is held by `signoff/kuslo_crossing.toml`, a configuration of its own with that corner and the half-rate rows, which CI runs. The model bench (`make sim BENCH=model`) runs the block benches at the corner, fits the loop model and the noise budget to them, and runs a cold start of kuslo_ctrl around the real-number models fed with the corner's own bank table. `KUSLO_WORKERS` sets how many ngspice runs the vco, model, loop and pump benches keep going at once. It is 1 under `signoff run`, which already runs one bench a core, so the rows never run more simulators than the machine has cores, and `make sim` and the other make targets set it to the number of cores. `make plots` redraws the lock transient and the phase noise in `doc/` from a whole `signoff run`, and the tuning curves from `make vco-sweep`. `make loop-slice` times 100 ns of the transistor loop, `make loop-second-state` starts the loop from a second divider state, and `make dead-vco` runs the loop bench on a copy with the VCO tail cut, simulated from its schematic where the cut is, which must fail. In CI the vco bench runs only the tuning points its figures read (every band's two ends, the bands that reach 4 GHz at vmid, and the lock band's whole curve), about 43 runs where the full sweep takes 144. The drift bench keeps the band that calibration picks at one end of -40 to 110 °C, leaves it off by the largest offset calibration allows, and locks it at the other end, both ways, at each corner's process and supply. Its row, drift_room, holds the lock point inside the vctrl monitor's window. `make vco-sweep` runs the full sweep at each corner (`KUSLO_VCO_SWEEP=full`) into `build/vco_sweep/`, and `make bank-tables` then rewrites the logic bench's bank tables in `tests/cases/` from it.

The logic bench and the reset test run kuslo_ctrl in Icarus Verilog 13. `make test` also runs the div_clk counter's known-answer test, the firing test of every real-number model's assertions, the junction-area check of every cell and the known-answer tests of the measurement, model and noise code. Six faults are planted by patches in `tests/faults/`: a PFD reset delay cell at the minimum length (pfd_reset_pulse_fast, the reset-pulse row at the fast corner alone, must fail), one pump sink copy's drain moved off the sink in the schematic and the layout script, with the pump drawn and extracted again (loop_bandwidth_slow, the bandwidth row at the slow corner alone, must fail, so the fault reruns one model run), the half-rate divider's reset sequencer fed by half_rst without the synchroniser (half_rate_runts must fail), the final band comparison deciding on each band's own window with ties to the slower band, where the joint count must decide (logic_bench must fail), the gate of the largest bank switch left off its b3 line in the layout script (lvs of `signoff/kuslo_vco.toml` must fail), all run by `signoff run`, and the VCO tail cut for `make dead-vco`.

CI (`.ci/run`) installs the Python packages (and Icarus from Debian where it is missing), checks that OpenROAD, Yosys and OpenROAD-flow-scripts are in place, draws and extracts the three drawn blocks (`make extract`), runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the pending list, each bench run's start, wall time and CPU (tools/bench_cpu.py), and its own total CPU and wall time. The drawn blocks' GDS, LEF and extracted netlists are file targets, so `make test` and `make signoff` draw and extract once.

## Documents

- `doc/datasheet.md`: Kuslo as a product, with its ports, registers, start-up sequence and electrical characteristics over the corners.
- `doc/design_notes.md`: how the loop was closed, and each design failure with its cause and fix.
- `doc/design_review.rst`: the plan review's findings and the test or run that covers each.
- `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png`: tuning curves, the lock transient and the locked loop's phase noise by source, each titled with the run that made it.
- `doc/layout.png`: the three drawn blocks at one scale, rendered from their GDS in `build/layout/` by `make layout-png` (tools/plot_layout.py).
