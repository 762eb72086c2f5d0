* small cell with MOS capacitors and a two-finger switch for the junction tests
.subckt gate_cap vss g a b
xcap0 vss g vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xcap1 vss g vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xswitch a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
.ends gate_cap
