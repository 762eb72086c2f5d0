# vco_core layout from the kit's device generators

source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain vco_core*.mag vco_core.gds vco_core.lef] { file delete $old }
drc off

# generated devices
# The pair has no generator gate contacts, so its drain columns run on below the diffusion and its
# source columns above it, long enough for the via1 and via2 cuts of the whole tail current at
# 110 C. The gate is contacted on a poly bar under the fingers at every source column. The via2
# are painted without the cut margin, which would close the 0.15 um gaps between the columns.
set pair_nf 12
make vco_core_pair nfet_01v8 [list w 3 l 0.15 nf $pair_nf min_allc 0 topc 0 botc 0 set_y_to_guard 2.12 \
    viagb 100 viagt 100 viagl 100 viagr 100]
lassign [extent ndiffc] x1 - x2 -
set pitch [expr {($x2 - $x1 - 0.17) / $pair_nf}]
rect poly [expr {$x1 - 0.08}] -1.965 [expr {$x2 + 0.08}] -1.6
for {set k 0} {$k <= $pair_nf} {incr k} {
    set x [expr {$x1 + 0.085 + $k * $pitch}]
    if {$k % 2} {
        cut via1 [expr {$x - 0.13}] -2.85 [expr {$x + 0.13}] 1.45
        rect via2 [expr {$x - 0.14}] -2.8 [expr {$x + 0.14}] -0.2
        continue
    }
    cut via1 [expr {$x - 0.13}] -1.45 [expr {$x + 0.13}] 2.85
    rect via2 [expr {$x - 0.14}] 0.2 [expr {$x + 0.14}] 2.8
    rect locali [expr {$x - 0.165}] -1.885 [expr {$x + 0.165}] -1.715
    rect polycont [expr {$x - 0.085}] -1.885 [expr {$x + 0.085}] -1.715
    tie [expr {$x - 0.085}] -1.885 [expr {$x + 0.085}] -1.715
    rect metal1 [expr {$x - 0.145}] -3.05 [expr {$x + 0.145}] -1.655
}
rect metal1 [expr {$x1 - 0.06}] -3.45 [expr {$x2 + 0.06}] -3.05
lassign [extent psubdiffcont] r1 r2 r3 r4
# the ring's metal1 is filled out at the corners, where the generator leaves slivers
foreach {a b c d} [list $r1 $r2 [expr {$r1 + 0.17}] $r4 [expr {$r3 - 0.17}] $r2 $r3 $r4 $r1 $r2 $r3 [expr {$r2 + 0.17}] $r1 [expr {$r4 - 0.17}] $r3 $r4] {
    rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
}
# At twelve fingers the generator's ring puts a top or bottom row cut 0.165 um from the side
# column's last cut (mcon.2); that cut is taken out at each corner.
lassign [extent viali] m1 m2 m3 m4
foreach {a b} [list [expr {$m3 - 0.38}] [expr {$m4 - 0.17}] [expr {$m1 + 0.21}] [expr {$m4 - 0.17}] \
        [expr {$m3 - 0.38}] $m2 [expr {$m1 + 0.21}] $m2] {
    at $a $b [expr {$a + 0.17}] [expr {$b + 0.17}]
    erase viali
    paint locali
    paint metal1
}
rect metal3 [expr {$r1 - 0.18}] -2.95 [expr {$r3 + 0.18}] -0.15
rect metal3 [expr {$r1 - 0.18}] 0.15 [expr {$r3 + 0.18}] 2.95
set pair [dict create cell vco_core_pair boxes [dict create ring [list $r1 $r2 $r3 $r4]]]

foreach bit {0 1 2 3} {
    set switch($bit) [transistor vco_core_switch$bit nfet_01v8 [list w 3 l 0.15 nf [expr {4 << $bit}]]]
}
set tail [transistor vco_core_tail nfet_01v8 {w 2 l 1 nf 26 botc 0}]
set gate_cap [transistor vco_core_gate_cap nfet_01v8 {w 10 l 10 nf 6}]
set preset_switch [transistor vco_core_preset nfet_01v8 {w 8 l 0.15 nf 1 botc 0}]
set invp [transistor vco_core_invp pfet_01v8 {w 1 l 0.15 nf 1 botc 0}]
set invn [transistor vco_core_invn nfet_01v8 {w 0.5 l 0.15 nf 1 botc 0}]

# The finger wells are lengthened to cover the gate poly by 0.15 um (varac.5), which the
# generator's wells miss at the contact heads. The guard ring is moved out 0.1 um, so that its
# p-tap stays 0.13 um from them.
make vco_core_varactor cap_var_lvt {w 2 l 0.5 nf 13 set_y_to_guard 0.4}
set varactor [dict create cell vco_core_varactor nf 13 boxes [dict create \
    pads [extent polycont -300 0.01 300 300] wells [extent nsubdiffcont] ring [extent psubdiffcont]]]
lassign [dict get $varactor boxes wells] a - c -
for {set k 0} {$k < 13} {incr k} {
    set x [expr {$a + 0.675 + $k * ($c - $a - 1.35) / 12.0}]
    rect nwell [expr {$x - 0.915}] -1.59 [expr {$x + 0.915}] 1.59
}

# Each 49 um bank bias resistor is drawn as five 9.8 um strips in series.
set bias [resistor vco_core_bias 9.8 5]
set branch_res(2) [resistor vco_core_branch_low 2.35]
set branch_res(1) [resistor vco_core_branch_high 9.1]
set branch_res(3) $branch_res(2)
set branch_res(4) $branch_res(1)
set tap_filter [resistor vco_core_tap_filter 50.2 20]
set tail_res [resistor vco_core_tail_res 39 5]
foreach {name l} {0 67.8 1 38.8 4 9.7} { set ladder($name) [resistor vco_core_ladder$name $l] }
set ladder(2) $ladder(1)
set ladder(3) $ladder(1)

set unit [capacitor vco_core_mim_unit 32 32]
set fixed_cap [capacitor vco_core_mim_fixed 9.43 9.43]
set coupling_cap [capacitor vco_core_mim_coupling 10.77 10.77]
foreach bit {0 1 2 3} size {4.47 6.32 8.94 12.6} { set bank_cap($bit) [capacitor vco_core_mim_bank$bit $size $size] }
foreach bit {0 1 2 3} {w l} {5.3 5.3 7.5 7.5 12 9.4 15.5 14.5} { set switch_cap($bit) [capacitor vco_core_mim_switch$bit $w $l] }
set switch_res [resistor vco_core_switch_res 10]

load vco_core

# floorplan in um, with the tank's axis at x = 0 and outp on the left
set base 194.0
foreach bit {0 1 2 3} { set row($bit) [expr {$base + 8 + 16 * $bit}] }
set fixed_y 265.0
set outn_y 272.5
set outp_y 274.5
set pair_y 280.0
set bus_u {27.0 30.0}
set vss_u {89.5 91.5}
set vctrl_u {93.0 93.6}
foreach tap {4 3 2 1} u {95.0 98.2 101.4 104.6} { set line($tap) $u }
set columns {-69.72 -34.86 0.0 34.86 69.72}
set array_rows {134.4 100.8 67.2 33.6 0.0}
set ladder_x 110.0

# tank buses and rails
foreach s {-1 1} { rect metal4 [expr {$s * [lindex $bus_u 0]}] 195.0 [expr {$s * [lindex $bus_u 1]}] 281.5 }
rect metal3 -8.7 190.0 -8.1 [expr {$row(3) - 7.85}]
rect metal3 1.6 185.0 5.6 262.0
rect metal3 1.6 262.0 2.8 278.0

# cross-coupled pair
# Drains leave outwards on metal3 to the tank buses, sources inwards to cs. Each half keeps its
# inner edge where the eight-finger pair had it and grows outwards.
set pair_grow [expr {($pair_nf - 8) * $pitch}]
foreach s {-1 1} wire [list $outn_y $outp_y] {
    set x [expr {$s * (6.0 + $pair_grow / 2.0)}]
    set dev [place $pair $x $pair_y]
    rect metal3 [expr {$s * 3.245}] [expr {$pair_y - 2.95}] [expr {$s * 30.0}] [expr {$pair_y - 0.15}]
    cut via3 [expr {$s * 27.1}] [expr {$pair_y - 2.75}] [expr {$s * 29.9}] [expr {$pair_y - 0.35}]

    # gate down to the other side's tank wire
    cut via1 [expr {$x - 0.13}] [expr {$pair_y - 3.415}] [expr {$x + 0.13}] [expr {$pair_y - 3.085}]
    rect metal2 [expr {$x - 0.165}] [expr {$pair_y - 4.7}] [expr {$x + 0.165}] [expr {$pair_y - 3.05}]
    stack 2 3 $x [expr {$pair_y - 4.45}]
    rect metal3 [expr {$x - 0.25}] [expr {$wire - 0.3}] [expr {$x + 0.25}] [expr {$pair_y - 4.2}]
    stack 3 4 $x $wire
}
rect metal3 [expr {-8.755 - $pair_grow}] [expr {$pair_y + 0.15}] [expr {8.755 + $pair_grow}] [expr {$pair_y + 2.95}]
pin cs metal3 0.0 [expr {$pair_y + 1.55}] 5

# guard rings to vss
rect metal1 -3.5 [expr {$pair_y - 2.5}] 3.5 [expr {$pair_y - 2.1}]
stack 1 3 2.2 [expr {$pair_y - 2.3}]

# fixed tank capacitance, each bottom plate across to the other side's bus
foreach s {-1 1} wire [list $outn_y $outp_y] {
    set cap [mim $fixed_cap [expr {$s < 0 ? 0 : "h"}] [expr {$s < 0 ? "min" : "max"}] [expr {$s * 27.7}] $fixed_y]
    set u [expr {abs([lindex [dict get $cap capm] [expr {$s < 0 ? 2 : 0}]]) - 1.5}]
    set x1 [expr {$s * $u}]
    set x2 [expr {$s * ($u - 0.6)}]
    rect metal3 $x1 [expr {[lindex [dict get $cap plate] 3] - 0.3}] $x2 [expr {$wire + 0.3}]
    stack 3 4 [expr {($x1 + $x2) / 2.0}] $wire
    rect metal4 [expr {$s * ($u - 0.52)}] [expr {$wire - 0.5}] [expr {-$s * 28.5}] [expr {$wire + 0.5}]
}

# switched bank
proc bank_bit {bit} {
    global row switch bank_cap switch_cap switch_res bias invp invn
    set y $row($bit)
    set device [place $switch($bit) 0.0 $y v]
    set right [expr {[center_x [dict get $device s[dict get $device nf]]] + 0.13}]
    strap $device 0 [expr {$y + 0.15}] [expr {$y + 1.4}] -12.95 $right
    strap $device 1 [expr {$y - 1.4}] [expr {$y - 0.15}] [expr {-$right}] 12.95
    gate $device
    set top [ring_top $device 0.8 1.4]
    rect metal1 0.74 [expr {$top - 0.115}] 2.45 [expr {$top + 0.115}]
    stack 1 3 2.2 $top 0.3

    foreach s {-1 1} {
        set strap_y [expr {$s < 0 ? $y + 0.775 : $y - 0.775}]
        set cap [mim $bank_cap($bit) [expr {$s < 0 ? 0 : "h"}] [expr {$s < 0 ? "min" : "max"}] [expr {$s * 27.7}] $y]
        set inner [lindex [dict get $cap plate] [expr {$s < 0 ? 2 : 0}]]
        rect metal3 [expr {$s * 12.0}] [expr {$strap_y - 0.625}] [expr {$inner + $s * 0.3}] [expr {$strap_y + 0.625}]
        cut via2 [expr {$s * 12.05}] [expr {$strap_y - 0.575}] [expr {$s * 12.95}] [expr {$strap_y + 0.575}]
        net [expr {$s < 0 ? "bankp$bit" : "bankn$bit"}] metal3 [expr {$s * 12.5}] $strap_y

        # bias resistor in five strips
        set res [place $bias [expr {$s * 11.2}] $y [expr {$s < 0 ? 0 : "h"}]]
        foreach k {0 1 2 3} {
            set end [expr {$k % 2 ? "top" : "bottom"}]
            lassign [dict get $res $end$k] a b c d
            lassign [dict get $res $end[expr {$k + 1}]] e - g -
            rect metal1 [expr {min($a, $e) + 0.005}] $b [expr {max($c, $g) - 0.005}] $d
        }
        lassign [dict get $res top0] a b c d
        cut via1 $a $b $c $d
        rect metal2 $a [expr {$strap_y - 0.625}] $c $d
        lassign [dict get $res bottom4] a b c d
        cut via1 $a $b $c $d
        rect metal2 $a [expr {$y - 7.15}] $c $d
    }

    # inverter
    # Its supply stubs land outside the MIM above, because no via2 may sit under capm.
    set y_inverter [expr {$y - 7.0}]
    set y_port [expr {$y - 5.25}]
    set p [place $invp -2.2 $y_inverter]
    set n [place $invn 2.2 $y_inverter]
    foreach dev [list $p $n] source {s0 s1} rail {-8.4 7.4} {
        lassign [dict get $dev $source] a - c -
        set x [center_x [dict get $dev $source]]
        set ring_y [ring_bottom $dev [expr {$x - 0.2}] [expr {$x + 0.2}]]
        rect metal1 $a $ring_y $c $y_inverter
        stack 1 2 $x $ring_y
        rect metal2 [expr {min($x, $rail) - 0.25}] [expr {$ring_y - 0.25}] [expr {max($x, $rail) + 0.25}] [expr {$ring_y + 0.25}]
        stack 2 3 $rail $ring_y
        lassign [dict get $dev pads] a b c d
        rect metal1 $a $b $c [expr {$y_port + 0.15}]
    }
    rect metal3 5.6 [expr {[lindex [dict get $n ring] 1] - 0.215}] 7.7 [expr {[lindex [dict get $n ring] 1] + 0.385}]
    rect metal1 [lindex [dict get $p s1] 0] [expr {$y_inverter - 0.115}] [lindex [dict get $n s0] 2] [expr {$y_inverter + 0.115}]
    rect metal2 -9.67 [expr {$y_inverter - 0.15}] 9.67 [expr {$y_inverter + 0.15}]
    cut via1 -0.15 [expr {$y_inverter - 0.15}] 0.15 [expr {$y_inverter + 0.15}]
    net bitn$bit metal2 5.0 $y_inverter

    # gate resistor between the port and the switch's lower gate contacts
    set res [place $switch_res 0.0 [expr {$y - 3.9}] 90]
    lassign [dict get $res bottom0] a b c d
    rect metal1 $a [expr {$y_port - 0.15}] [expr {$a + 0.3}] $d
    rect metal1 $a [expr {$y_port - 0.15}] 2.345 [expr {$y_port + 0.15}]
    pin b$bit metal1 0.0 $y_port [expr {10 + $bit}]
    lassign [dict get $res top0] a b c d
    rect metal1 [expr {$c - 0.3}] $b $c [expr {$y - 2.6}]
    rect metal1 -0.15 [expr {$y - 2.9}] $c [expr {$y - 2.6}]
    rect metal1 -0.15 [expr {$y - 2.9}] 0.15 [expr {$y - 1.66}]
    net switchg$bit metal1 3.0 [expr {$y - 2.75}]

    # gate MIM above the switch, its top plate down to the upper gate contacts
    # The landing stays 1.34 um below capm, the spacing that capm keeps to unrelated metal3.
    rect metal1 -0.75 [expr {$y + 1.75}] -0.45 [expr {$y + 2.9}]
    stack 1 4 -0.6 [expr {$y + 2.9}]
    set info $switch_cap($bit)
    lassign [dict get $info boxes plate] a - c -
    lassign [dict get $info boxes capm] - b - -
    set cap [place $info [expr {-($a + $c) / 2.0}] [expr {$y + 4.6 - $b}]]
    rect metal4 -0.85 [expr {$y + 2.65}] -0.35 [expr {[lindex [dict get $cap capm] 1] + 0.5}]
}
foreach bit {0 1 2 3} { bank_bit $bit }

# varactor branches
proc branch {tap s} {
    global row coupling_cap varactor branch_res line vss_u vctrl_u
    set y $row([expr {$tap - 1}])
    set cap [mim $coupling_cap [expr {$s < 0 ? "h" : 0}] [expr {$s < 0 ? "max" : "min"}] [expr {$s * 29.3}] $y]
    set outer [lindex [dict get $cap plate] [expr {$s < 0 ? 0 : 2}]]
    rect metal3 [expr {$outer - $s * 0.3}] [expr {$y - 0.6}] [expr {$s * 43.3}] [expr {$y + 0.6}]
    cut via2 [expr {$s * 42.4}] [expr {$y - 0.5}] [expr {$s * 43.2}] [expr {$y + 0.5}]
    net [expr {$s < 0 ? "varp$tap" : "varn$tap"}] metal3 [expr {$s * 42.8}] $y

    set y_varactor [expr {$y + 3.5}]
    set device [place $varactor [expr {$s * 64.5}] $y_varactor [expr {$s < 0 ? 0 : "h"}]]
    lassign [dict get $device pads] a b c d
    rect metal1 [expr {min($a - 0.06, $s * 42.5)}] [expr {$b - 0.03}] [expr {max($c + 0.06, $s * 42.5)}] [expr {$d + 0.03}]
    cut via1 [expr {$s * 42.55}] [expr {$b - 0.045}] [expr {$s * 43.05}] [expr {$d + 0.045}]
    rect metal2 [expr {$s * 42.5}] [expr {$y - 3.8}] [expr {$s * 43.1}] [expr {$d + 0.045}]

    # wells to vctrl
    lassign [dict get $device wells] a - c -
    set pitch [expr {($c - $a - 1.35) / 12.0}]
    for {set k 0} {$k < 13} {incr k} {
        set x [expr {$a + 0.675 + $k * $pitch}]
        cut via1 [expr {$x - 0.5}] [expr {$y_varactor - 0.6}] [expr {$x + 0.5}] [expr {$y_varactor + 0.6}]
    }
    set vctrl [expr {$s * [lindex $vctrl_u 1]}]
    rect metal2 [expr {$s * 44.6}] [expr {$y_varactor - 0.6}] $vctrl [expr {$y_varactor + 0.6}]
    cut via2 [expr {$s * [lindex $vctrl_u 0]}] [expr {$y_varactor - 0.6}] $vctrl [expr {$y_varactor + 0.6}]

    # guard ring to vss
    set ring_y [expr {[lindex [dict get $device ring] 1] + 0.085}]
    tie [expr {$s * 82.0}] [expr {$ring_y - 0.085}] [expr {$s * 83.0}] [expr {$ring_y + 0.085}]
    cut via1 [expr {$s * 82.0}] [expr {$ring_y - 0.13}] [expr {$s * 83.0}] [expr {$ring_y + 0.13}]
    rect metal2 [expr {$s * 82.0}] [expr {$ring_y - 0.16}] [expr {$s * [lindex $vss_u 1]}] [expr {$ring_y + 0.16}]
    cut via2 [expr {$s * ([lindex $vss_u 0] + 0.1)}] [expr {$ring_y - 0.16}] [expr {$s * ([lindex $vss_u 1] - 0.1)}] [expr {$ring_y + 0.16}]

    # bias resistor to the tap line
    set y_resistor [expr {$y - 3.5}]
    set res [place $branch_res($tap) [expr {$s * 58.5}] $y_resistor [expr {$s < 0 ? 90 : 270}]]
    lassign [dict get $res top0] a b c d
    cut via1 $a [expr {$y_resistor - 0.13}] $c [expr {$y_resistor + 0.13}]
    rect metal2 [expr {$s * 42.5}] [expr {$y_resistor - 0.15}] [expr {$s < 0 ? $a : $c}] [expr {$y_resistor + 0.15}]
    lassign [dict get $res bottom0] a b c d
    cut via1 $a [expr {$y_resistor - 0.13}] $c [expr {$y_resistor + 0.13}]
    set u $line($tap)
    rect metal2 [expr {$s < 0 ? $c : $a}] [expr {$y_resistor - 0.15}] [expr {$s * ($u + 1.5)}] [expr {$y_resistor + 0.15}]
    rect metal2 [expr {$s * ($u + 0.1)}] [expr {$y_resistor - 0.7}] [expr {$s * ($u + 1.5)}] [expr {$y_resistor + 0.7}]
    stack 2 5 [expr {$s * ($u + 0.8)}] $y_resistor 1.3
}
foreach tap {1 2 3 4} { foreach s {-1 1} { branch $tap $s } }

# lines beside the tank
foreach s {-1 1} {
    rect metal3 [expr {$s * [lindex $vss_u 0]}] [expr {$s < 0 ? 140.0 : -16.2}] [expr {$s * [lindex $vss_u 1]}] 252.0
    rect metal3 [expr {$s * 86.5}] 140.0 [expr {$s * [lindex $vss_u 1]}] 141.5
    rect metal3 [expr {$s * [lindex $vctrl_u 0]}] 204.5 [expr {$s * [lindex $vctrl_u 1]}] 286.1
    cut via2 [expr {$s * [lindex $vctrl_u 0]}] 285.5 [expr {$s * [lindex $vctrl_u 1]}] 286.1
    foreach tap {4 3 2 1} array_row {1 2 3 4} {
        set u $line($tap)
        rect metal5 [expr {$s * $u}] [expr {[lindex $array_rows $array_row] - 1.62}] [expr {$s * ($u + 1.6)}] [expr {$row([expr {$tap - 1}]) - 2.6}]
    }
}
rect metal2 -93.6 285.5 93.6 286.1
pin vctrl metal2 0.0 285.8 7

# MIM array: filter row, then taps 4 to 1
foreach y $array_rows {
    foreach x $columns {
        set cap [place $unit $x $y]
        lassign [dict get $cap top] a b c d
        cut via4 [expr {$a + 0.5}] [expr {$y - 1.5}] [expr {$c - 0.5}] [expr {$y + 1.5}]
    }
    foreach x [lrange $columns 0 end-1] { rect metal3 [expr {$x + 16.93}] [expr {$y - 16.2}] [expr {$x + 17.93}] [expr {$y + 16.2}] }
}
foreach y [lrange $array_rows 1 end] { rect metal3 -86.65 [expr {$y + 16.2}] 86.65 [expr {$y + 17.4}] }
rect metal5 -86.0 [expr {[lindex $array_rows 0] - 1.62}] 84.8 [expr {[lindex $array_rows 0] + 1.62}]
pin tf metal5 0.0 [lindex $array_rows 0] 6
foreach tap {4 3 2 1} array_row {1 2 3 4} {
    set y [lindex $array_rows $array_row]
    set u [expr {$line($tap) + 1.6}]
    rect metal5 -$u [expr {$y - 1.62}] $u [expr {$y + 1.62}]
}

# tail: two columns of five rows about the axis, drains on the odd columns
# The tail current comes down the tf metal5 to one landing under the axis, climbs a metal3 trunk
# and leaves it on one metal3 stripe over each row's drain strap. The sources go up through the
# vss stripes between them, which join outer spines, a strap over the tail and the vss line.
set tail_rows {161.0 165.4 169.8 174.2 178.6}
set tail_x 21.0
set top [expr {[lindex $tail_rows end] + 0.85}]
rect metal3 -41.7 [expr {$top + 0.4}] 41.7 [expr {$top + 6.05}]
foreach s {-1 1} {
    rect metal3 [expr {$s * 2.6}] [expr {[lindex $tail_rows 0] - 3.25}] [expr {$s * 41.7}] [expr {$top + 6.05}]
    rect metal3 [expr {$s * 37.3}] 150.3 [expr {$s * 41.7}] [expr {[lindex $tail_rows 0] - 3.25}]
    foreach y $tail_rows {
        set dev [place $tail [expr {$s * $tail_x}] $y]
        set first [center_x [dict get $dev s1]]
        set last [center_x [dict get $dev s25]]
        set outer [center_x [dict get $dev s26]]
        strap $dev 1 [expr {$y + 0.05}] [expr {$y + 0.75}] [expr {$first - 0.13}] [expr {$last + 0.13}]
        strap $dev 0 [expr {$y - 1.06}] [expr {$y - 0.35}] [expr {-$outer - 0.13 + 2 * $s * $tail_x}] [expr {$outer + 0.13}]
        at [expr {$s * 2.2}] [expr {$y - 0.45}] [expr {$s * 37.4}] [expr {$y + 1.25}]
        erase metal3
        rect metal3 [expr {$s * 2.2}] [expr {$y - 0.05}] [expr {$s * 37.0}] [expr {$y + 0.85}]
        cut via2 $first [expr {$y + 0.23}] $last [expr {$y + 0.57}]
        cut via2 [expr {2 * $s * $tail_x - $outer}] [expr {$y - 0.87}] $outer [expr {$y - 0.53}]
        gate $dev [expr {$s < 0 ? -39.2 : 2.6}] [expr {$s < 0 ? -2.6 : 39.2}]
        foreach dx {-10.0 10.0} {
            set x [expr {$s * $tail_x + $dx}]
            set ring_y [ring_bottom $dev [expr {$x - 0.3}] [expr {$x + 0.3}]]
            stack 1 3 $x $ring_y
        }
    }
    rect metal1 [expr {$s * 2.6}] 121.5 [expr {$s * 3.0}] [expr {$top + 0.4}]
    rect metal1 [expr {$s * 38.8}] 161.5 [expr {$s * 39.2}] [expr {$top + 0.4}]
}
rect metal3 -2.2 151.9 2.2 $top
rect metal1 -3.0 149.3 3.0 149.7
net tailg metal1 2.8 150.0

# tf landing under the trunk: a 3 x 3 via4 array over a metal3 landing of the same size
cut via4 -2.3 151.8 2.3 156.4
cut via3 -2.2 151.9 2.2 156.3
rect metal5 -2.42 [expr {[lindex $array_rows 0] + 1.62}] 2.42 156.52

# sixth filter MIM
set cap [mim $unit h max 73.73 170.0]
lassign [dict get $cap top] a b c d
cut via4 [expr {$a + 0.5}] 156.0 [expr {$c - 0.5}] 158.5
rect metal5 2.42 151.68 [expr {$c - 0.38}] 158.62
rect metal3 54.0 150.3 60.0 [expr {[lindex [dict get $cap plate] 1] + 0.3}]

# tail gate capacitors under the filter row: gates on tailg, the rest on vss
foreach s {-1 1} {
    set riser [expr {$s * 68.6}]
    foreach y {127.3 141.3} {
        set dev [place $gate_cap [expr {$s * 36.0}] $y]
        gate $dev [expr {$s < 0 ? 1e9 : $s * 2.6}] [expr {$s < 0 ? $s * 2.6 : -1e9}]
        set last [center_x [dict get $dev [expr {$s < 0 ? "s5" : "s1"}]]]
        strap $dev 1 [expr {$y + 0.5}] [expr {$y + 1.2}] [expr {min($riser, $last) - 0.2}] [expr {max($riser, $last) + 0.2}]
        set first [center_x [dict get $dev [expr {$s < 0 ? "s6" : "s0"}]]]
        strap $dev 0 [expr {$y - 1.2}] [expr {$y - 0.5}] [expr {min($first, $riser) - 0.13}] [expr {max($first, $riser) + 0.2}]
        lassign [dict get $dev ring] r1 - r3 -
        set ring_x [expr {$s < 0 ? $r1 + 0.085 : $r3 - 0.085}]
        tie [expr {$ring_x - 0.085}] [expr {$y - 1.2}] [expr {$ring_x + 0.085}] [expr {$y - 0.5}]
        cut via1 [expr {$ring_x - 0.13}] [expr {$y - 1.2}] [expr {$ring_x + 0.13}] [expr {$y - 0.5}]
    }
    rect metal2 [expr {$riser - 0.2}] 121.5 [expr {$riser + 0.2}] 152.5
    rect metal3 [expr {$riser - 2.0}] 150.3 [expr {$riser + 2.0}] 152.6
    cut via2 [expr {$riser - 0.25}] 151.9 [expr {$riser + 0.25}] 152.5
}

# tail gate filter: five strips in series, and the preset switch across them
set res [place $tail_res -65.5 170.0 90]
foreach k {0 1 2 3} {
    set end [expr {$k % 2 ? "top" : "bottom"}]
    lassign [dict get $res $end$k] a b c d
    lassign [dict get $res $end[expr {$k + 1}]] - f - h
    rect metal1 $a [expr {min($b, $f) + 0.005}] $c [expr {max($d, $h) - 0.005}]
}
lassign [dict get $res top0] a b c d
rect metal1 $c $b -38.8 $d
lassign [dict get $res bottom4] a b c d
cut via1 $a $b $c $d
pin vb_tail metal1 [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] 8

set switch_x -84.0
set switch_y 160.5
set dev [place $preset_switch $switch_x $switch_y]
gate $dev -106.2
lassign [dict get $dev pads] - b - d
pin preset metal1 -106.0 [expr {($b + $d) / 2.0}] 9
lassign [dict get $dev s0] - b - d
set x [center_x [dict get $dev s0]]
cut via1 [expr {$x - 0.13}] [expr {$d - 0.35}] [expr {$x + 0.13}] $d
rect metal2 [expr {$x - 0.165}] [expr {$d - 0.385}] [expr {$x + 0.165}] 168.6
lassign [dict get $res bottom4] e f g h
rect metal2 $e [expr {$f - 0.035}] [expr {$x + 0.165}] 168.6
lassign [dict get $dev s1] a b c d
set x [center_x [dict get $dev s1]]
rect metal1 $a 161.7 $c $b
cut via1 [expr {$x - 0.13}] 161.75 [expr {$x + 0.13}] 162.15
rect metal2 $x 161.75 -38.85 162.15
cut via1 -39.13 161.75 -38.87 162.15
set ring_x [expr {[lindex [dict get $dev ring] 0] + 0.085}]
tie [expr {$ring_x - 0.085}] [expr {$switch_y - 0.4}] [expr {$ring_x + 0.085}] [expr {$switch_y + 0.2}]
cut via1 [expr {$ring_x - 0.13}] [expr {$switch_y - 0.4}] [expr {$ring_x + 0.13}] [expr {$switch_y + 0.2}]
rect metal2 -90.9 [expr {$switch_y - 0.4}] $ring_x [expr {$switch_y + 0.2}]
cut via2 -90.8 [expr {$switch_y - 0.4}] -90.2 [expr {$switch_y + 0.2}]

# varactor bias ladder
set tops {4 203.71 3 172.3 2 126.3 1 80.3 0 19.8}
foreach {name y} $tops { set rung($name) [place $ladder($name) $ladder_x $y] }
# Each ladder point runs down its own metal2 track to its tap's filter under the MIM array. The
# tracks are ordered so that no point's stub crosses another tap's track.
foreach tap {4 3 2 1} x {107.0 107.7 108.4 109.1} { set track($tap) $x }
foreach upper {4 3 2 1} lower {3 2 1 0} tap {4 3 2 1} {
    set y1 [lindex [dict get $rung($upper) bottom0] 1]
    set y2 [lindex [dict get $rung($lower) top0] 3]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$ladder_x - 0.125}] $y2 [expr {$ladder_x + 0.125}] $y1
    cut via1 [expr {$ladder_x - 0.15}] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
    rect metal2 $track($tap) [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
    set ladder_y($tap) $y
}

# tap filters under the tap rows: twenty strips each, both ends at the right
# The strips join at the left heads after even strips and at the right heads after odd ones.
foreach tap {1 2 3 4} array_row {4 3 2 1} {
    set y [lindex $array_rows $array_row]
    set res [place $tap_filter 55.0 $y 270]
    for {set k 0} {$k < 19} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        lassign [dict get $res $end$k] a b c d
        lassign [dict get $res $end[expr {$k + 1}]] e f g h
        rect metal1 [expr {min($a, $e)}] [expr {min($b, $f) + 0.005}] [expr {max($c, $g)}] [expr {max($d, $h) - 0.005}]
    }

    # ladder end to its track
    lassign [dict get $res bottom0] a b c d
    set y_ladder [expr {($b + $d) / 2.0}]
    cut via1 $a $b $c $d
    rect metal2 $a [expr {$y_ladder - 0.2}] [expr {$track($tap) + 0.3}] [expr {$y_ladder + 0.2}]
    rect metal2 $track($tap) [expr {min($y_ladder, $ladder_y($tap)) - 0.2}] [expr {$track($tap) + 0.3}] [expr {max($y_ladder, $ladder_y($tap)) + 0.2}]
    net lad$tap metal2 [expr {$track($tap) + 0.15}] [expr {($y_ladder + $ladder_y($tap)) / 2.0}]

    # tap end to its line
    lassign [dict get $res bottom19] a b c d
    set y_tap [expr {($b + $d) / 2.0}]
    cut via1 $a $b $c $d
    set u $line($tap)
    rect metal2 $a [expr {$y_tap - 0.2}] [expr {$u + 1.5}] [expr {$y_tap + 0.2}]
    rect metal2 [expr {$u + 0.1}] [expr {$y_tap - 0.7}] [expr {$u + 1.5}] [expr {$y_tap + 0.7}]
    stack 2 5 [expr {$u + 0.8}] $y_tap 1.3
    net varb$tap metal2 [expr {($c + $u) / 2.0}] $y_tap
}
lassign [dict get $rung(0) bottom0] a b c d
set y [expr {($b + $d) / 2.0}]
rect metal2 [lindex $vss_u 0] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
cut via1 [expr {$ladder_x - 0.15}] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
cut via2 [expr {[lindex $vss_u 0] + 0.1}] [expr {$y - 0.2}] [expr {[lindex $vss_u 1] - 0.1}] [expr {$y + 0.2}]

# vdd feed
rect metal4 -8.7 190.0 [expr {$ladder_x + 0.3}] 191.5
cut via3 -8.65 190.1 -8.15 191.4
lassign [dict get $rung(4) top0] a b c d
rect metal4 [expr {$ladder_x - 0.3}] 190.0 [expr {$ladder_x + 0.3}] $d
stack 1 4 $ladder_x [expr {$d - 0.3}]
pin vdd metal4 50.0 190.75 1

# port labels
pin vss metal3 3.6 251.5 2
pin outp metal4 -28.5 240.0 3
pin outn metal4 28.5 240.0 4

# outputs
select top cell
writeall force
gds write vco_core.gds
# abstract for placement: pins on their labelled metal, the rest one obstruction a layer
lef write vco_core.lef -hide
quit -noprompt
