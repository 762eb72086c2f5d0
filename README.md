# Kuslo

Kuslo is a 4.000 GHz integer-N charge-pump PLL on SKY130 that clocks the time-interleaved pipelined ADC of a receiver SoC. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 110 °C, locks to a 125 MHz reference with N = 32, and drives the ADC clock divider through a CML buffer. The oscillator is an NMOS cross-coupled LC VCO with the tail noise filter of Hegazi, Sjöland and Abidi ("A Filtering Technique to Lower LC Oscillator Phase Noise", Section IV): a 12 pF MIM shunts the tail source near 2f0, and a filter coil resonates at 8 GHz with the common-source node.

Every block is a hand-written SPICE subcircuit on the kit's devices, one file a cell in `cells/`, with the reason for each size beside the device. `cells/kuslo_pll.spice` wires them into the top level.

```
 ref_in ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► vco_core + tank_coil ──► cml_buffer ──► clk_out_p/n
             ▲  │ late flags     ▲              ▲ preset      │       filter_coil
             │  ▼                │ vbn          │             ▼
             │ (control logic) ◄─┴── bias ◄─ ibias   vctrl_monitor   cml_div2 ─► cml_div2 ─► cml_to_cmos ─► tspc_div2 x3
             └──────────────────────────── div_clk 125 MHz ◄─────────────────────────────────────────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 125 MHz CMOS reference |
| ibias | input | 10 µA from the SoC's bias generator, feeds the VCO tail |
| pll_en | input | enables the bias and so every block |
| preset | input | holds vctrl and C1 at vdd/2 with the pump steered off |
| band0 to band3 | input | bank code, 0 is the highest frequency |
| clk_out_p, clk_out_n | output | 4 GHz CML clock to the ADC clock divider |
| div_clk | output | 125 MHz CMOS divided clock |
| up_late, dn_late | output | phase-window flags of the last reference cycle |
| vctrl_high, vctrl_low | output | vctrl outside its working window |

The control logic (start-up sequencer, band search, lock detection and registers) is not written yet. The transistor loop is run with its band code and preset driven by the bench.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads. The vco, loop, pfd and preset figures are from the CI run of `signoff run` (all three corners), and the others from single `signoff sim` runs. Nothing is extracted yet, and no figure comes from a model.

| Figure | typ | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, GHz | 3.650 | 3.467 | 3.862 | at most 3.90 | vco bench |
| Highest frequency, GHz | 4.483 | 4.255 | 4.727 | at least 4.10 | vco bench |
| Smallest band overlap, MHz | 78.0 | 52.5 | 93.0 | at least 1 | vco bench |
| Kvco at 4.000 GHz, MHz/V | 213 | 134 | 154 | (190 ±20% planned) | vco bench |
| Differential amplitude, V | 0.82 | 0.84 | 0.84 | (1.0 planned) | vco bench |
| VCO tail current, mA | 3.22 | 3.27 | 3.10 | (3.5 planned) | vco bench |
| VCO core power, mW | 5.82 | 5.60 | 5.88 | at most 10 at slow | vco bench |
| Band kept, vctrl at 4.000 GHz, V | 7, 0.869 | 3, 0.757 | 12, 0.962 | | loop bench, own VCO runs |
| Lock error, last 32 cycles, ps | 15.8 | 9.4 | 21.3 | at most 50 | loop bench |
| PLL analog power in lock, mW | 16.0 | 13.2 | 19.2 | at most 36 at typ | loop bench |
| Preset error at the first count window, mV | 3.5 | 2.7 | 4.7 | at most 10 | preset bench |
| PFD reset pulse, ps | 272 | 396 | 175 | at least 150 | pfd bench |
| Pump up/down mismatch, 0.4 V to vdd - 0.4 V, % | 1.9 | 1.9 | 2.0 | (3 planned) | pump_match bench |
| Pump current, µA | 308 | 245 | 388 | (330 planned) | bias bench |
| Divider chain power at 4.0 GHz, mW | 5.0 | | | (6.1 planned) | divider bench |
| Buffer swing into a cml_div2 at 4.1 GHz, mV | 604 | | | (300 planned) | buffer bench |

The transistor loop starts 1 ns early at the PFD in the band and at the control voltage where its own VCO runs find 4.000 GHz, and runs 1.2 µs on the whole transistor deck (gear at 5 ps). `doc/lock_transient.png` shows the typ run. The VCO figures use trap at 5 ps.

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Use

`signoff` is a tool the project needs: it runs the benches at each corner and judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine with the tools in place:

```
make test       # pytest on the measurement code
make signoff    # signoff run signoff/kuslo.toml
```

`make sim BENCH=loop CORNER=typ` runs one bench at one corner, and `make plots` redraws the PNGs in `doc/` from the last such runs. `make loop-slice` times 100 ns of the transistor loop, `make loop-second-state` starts the loop from a second divider state, and `make dead-vco` runs the loop bench on a copy with the VCO tail cut, which must fail. CI (`.ci/run`) installs the Python packages, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the pending list and the CPU time of each bench.

## Documents

- `doc/design_notes.md`: how the loop was closed, and each design failure with its cause and fix.
- `doc/design_review.rst`: the plan review's findings and the test or run that covers each.
- `doc/tuning_curves.png` and `doc/lock_transient.png`: tuning curves and the lock transient, each titled with the run that made it.
