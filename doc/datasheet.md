# Kuslo datasheet

Kuslo is a 4.000 GHz integer-N charge-pump PLL on SKY130 that clocks the time-interleaved pipelined ADC of a receiver SoC. It locks to a 125 MHz reference with a fixed divide ratio of N = 32 and drives the ADC clock divider with a differential CML clock. The oscillator is an NMOS cross-coupled LC VCO with a 16-band switched capacitor bank and varactors on four bias taps. Its tail carries the noise filter of Hegazi, Sjöland and Abidi ("A filtering technique to lower LC oscillator phase noise", Section IV), a 12 pF MIM on the tail source and a filter coil that resonates at 8 GHz with the common-source node.

Kuslo is delivered as two parts. kuslo_pll is the analog macro on one 1.8 V supply. kuslo_ctrl is synthesisable control logic on the reference clock that powers the macro up, picks the band, declares lock and watches for its loss. The macro also gives the converter a 2 GHz half-rate clock, divided from the output clock by half_rate_div2 and driven by its own cml_buffer. The half_rst input holds it and sets which full-rate edge it starts on.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.8 V ±5% (1.71 to 1.89 V) |
| Temperature | -40 to 110 °C |
| Reference | 125 MHz CMOS on ref_in and ref_clk |
| Divide ratio | N = 32, fixed |
| Output | 4.000 GHz differential CML on clk_out_p and clk_out_n |
| Half-rate output | 2.000 GHz differential CML on clk_half_p and clk_half_n |
| Bias input | 10 µA into ibias, from -15% to under +15% |

The figures are given at the three corners below, where every row is held. Each block's shortest bench was also run once at the four crossings that the ranges allow (slow devices and cold, fast devices and hot at 1.71 V, and each device corner against the other passive corner). Their worst figures are in the crossings table further down.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.80 V | 27 °C | nominal |
| slow | ss | 1.71 V | 110 °C | high |
| fast | ff | 1.89 V | -40 °C | low |

### Bias input

The bias cell mirrors ibias into the VCO tail, which carries about 5.2 mA at 10.0 µA, so the VCO's swing, the pair's stress and the core power follow ibias. The pump, divider and buffers take their current from the bias cell's own V/R reference and do not depend on ibias. The core needs ibias at 10 µA, from -15% to under +15%. At +15% the core power at slow fails its 10 mW row and the pair's Vgs and Vds at the fast lock point pass 1.95 V. At -15% the core still swings 0.88 V differential at the slow lock point, above the 0.7 V that the first divider needs (vco bench with 11.5 and 8.5 µA into the pin, outside CI, extracted).

The generator must hold its current into the pin's own voltage, which the bias cell's operating point at 10.0 µA puts at 0.72 V at typ, 0.71 V at slow and 0.73 V at fast, and between 0.67 and 0.77 V at the four crossings (bias bench, `signoff sim` at each corner and crossing, schematic).

## Block diagram

```
 kuslo_pll

 ibias ──► bias ──► vbn, vb_tail to every block
            ▲
          pll_en

                      preset ──┬────────────────────────────────┐
                               ▼                                ▼
 ref_in ──► pfd ──up, dn──► charge_pump ──► loop_filter ◄── preset (vdd/2)
             ▲   │                              │
             │   └──► up_late, dn_late          │ vctrl
             │                                  ├──► vctrl_monitor ──► vctrl_high, vctrl_low
             │                                  ▼
             │                    band0-3 ──► vco_core, tank_coil, filter_coil
             │                                  │
             │                                  ├──► cml_buffer ──┬──► clk_out_p/n, 4 GHz
             │                                  │                 │
             │                                  │                 └──► half_rate_div2 ──► cml_buffer ──► clk_half_p/n, 2 GHz
             │                                  │                            ▲
             │                                  ▼                         half_rst
             │                              cml_div2 ──► cml_div2 ──► cml_to_cmos ──► tspc_div2 x3
             │                                                                            │
             └───────────────────────────────────────── div_clk, 125 MHz ◄────────────────┘
```

kuslo_ctrl sits beside the macro and closes the calibration loop through its flags and div_clk.

```
          ┌──────────── kuslo_pll ─────────────┐                 ┌──────────── kuslo_ctrl ────────────┐
 ref ─────┤ ref_in                     div_clk ├────────────────►│ div_clk                   ref_clk  ├◄──── ref
 ibias ───┤ ibias           up_late, dn_late,  │                 │                                    │
          │                 vctrl_high, _low   ├────────────────►│ flags                     rst_n    ├◄──── rst_n
          │                                    │                 │                                    │
          │      pll_en, preset, band0 to 3    │◄────────────────┤ pll_en, preset, band[3:0]  reg bus ├◄───► SoC
          │                                    │                 │                                    │
 ADC ◄────┤ clk_out_p/n                        │                 │                  locked, cal_fail  ├────► SoC
 ADC ◄────┤ clk_half_p/n             half_rst  ├◄────            └────────────────────────────────────┘
          └────────────────────────────────────┘
```

The divider chain is two CML divide-by-2 stages, a CML to CMOS converter and three TSPC divide-by-2 stages. The half-rate path takes clk_out after the output buffer, so it adds no load to the tank and stays apart from the loop's divider. The coils are outside vco_core and are modelled as pi networks. vco_core, the first cml_div2 and the charge pump are drawn (see the layout section).

## Ports

### kuslo_pll

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% and ground |
| ref_in | input | 125 MHz CMOS reference to the PFD |
| ibias | input | 10 µA from the SoC bias generator, mirrored into the VCO tail |
| pll_en | input | enables the bias cell and so every block (from kuslo_ctrl) |
| preset | input | holds vctrl and the C1 node at vdd/2 with the pump steered off, and bypasses the VCO tail's 40 kHz gate filter so that the tail current settles within the start-up wait (from kuslo_ctrl) |
| band0 to band3 | input | bank code, band0 is the LSB and code 0 is the highest frequency (from kuslo_ctrl band[3:0]) |
| clk_out_p, clk_out_n | output | 4 GHz CML clock, resistively loaded to vdd, to the ADC clock divider |
| div_clk | output | 125 MHz CMOS divided clock (to kuslo_ctrl) |
| up_late, dn_late | output | the last reference cycle's phase error, up or down, exceeded the late window (to kuslo_ctrl) |
| vctrl_high, vctrl_low | output | vctrl above 3 vdd/4 or below vdd/4 (to kuslo_ctrl) |
| half_rst | input | holds the half-rate divider while high. Asserted asynchronously, and its fall is retimed on the full-rate clock |
| clk_half_p, clk_half_n | output | 2 GHz CML clock for the converter, divided from clk_out |

The loop bench drives ref_in through 50 Ω with 50 ps edges and loads clk_out_p and clk_out_n, and clk_half_p and clk_half_n, each with the input of one cml_div2, which stands for the ADC's and the converter's clock inputs. Each buffer carries an estimated 20 fF of wiring on each output.

### kuslo_ctrl

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 125 MHz reference, the same clock as ref_in |
| rst_n | input | reset, active low, asserted asynchronously |
| div_clk | input | divided VCO clock from kuslo_pll |
| up_late, dn_late, vctrl_high, vctrl_low | input | analog flags, synchronised inside |
| reg_addr[2:0], reg_wdata[7:0], reg_write | input | register bus, written on the rising ref_clk edge while reg_write is high |
| reg_rdata[7:0] | output | read data of the register addressed at the previous rising ref_clk edge, registered |
| pll_en, preset, band[3:0] | output | to kuslo_pll |
| locked | output | the loop is locked and the reference is running |
| cal_fail | output | the band search or the lock attempt failed |

Each clock domain leaves reset through its own two-flop synchroniser, so rst_n may be released at any time. The register block is the exception. It takes rst_n directly, so that the bus can be written and read from the first rising ref_clk edge after the release, and the sequence starts two edges later with whatever was written by then. For a write on that first edge, rst_n must rise at least a flip-flop's recovery time before it. A read returns the register that reg_addr selected at the previous rising ref_clk edge, one cycle of latency. reg_rdata reads 0 while rst_n is low.

## Registers

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 enable | RW | 1 | starts the sequence on its rising edge and powers the macro down when low |
| | | 1 auto_recal | RW | 1 | restart the sequence after a loss of lock |
| | | 2 manual_band | RW | 0 | skip the band search and use BAND_MANUAL |
| | | 3 restart | W, reads 0 | 0 | writing 1 together with enable = 1 starts the sequence again, one cycle after the write |
| 1 | BAND_MANUAL | 3:0 band | RW | 0 | band used when manual_band is set, taken at each start of the sequence |
| 2 | STATUS | 0 locked | R | 0 | same as the locked output |
| | | 1 cal_done | R | 0 | the band is chosen |
| | | 2 cal_fail | R | 0 | same as the cal_fail output |
| | | 3 lock_lost | R, write 1 to clear | 0 | sticky, set when lock is lost |
| | | 4 ref_lost | R, write 1 to clear | 0 | sticky, set when the reference stops, and reads 1 while it stays stopped (locked reads 0 then, without waiting for a clock edge) |
| 3 | BAND | 3:0 band | R | 0 | band driven to kuslo_pll |
| | | 7 window | R | 0 | window of COUNT, 0 for 128 cycles and 1 for 320 |
| 4 | COUNT | 7:0 | R | 0 | last div_clk count minus its window's target, signed, saturated to ±127 |

Unused bits and addresses 5 to 7 read 0. A CONTROL write sets enable, auto_recal and manual_band together, so software should write all three. A restart takes the manual_band value written with it. BAND_MANUAL is taken in the same way, so a write while the loop runs acts only at the next start (a restart, enable rising or a recalibration) and never moves a locked loop. For example, a loop locked on manual band 6 stays locked on 6 after a write of 7, and a restart then drops locked at once and acquires on band 7. An event in the same cycle as a write-1 clear wins, so a sticky bit is never lost.

## Start-up and calibration

The sequence starts when enable rises (and so on the first reference edge after reset, because enable resets to 1), on a restart, and after a loss of lock when auto_recal is set. kuslo_ctrl raises pll_en and holds preset high, which centres vctrl and C1 at vdd/2 while the bias settles. preset also shorts the VCO tail's gate filter resistor, so the tail current reaches 1% of its final value 172 ns after pll_en rises (a start-up run of the schematic at typ) instead of the filter's several microseconds. It then searches the bank by successive approximation from the MSB, counting div_clk edges in 128-cycle windows. A count of 128 or more (the band is at or above 4 GHz) keeps the trial bit set. The band it ends on and its neighbour on the other side of 4 GHz are then counted afresh in two 320-cycle windows. The pair is decided on one joint count, the div_clk edges from the first window's opening to the second one's close less the reference cycles between them, which carries one count of quantisation for both bands. A negative joint error keeps the faster band and a positive one the slower, and at zero the band whose own window reads nearer 320 is kept, the slower on an exact tie. The kept band's error at vmid is then at most 13.1 MHz more than the nearest band's, as long as no two bands lie within 31.25 MHz of each other below 4 GHz, and the model judges the loop's bandwidth and phase margin at the largest offset that leaves (half a band step plus 7.8 MHz). There is no neighbour past band 0 or band 15, so only one band is counted there. If the kept band is more than 4 counts off 320 (50 MHz), cal_fail is set. A reference lost before lock starts the sequence again. Otherwise preset falls and the loop acquires. locked is asserted after 64 clean reference cycles, with neither late flag set and vctrl inside the monitor's window.

With manual_band set, the 64-cycle start-up is followed directly by acquisition on BAND_MANUAL.

The VCO's varactor bias taps are fed from vdd through 1 MΩ filters, whether or not the macro is enabled, and settle to 1% of their value 57 µs at typ and 80 µs at slow after vdd comes up (schematic runs of a 100 ns supply ramp). vdd must therefore be up for at least 80 µs before rst_n of kuslo_ctrl rises, or the band search counts with the taps still moving.

| Step | Reference cycles | Time at 125 MHz |
|---|---|---|
| Start-up with preset held | 64 | 0.512 µs |
| Settling after each band change | 16 | 0.128 µs |
| Search window, each of four trials | 128 | 1.024 µs |
| Final windows, each of two bands | 320 | 2.560 µs |
| Clean run for locked | 64 | 0.512 µs |
| Lock timeout after preset falls (then cal_fail) | 512 | 4.096 µs |
| Late flags in a row for lock_lost | 4 | 32 ns |
| vctrl outside the window in a row for lock_lost | 32 | 0.256 µs |
| Reference watchdog, from the first missing reference edge to locked low | at most 4 div_clk edges | |
| Cold start from enable to locked, longest of 16 start phases on each corner's bank table (logic bench) | | 12.13 µs |
| Cold start from enable to locked, measured (model bench) | | 11.33 µs typ, 11.37 µs slow, 12.10 µs fast |

The fixed steps add up to 1,376 cycles (11.01 µs). The rest of the measured cold start is spent in the cycles between windows and while the loop pulls in after preset falls, before the clean run can begin. Before the first lock the rail flags are not a failure, because a good band can hold vctrl at a rail while the first phase error is worked off. Only the timeout ends acquisition in cal_fail.

After lock, lock_lost is set by 4 late cycles in a row or 32 cycles in a row with vctrl outside its window. locked falls, and with auto_recal set the whole sequence runs again. The watchdog in the div_clk domain clears locked without the reference and sets ref_lost, which also restarts the sequence with auto_recal once the reference returns. After cal_fail, or a loss of lock with auto_recal clear, the logic waits for a restart or for enable to rise again.

### Half-rate clock

clk_half runs at 2 GHz whenever half_rst is low and the loop runs. While half_rst is high, clk_half_p and clk_half_n are held at the same level, so they carry no clock, and the converter must ignore its clock input until the first clk_half edge, because an AC-coupled input stage can oscillate on its own with no input. The fall of half_rst passes two flip-flops on the full-rate clock, so the first clk_half rising edge comes on the third clk_out rising edge after half_rst falls, or on the fourth when half_rst falls shortly before a clk_out rising edge, where the first flip-flop's sampling edge decides. In the bench's sweep of ten release points a tenth of a period apart, only the point 12.5 ps before a rising edge gave the fourth. Both clock outputs then keep this phase, with clk_half's edges 29.9 to 58.8 ps after the clk_out rising edge that they follow over the corners and crossings. The figures are from the half_rate bench, on the schematic.

## Electrical characteristics

Every figure comes from the clean-clone CI run (`signoff run` of every configuration) with the drawn divider, at 10.0 µA of ibias, at the three corners. The run column names the bench. vco_core, cml_div2 and the charge pump are simulated from their extracted layouts (capacitance only, with the drawn fingers merged back into the schematic devices) in every bench that holds them. Every other block is simulated from its schematic, with junction areas and estimated wire loads where the cell has them. The source column says what each figure was simulated on.

| Source | Meaning |
|---|---|
| extracted | vco_core, cml_div2 and the charge pump from their extracted layouts, where the bench holds them, every other block from its schematic |
| model | the linear and time-domain loop model, fed by the same corner's block runs with the drawn blocks extracted |
| schematic | schematic blocks only, no drawn block in the bench |
| layout | the drawn cell itself |
| RTL | kuslo_ctrl in Icarus Verilog |
| routed | kuslo_ctrl after the OpenROAD flow, at the sky130hd libraries |

| Parameter | typ | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency, control 0.4 V to vdd - 0.4 V, GHz | 3.589 | 3.439 | 3.754 | at most 3.90 | vco bench | extracted |
| Highest frequency, same control range, GHz | 4.369 | 4.215 | 4.527 | at least 4.10 | vco bench | extracted |
| Top of band 0, drawn core alone with its coils and loads, GHz | 4.369 | 4.214 | 4.527 | at least 4.10 | core bench (kuslo_vco configuration) | extracted |
| Largest band offset calibration can leave at vmid (half the band step at the kept band and half a 256-cycle count), MHz | 29.8 | 32.8 | 26.5 |  | model bench | extracted |
| Smallest overlap of adjacent bands, MHz | 105.2 | 75.8 | 123.0 | at least 1 | vco bench | extracted |
| Band kept at 4.000 GHz | 6 | 3 | 10 |  | vco bench | extracted |
| Kvco at the 4.000 GHz lock point, MHz/V | 183 | 184 | 171 |  | vco bench | extracted |
| Kvco at the lock points of the kept band half a step fast and half a step slow, MHz/V | 183, 186 | 189, 184 | 168, 170 |  | vco bench | extracted |
| Pump current (up), µA | 331 | 262 | 419 |  | model bench | extracted |
| Loop bandwidth (open-loop unity gain, worse band offset), MHz | 2.49 | 2.44 | 2.22 | 2 to 4 | model bench | model |
| Phase margin, worse band offset, deg | 58.6 | 60.5 | 54.5 | at least 50 | model bench | model |
| Cold-start lock time, band search included, µs | 11.91 | 11.33 | 11.82 | at most 15 | model bench (kuslo_ctrl around real-number models) | model and RTL |
| Cold-start lock time, longest of 16 start phases on each corner's bank table, µs | 12.13 |  |  | at most 15 | logic bench | model and RTL |
| Divider margin above the VCO's highest frequency, at the VCO's smallest swing, GHz | 3.71 | 1.70 | 6.00 | at least 0 | model bench | extracted |
| Phase error at the PFD in lock, last 32 cycles of 1 µs, ps | 23.9 | 34.8 | 23.2 | at most 50 | loop bench | extracted |
| VCO phase noise at 1 MHz offset, dBc/Hz (estimate) | -120.3 | -116.1 | -124.1 | at most -106 at slow | vco bench | extracted |
| Tail filter benefit at 1 MHz, dB (estimate) | 6.1 |  |  | stretch, at least 4 at typ (met) | vco bench | extracted |
| Random jitter, 10 kHz to 62.5 MHz, ps rms (estimate) |  | 0.338 |  | at most 1.5 at slow | model bench | model |
| Jitter figure of merit with the analog blocks' operating-point power (19.1 mW), dB (estimate) |  | -236.6 |  | reported | model bench | model |
| Reference spur, untrimmed, dBc | -71.0 | -69.2 | -72.4 | at most -42 | pump bench | extracted |
| Reference spur, worst of ten fixed-seed mismatch samples, dBc | -70.0 |  |  | at most -42 | pump bench | extracted |
| Output swing into a cml_div2 at 4.1 GHz, differential peak, mV | 503.1 | 425.7 | 579.4 | at least 300 | buffer bench | schematic |
| Half-rate swing at the converter's clock input, differential peak, mV | 484.5 | 394.5 | 567.5 | at least 300 | half_rate bench | schematic |
| Half-rate duty cycle, % | 50.00 | 50.07 | 50.01 | 45 to 55 | half_rate bench | schematic |
| Half-rate edge delay after the full-rate rising edge, ps | 48.7 | 61.0 | 37.3 | at most 62.5 | half_rate bench | schematic |
| Full-rate edges from the fall of half_rst to the first half-rate edge | 3 to 4 | 3 to 4 | 3 to 4 | 3 to 4 | half_rate bench | schematic |
| Half-rate runts over a release sweep of one full-rate period | 0 | 0 | 0 | 0 | half_rate bench | schematic |
| VCO phase noise shares at 1 MHz, tuning network, pair and tank, % (estimate) | 21.6, 41.5, 30.7 | 23.2, 46.3, 30.1 | 28.8, 38.3, 25.8 | reported | vco bench | extracted |
| VCO supply pushing, static and at 2.5 MHz, MHz/V | -126.2, 4.6 | -143.8, 5.3 | -105.9, 5.5 | reported | vco bench | extracted |
| VCO drift from -40 to 110 °C at the lock point, calibrated cold and run hot, MHz | -16.6 | -16.9 | -18.1 | reported | drift bench | extracted |
| Lock point's room in the vctrl monitor's window after that drift, either way, V | 0.188 | 0.151 | 0.203 | at least 0 | drift bench | extracted |
| VCO core power, mW | 9.75 | 9.02 | 10.39 | at most 10 at slow | vco bench | extracted |
| VCO differential amplitude at the lock point, V | 1.31 | 1.02 | 1.68 |  | vco bench | extracted |
| Largest pair Vgs and Vgd at the lock point, V | 1.50, 1.31 | 1.42, 1.02 | 1.78, 1.68 | at most 1.95 | vco bench | extracted |
| VCO figure of merit, dB (estimate) | 182.5 | 178.6 | 186.0 | reported (each corner's ceiling 183.6, 179.9, 187.8) | vco bench | extracted |
| VCO tail settling after pll_en with preset high, ns | 326 | 482 | 254 | at most 512 | tail_start bench | extracted |
| Phase error drift across the lock window, first 8 cycles less last 8, ps | 0.55 | 1.29 | 0.02 | at most 2 | loop bench | extracted |
| Smallest pump charge slope about lock, share of the pump current | 0.981 | 0.969 | 0.993 | at least 0.5 | pfd bench | extracted |
| Model against transistors, phase step, % | 11.6 | 9.1 | 8.3 | at most 20 | loop bench | model and extracted |
| PFD power, inputs in phase at 125 MHz, µW | 212 | 199 | 227 |  | pfd bench | extracted |
| Output buffer power, mW | 2.05 | 1.52 | 2.77 | reported | buffer bench | schematic |
| Divider chain power, mW | 4.98 | 3.69 | 6.68 | reported | divider bench | schematic |
| Half-rate path power (half_rate_div2 and its cml_buffer), mW | 4.65 | 3.42 | 6.30 | reported | half_rate bench | schematic |
| Analog power in lock, every block of kuslo_pll on vdd, mW | 24.23 | 19.88 | 29.72 | at most 36 at typ | loop bench | extracted |
| Control logic power, default activity, mW | 3.30 |  |  | reported | flow bench | routed |
| Whole-PLL power at typ, analog and logic, mW | 27.53 |  |  | at most 36 | loop and flow benches | extracted and routed |
| Control logic routing and antenna violations | 0 | | | 0 | flow bench | routed |
| Control logic setup and hold slack at the slow library (ss_100C_1v60), ns | 0.445, 0.333 |  |  | at least 0 | flow bench | routed |
| Control logic setup and hold slack at the fast library (ff_n40C_1v95), ns | 1.908, 0.140 |  |  | at least 0 | flow bench | routed |
| Reference reset recovery and removal slack at the slow and fast libraries, ns | 5.019, 0.333 and 6.935, 0.142 |  |  | at least 0 | flow bench | routed |
| Drawn vco_core area, µm² | 65,599 | | | reported | lvs of the kuslo_vco configuration | layout |
| Drawn cml_div2, highest input divided by two at 0.70 V differential peak, loaded by a second stage, GHz | 10.25 | 7.75 | 13.25 | at least 5.5 | div2 bench (kuslo_divider configuration) | extracted |
| Drawn charge pump, up and down current difference, vctrl 0.4 V to vdd - 0.4 V, % | 2.11 | 2.12 | 2.15 | at most 3 | pumpcell bench (kuslo_pump configuration) | extracted |
| Drawn cml_div2 and charge_pump areas, µm² | 2,352 and 13,820 | | | reported | lvs of the kuslo_divider and kuslo_pump configurations | layout |
| Control logic core area, µm² | 32,454 |  |  | reported | flow bench | routed |

The phase margin and bandwidth are those of the worse of the two band offsets that calibration can leave. The analog total holds every block of kuslo_pll, the pump, bias, monitor, preset, divider chain, output buffer and half-rate path among them. It excludes the 10 µA ibias input and the two cml_div2 inputs that the bench hangs on clk_out and clk_half. The buffer, divider and half-rate benches drive the buffer with 0.36 V a side, the smallest amplitude that the vco bench reads at a lock point over the corners and crossings. The control logic's power is the flow's report_power at the typical library with its default activity, and its timing carries a 5% derate on cells and nets.

The same run also gives these figures, which an integrator will not normally need.

| Parameter | typ | slow | fast | Limit | Run | Source |
|---|---|---|---|---|---|---|
| vctrl error from vdd/2 when the first count window opens, mV | 3.5 | 2.6 | 4.7 | at most 10 | preset bench | extracted |
| PFD reset pulse, inputs in phase, ps | 234 | 333 | 167 | at least 150 | pfd bench | extracted |
| Phase error at which a late flag sets, up and down, ps | 272, 278 | 358, 365 | 195, 197 |  | pfd bench | extracted |
| Model against transistor loop, phase step, % | 11.6 | 9.1 | 8.3 | at most 20 | loop bench | extracted and model |
| Logic bench failures, in 14 scenarios | 0 |  |  | 0 | logic bench | RTL |
| kuslo_ctrl outputs unknown during or after reset | 0 | | | 0 | reset test | RTL |

### Crossings of the corner ranges

Each block's shortest bench was run once at the four crossings (`make crossings`, outside CI, vco_core extracted), and the half_rate bench again after its cell was mended. The VCO, model and pump rows come from runs made before the single ibias source, the drawn pump and the twelve-finger pair, and not made again. The core power is left out, since the core draws more now (10.39 mW at fast in the results above). The table gives the worst figure over the four and where it fell. The design notes give every figure.

| Crossing | Devices | vdd, V | Temperature, °C | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 110 | low |
| slow_low_rc | ss | 1.71 | 110 | low |
| fast_high_rc | ff | 1.89 | -40 | high |

| Parameter | Worst over the crossings | Where | Limit | Run | Source |
|---|---|---|---|---|---|
| Lowest frequency, GHz | 3.836 | slow_low_rc | at most 3.90 | vco bench | extracted |
| Highest frequency, GHz | 4.185 | fast_high_rc | at least 4.10 | vco bench | extracted |
| Smallest overlap of adjacent bands, MHz | 78.5 | slow_cold | at least 1 | vco bench | extracted |
| VCO phase noise at 1 MHz, dBc/Hz (estimate) | -110.9 | fast_high_rc | at most -106 | vco bench | extracted |
| Loop bandwidth, MHz | 2.21 and 2.85 | slow_low_rc and fast_high_rc | 2 to 4 | model bench | model |
| Phase margin, deg | 50.13 | fast_high_rc | at least 50 | model bench | model |
| Cold-start lock time, µs | 10.98 | slow_low_rc | at most 15 | model bench | model and RTL |
| Divider margin, GHz | 0.46 | slow_cold | at least 0 | model bench | extracted |
| Random jitter, ps rms (estimate) | 1.019 | slow_cold | at most 1.5 | model bench | model |
| Reference spur, dBc | -66.5 | slow_low_rc | at most -42 | pump bench | extracted |
| Preset error, mV | 4.49 | slow_cold | at most 10 | preset bench | schematic |
| PFD reset pulse, ps | 177 | fast_high_rc | at least 150 | pfd bench | schematic |
| Output swing into a cml_div2 at 4.1 GHz, mV | 474 | fast_hot | at least 300 | buffer bench | schematic |
| Half-rate swing, mV | 328.8 | slow_low_rc | at least 300 | half_rate bench | schematic |
| Half-rate skew, ps | 55.8 | slow_cold | at most 62.5 | half_rate bench | schematic |
| Half-rate runts over the release sweep | 0 | all | 0 | half_rate bench | schematic |

![VCO tuning curves by band at typ, vco bench, VCO core extracted](tuning_curves.png)

The tuning curves show every band over the control range at typ, one point for each VCO run. The shaded region is 3.90 to 4.10 GHz.

![Lock transient of the transistor loop at typ, loop bench, VCO core extracted](lock_transient.png)

The lock transient starts the transistor loop in band 6 at its 4.000 GHz control voltage with a phase error of 1 ns at the PFD, and runs 0.9 µs. The inset shows the last 32 cycles, which the lock-error row reads.

![Locked-loop phase noise by source at slow, model bench, estimate](phase_noise.png)

The phase noise plot shows the locked loop's estimated noise by source at slow. Inside the loop bandwidth it is set by the pump and bias, whose noise reaches the filter only during the reset pulse (flicker by the square of the duty cycle, the white floor by the duty cycle), and the shaded region is the jitter integration band.

The jitter at slow splits by source as below (model bench, slow, clean-clone CI run, VCO, divider and pump extracted, the VCO's tuning network counted).

| Source | Jitter, ps rms |
|---|---|
| pump and bias | 0.299 |
| of which the pump's reference device | 0.192 |
| of which the output mirrors | 0.187 |
| PFD, divider and reference | 0.100 |
| filter resistor | 0.090 |
| VCO | 0.082 |
| total | 0.338 |

## Estimates

Phase noise and random jitter are estimates from simulated sensitivities and device noise, because ngspice devices are silent in transient and ngspice has no periodic noise analysis. The VCO's impulse sensitivity comes from transient runs with charge kicks into the tank and the common-source node, and each device's and resistor's noise, flicker included, from `.noise` runs at sixteen frozen phases of the cycle. The loop jitter adds the pump and bias, the filter resistor, the reference edge and the last divider stage through the model's transfer functions, and integrates from 10 kHz to 62.5 MHz. The PFD's inner gates and the divider stages before the last are left out. The jitter is estimated at slow alone, where its limit is set.

Each harmonic of the VCO's sensitivity reads the device noise at its own multiple of the carrier, so noise reaching the common source is weighted at 2f0, where its sensitivity sits. The sensitivity to steady current comes from runs with ±100 µA into each node, read from 20 to 24 ns, when the frequency has settled. Slow noise is weighted by the whole sensitivity over the cycle, its varying part signed from a third weighted output, and each source's dc-weighted transfer is taken to keep its sign over the cycle. Harmonics above the fifth are left out. The tail filter's benefit compares the core with the same core with its filter coil shorted and its filter capacitor removed with every wiring capacitor on tf.

The reference spur is taken from the 125 MHz component of vctrl in the pump bench, with the PFD, pump, filter, preset and monitor in lock and vco_core on vctrl with its tail held off, and is turned into a spur with Kvco from the corner's own VCO runs.

## Layout

![The three drawn blocks at one scale](layout.png)

vco_core, the first cml_div2 and the charge pump are drawn, each by its own Magic script from the kit's device generators, and each is delivered with its GDS, its extracted netlist and a LEF abstract. The LEF gives the block's size, every port as a pin on its labelled metal, and the rest of each metal layer as one obstruction. The coils are not drawn, so their area is not included, and the other analog blocks are not drawn, so the area of kuslo_pll as a whole is not known.

| Block | Size, µm | Area, µm² | Run |
|---|---|---|---|
| vco_core | 216.8 × 302.5 | 65,599 | lvs of the kuslo_vco configuration |
| cml_div2 | 30.0 × 78.4 | 2,352 | lvs of the kuslo_divider configuration |
| charge_pump | 168.0 × 82.3 | 13,820 | lvs of the kuslo_pump configuration |

vco_core is laid out as a mirror about the tank's differential axis, with the tank and the pair at the top, the bank and varactors beside them, the tail and its gate-filter resistor and preset switch in the middle, and the MIM array of the tail filter and the four varactor taps at the bottom, with the tail gate's MOS capacitors under the filter row. Each bank switch's gate RC (its resistor across the axis, its MIM above the switch) sits on the axis with the bank. The vss port is a label on the metal3 vss line at (3.6, 251.5) µm, clear of the MIMs, so a via3 from above can reach it.

cml_div2 has its master and slave latches on one axis on either side of the vdd rail, every pair and load mirrored about it, and each clock input brought from its coupling MIM to the clock gates by a trunk that mirrors the other. The charge pump has its sink and source copies and both cascodes in four rows, each with the reference device in the middle of its four copies and a shorted dummy at each end, and its seven MIMs in one column beside them.

The kit's KLayout deck and Magic's full rules find no error in cml_div2 and charge_pump, and in vco_core KLayout finds none and Magic only the licon.16 error of the kit's own varactor (see the open items). LVS matches every block. Every current path, traced from each port label to the device columns, holds its current within the kit's technology-LEF ratings derated to 110 °C (tests/test_current_density.py), with a 3 × 3 via4 array where tf comes down from the filter coil into vco_core. kuslo_ctrl is placed and routed by the OpenROAD flow in a core of 31,881 µm² with 1,758 cells, taps included (flow bench).

## Unmet and open items

Every other row of the specification and of the project's own configuration is met at each corner where it is held. These items are not met or stay open.

| Item | Requirement | Best figure | State |
|---|---|---|---|
| VCO figure of merit | the core's Leeson ceiling with every band just under the 1.95 V stress, about 185.8 dB at typ and 184.7 dB at slow | 182.5, 178.6 and 186.0 dB at typ, slow and fast against the ceilings of today's swing, 183.6, 179.9 and 187.8 dB (vco bench, CI run, tuning network counted) | reported, needs the amplitude calibration |
| Pair Vgs over the whole tuning sweep (reported) | at most 1.95 V | 1.79, 1.55 and 2.19 V at typ, slow and fast, over it at fast in band 0 at vdd - 0.4 V, which calibration visits only while it searches (vco bench, CI run) | reported, needs the amplitude calibration |
| Tuning network noise (aim) | 3 dB under the pair's part at 1 MHz at typ | 2.8 dB (-127.0 against -124.1 dBc/Hz, vco bench, CI run); 3.7 dB before the pair grew to twelve fingers | open after three recorded attempts (design notes) |
| Random jitter (aim) | 0.25 ps at slow | 0.338 ps (model bench, CI run), the pump and its bias 78% of the variance | open after three recorded attempts (design notes) |
| Magic DRC of vco_core | no error | 104 licon.16 errors, one on every varactor finger, and nothing else | open as a tool limit, because the kit's own varactor generator gives the same error. The KLayout deck has no licon.16 or varactor rule |
