# Design notes

These notes keep the order in which the loop was closed, and each failure met on the way with its cause and fix. Figures name the bench and corner that made them, and every one of them comes from the schematic (no block is drawn yet).

## Closing the loop

We closed the loop first around the real bias, PFD, pump and filter with a behavioural VCO and divide-by-32 (benches/dev_loop.sp, a development deck that is not part of sign-off). The VCO is an excess-phase integrator with 190 MHz/V. Started 1 ns early at the lock voltage, the loop settled in about 1 µs to a static error of +12 ps at typ (dev_loop bench), and vctrl dipped from 0.90 V to 0.53 V on the first cycles before it returned.

Then each block was swapped for its transistors. The VCO with its real divider and buffer loads was measured alone (the vco bench), the divider chain with the real bias (benches/divider.sp) and the buffer into a cml_div2 (benches/buffer.sp). The whole transistor loop (the loop bench) came last.

## Failures and fixes

| Block | Failure | Cause | Fix |
|---|---|---|---|
| all | A size written after a device line changed the device | ngspice does not read `*` after a device as a comment, so `w=5` in the note was taken as a parameter | Notes beside devices start with `$` |
| all | Devices with nf > 1 gave 15% to 5x wrong current, or a fatal `u0` error | The kit's models need `set ngbehavior=hsa`, which is read from .spiceinit before the deck | Every run folder gets a .spiceinit with hsa (benches/.spiceinit for hand runs, kuslo/spice.py for the scripted benches) |
| all | The fast corner's operating point printed "singular matrix" at the varactor's inner node and then converged | Source stepping passes through a singular point of the varactor model at -40 °C | A singular matrix that the run recovers from is not treated as fatal; a run that does not recover still fails on "timestep too small" or an interrupted simulation |
| vco_core | Tank resistance fell to 324 Ω differential | cap_var_lvt w=20 l=1 has a Q of about 1 at 4 GHz | Short fingers (w=2 l=0.5, vm=14) |
| vco_core | Some trap runs at 5 ps stopped with "cosh out of range" | The varactor's inner node has no capacitance of its own and a 0.7 ps series RC, so trapezoidal steps can ring there | Not fixed in the model. All runs of the vco and loop benches at 5 ps completed at the three corners after the fix above; a run that stops fails its bench |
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
| loop bench | The first transistor loop run pulled vctrl to 0.05 V in its first 9 ns | The PFD's flip-flops are dynamic, and the operating point with div_clk high left dn asserted until the first reference edge | The divider starts with div_clk low (state 15) and the PFD's arm and output nodes are set clear by .ic |
| loop bench | The secant search for the 4.000 GHz control voltage wandered | Each step used the two newest points, which straddled a bend of the C-V | Each step uses the two points nearest the target |

## Open items

- Icp·R moves -8.0% at slow and +6.2% at fast (benches/bias.sp), against ±5% in the budget. The supply alone takes ±5%, and the pump's ratio to the bias unit adds the rest because the sink runs near 0.25 V of drain while the unit diode sits at 0.86 V. A cascoded unit reference in the bias is the likely fix.
- The VCO tail runs at 3.1 to 3.3 mA in the vco bench (3.5 mA planned), and the amplitude is 0.82 to 0.84 V differential against 1.0 V. The phase-noise estimate will say whether this must be raised.
- The pump and bias were sized in hand runs without hsa. Under hsa, which every bench now uses, Icp is 308 µA at typ (330 µA planned, benches/bias.sp), so the loop gain is 7% low.
- The monitor thresholds are vdd/4 and 3 vdd/4 from a resistor divider, which is 0.45 V and vdd - 0.45 V at 1.8 V only. At 1.71 V they sit 22 mV away from the planned points. The up/up_b skew reaches 17.6 ps at ss, 1.71 V and -40 °C (one in-phase PFD run).
- Kvco at 4.000 GHz is 134 MHz/V at slow and 154 MHz/V at fast (213 MHz/V at typ), against 190 MHz/V ±20%. The steep part of the C-V moves below vmid at slow. The model bench will judge the bandwidth this leaves.
