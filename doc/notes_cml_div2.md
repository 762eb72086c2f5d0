# Drawn cml_div2

The first CML divide-by-2 is drawn by layout/cml_div2.tcl from the kit's generators, in the same way as the VCO core. The two latches share one vertical axis, with the master above the vdd rail and the slave below it. Each latch is drawn outwards from the rail in this order: its loads, its data and hold row, its clock row, its tail and then its vss rail. Every pair is mirrored about the axis. In the master row the data pair is inner and the hold pair outer, and in the slave row the order is reversed. As a result the left clock device of each latch (M5, M16, both on ckp) sits under the inner pair and joins its sources on metal3. The right clock device (M6, M15, both on ckn) reaches the outer pair over a metal4 bar. ckp therefore stays on the left and ckn on the right. Each clock input runs from its coupling MIM down a metal3 trunk at the cell's edge to the two gates, and the right side is the mirror image of the left.

The two-finger pairs are drawn like the VCO core's pair. Each column carries via1 along its whole length. One side's columns continue past the diffusion into a metal3 plate, and the other side's columns continue into the opposite plate. The rings of neighbouring pairs coincide (2.1 um across, 8.5 um up), so one tie from the clock row's ring to the tail's ring reaches every pair. Each tail is drawn the same way, with the drains on a plate towards the clock pair and the sources on a wide vss plate up to the rail. The bias strips (rbp, rbn, rt, rb) are folded into four strips each, and they sit under the MIMs.

No device was resized. The schematic lost only its wire load estimate, and the extraction now stands in its place.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | rail at the centre |
| vss | metal3 | slave's rail, joined to the master's by metal4 on the left |
| vbn | metal4 | line on the right, to both tails' gates |
| inp, inn | metal4 | top plates of the coupling MIMs |
| outp, outn | metal4 | slave drain lines |

## Current density

Every path is held to the kit's LEF ratings at 110 C by tests/test_current_density.py. The divider routes are: vss to each tail at 0.6 mA, and outp and outn to the data and hold pairs at 0.6 mA each. All of them pass. The smallest margins are 1.89 on the via3 of the outp and outn lines and 2.27 on the via3 array where each vss rail meets the vss metal4 line. Note that the test holds each route only to its own gate group. The bottom rail next to the vss label carries both tails (1.2 mA), and its 1.2 um of metal3 is rated 3.9 mA.

## Testbench

benches/div2.sp drives the drawn stage from 50 Ohm sources at the tank's common mode (vdd), at 0.35 V a side (0.70 V differential peak), through the cell's own coupling MIMs. The stage is loaded by a second cml_div2, and the bias cell's schematic sets vbn as in benches/divider.sp. The input frequency steps from 2.0 GHz in 73 steps of 0.25 GHz. Each step runs 16 settling cycles and then counts rising edges over exactly 32 input cycles. A step passes when there are 32 input edges and 16 output edges, where an output edge is taken at +0.1 V differential. The figure is the last step that passed before the first one that failed. A wrong input count leaves the figure unprinted, so the row fails. For example, with the drive set to zero (`signoff sim ... --at amp=0`), the first step counted 104 input edges on numerical noise and the row was not measured.

## Results

These figures are from `signoff run signoff/kuslo_divider.toml` on the extracted layout (capacitance only). The run ended SIGNOFF PASS.

| Figure | typ | slow | fast |
|---|---|---|---|
| max_input_ghz (limit at least 5.5) | 10.25 | 7.75 | 13.25 |

| Figure | Value |
|---|---|
| cml_div2.area_um2 | 2352 |
| cml_div2.wiring_fF | 193.8 |

The same bench on the schematic at slow (`signoff sim ... --schematic`) reads 13.25 GHz, so the drawn wiring costs about 5.5 GHz at slow. The largest shares go to vss from vbn (15.6 fF), tm and ts (14.8 fF each), and ckp and ckn. ckp and ckn carry 18.36 and 18.32 fF in total. They differ in where that load goes, because the vss line runs beside the ckp trunk (11.4 fF to vss) and the vbn line runs beside the ckn trunk (8.8 fF to vss and 2.3 fF to vbn).

The mismatch rows and the crossings of the corner ranges were not run. The other configurations (kuslo, kuslo_vco) were not rerun with the new schematic, which has no wire load estimate.

## Failures on the way

- After a vertical flip, `place` keeps the generator's box names. The slave's load stack therefore landed on the vdd head and shorted vdd to outp and outn. The stack now always goes on the generator's top head.
- The 0.26 um stacks on the rbp and rbn heads were too small for a via2 cut, so the strips floated. The heads are now extended on metal1 to a 0.5 um stack.
- The tail's generator ring is bare li, unlike the pairs' rings, which are drawn with metal1. Its via1 tie landed on nothing, so the substrate came out as a net of its own. Both joints to the tail's ring now land on mcon.
- Labels over subcell metal only (mp, mn, inp, inn) were moved to space by Magic. They now sit on shapes drawn in the top cell.
- The first plate joins were 3.9 um wide, so Magic and KLayout took them as wide metal3 (met3.3d, m3.3cd) and asked for 0.4 um of spacing across the 0.3 um gaps. The plates are now joined by 0.3 um bridges at most 2.5 um long, so no part of the metal3 is 3 um wide in both directions.
- The metal4 pads of the slave's load stacks were 0.16 um from the vss and vbn lines (met4.2). The lines moved out to 6.3 um, and the trunks to 7.3 um so that rb's vss stack keeps 0.3 um to the ckp trunk.
- Each rail met the vss metal4 line through only two via3 cuts, which are rated 0.45 mA against 0.6 mA. That joint is now a 1.4 um array of six cuts.
- The tail was first drawn with straps over 0.8 um of its 6 um columns. The current check then found a section at the strap's edge that carried current on li alone. The tail is now drawn like the pairs, with via1 along every column.
- The first frequency grid stopped at 12 GHz, and every step passed at fast, so the fast figure only gave the top of the grid. The grid now runs to 20 GHz.
