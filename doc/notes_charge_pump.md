# Charge pump layout notes

## Layout

The charge pump is drawn by layout/charge_pump.tcl from the kit's device generators, the same way as the VCO core. Every device keeps its own guard ring. The four matched rows (sink copies, sink cascodes, source cascodes, source copies) hold the reference device in the middle of its four copies, with a shorted dummy of the same cell at each end. The rings of a matched row overlap on their shared bars, every device in a row has the same orientation, and every drain column leaves on the same metal2 strip to the same track height. Each dummy has its columns, gate pads and ring tied to the rail in metal1.

The rows are stacked from vss to vdd: sink copies, sink cascodes, the switch and transmission-gate nfets, the replica amplifier's nfets, its pfets, the switch and transmission-gate pfets, source cascodes and source copies. Every terminal leaves its row on a metal2 strip to a metal3 track in the channel above or below. Each channel is split, so that the row below only reaches its lower tracks and the row above only its upper ones, and a net with tracks in several places is joined on a metal4 riser at the left. The seven MIMs stand in one column at the right, fed from metal4 risers. The script checks every pair of metal2 strips for spacing as it draws them.

The l = 0.15 um devices are drawn with a gate-to-contact distance of 0.2 um in place of the kit's 0.145 um, so that each column can carry its own metal2 strip. No device was resized.

## Results

All figures come from `signoff run signoff/kuslo_pump.toml` (SIGNOFF PASS), which simulates the extracted layout with the bias cell as a schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| pumpcell.mismatch_pct (at most 3 %) | 2.110 | 2.119 | 2.150 |

| Figure | Value |
|---|---|
| charge_pump.area_um2 | 25,906 um² (134.8 x 192.2 um) |
| charge_pump.wiring_fF | 1,681.7 fF |

For comparison, `signoff sim signoff/kuslo.toml pump_match --corner typ` on the schematic gives pump_mismatch_pct = 2.1102. The match bench is a DC sweep and the extraction keeps capacitance only, so the drawn pump reads the same as the schematic. Device mismatch is not simulated (signoff notes it), and neither is a transient with the wiring capacitance in this configuration.

The current paths to vss, vdd, vctrl, sink_c and source_c are held to 1.32 mA at 110 C by tests/test_current_density.py. The narrowest margin is 1.12 times, on the 0.56 um metal2 strips of the switch columns.

## Failures on the way

- An extraction left the gates of XMP3 and XMP4 unlabelled. The generator alternates the gate contacts of short fingers, and the lower pad row that the gate lead lands on was not joined to the fingers of the upper row. Both metal1 pad bars are now tied together beside every device.
- KLayout and Magic found poly.2 in the wide pfets, where the fingers stop 0.03 um short of the upper poly bar. The bar is drawn down over the finger ends in the pfets only, because on the nfets the same bar broke poly.4 (0.075 um to diffusion).
- capm.2b and capm.11: a top-plate strap ended 1.1 um from its MIM's plate. The strap now climbs to metal4 2.2 um from the plate.
- mcon.2: the matched rows' ring ties were drawn once along the row and again for each device, with two cut grids over one bar. One tie now runs along the row.
- met1.6: the lone gate pads of the 0.35 um cascodes and of the dummies were under the metal1 area. Every matched device now gets a bar over both pad rows.
- via2.5 and via2.4a: the via2 at a track's end had 0.025 um of metal3 past it, and the metal2 strip ran only 0.03 um past the via2. Tracks now run 0.3 um past their last via, and the via2 stops 0.15 um inside the track.
- The current-density test found a 0.33 um metal2 strip above a switch column carrying 0.66 mA (rated 0.436 mA). The strips of vctrl, dummy, sink_c and source_c widen to 0.56 um on the half they leave by, where their neighbours narrow to 0.33 um.
- The first DRC-clean floorplan had the switch, transmission-gate and amplifier devices in two long rows and measured 34,836 um². Four shorter rows and risers that share a lane where their spans allow brought it to 25,906 um². The MIMs' own area is 3,960 um² of this, so the routing channels rather than the MIMs set the size.
- After that change a MIM strap ran 0.26 um from a feed track (met3.2). The straps now step clear of the feed tracks and of each other.
- A vctrl sweep that stopped early would still have printed a mismatch from the points it reached. The bench now prints the figure only after all 21 points.

## Not run

The full `make test` and the other configurations were not run. Of the tests, tests/test_current_density.py, tests/test_layout.py, tests/test_extract.py and tests/test_cells.py were run and pass. `make layout` and `make extract` were run with BLOCKS="vco_core charge_pump".
