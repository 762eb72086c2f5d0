# cml_div2 layout from the kit's device generators

source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain cml_div2*.mag cml_div2.gds cml_div2.lef] { file delete $old }
drc off

# two-finger pairs
# Drawn as the VCO core's pair: the columns of one side run on past the diffusion into that
# side's metal3 plate, the others into the opposite plate, so each column carries its whole
# current on via1 and via2 along its length. The gate is contacted on a poly bar on the side of
# the lower plate. The rings sit 4.335 um from the centre for both widths, so rows of pairs abut
# ring on ring at a pitch of 2.1 um across and 8.5 um up.
proc pair_cell {name w low} {
    set h [expr {$w / 2.0}]
    make $name nfet_01v8_lvt [list w $w l 0.15 nf 2 min_allc 0 topc 0 botc 0 set_y_to_guard [expr {4.12 - $h}] \
        viagb 100 viagt 100 viagl 100 viagr 100]
    lassign [extent ndiffc] x1 - x2 -
    set pitch [expr {($x2 - $x1 - 0.17) / 2}]
    rect poly [expr {$x1 - 0.08}] [expr {-$h - 0.465}] [expr {$x2 + 0.08}] [expr {-$h - 0.1}]
    for {set k 0} {$k <= 2} {incr k} {
        set x [expr {$x1 + 0.085 + $k * $pitch}]
        if {$k % 2 == $low} {
            cut via1 [expr {$x - 0.13}] [expr {-$h - 1.35}] [expr {$x + 0.13}] [expr {$h - 0.05}]
            rect via2 [expr {$x - 0.14}] [expr {-$h - 1.3}] [expr {$x + 0.14}] -0.2
            continue
        }
        cut via1 [expr {$x - 0.13}] [expr {0.05 - $h}] [expr {$x + 0.13}] [expr {$h + 1.35}]
        rect via2 [expr {$x - 0.14}] 0.2 [expr {$x + 0.14}] [expr {$h + 1.3}]
        rect locali [expr {$x - 0.165}] [expr {-$h - 0.385}] [expr {$x + 0.165}] [expr {-$h - 0.215}]
        rect polycont [expr {$x - 0.085}] [expr {-$h - 0.385}] [expr {$x + 0.085}] [expr {-$h - 0.215}]
        tie [expr {$x - 0.085}] [expr {-$h - 0.385}] [expr {$x + 0.085}] [expr {-$h - 0.215}]
        rect metal1 [expr {$x - 0.145}] [expr {-$h - 1.55}] [expr {$x + 0.145}] [expr {-$h - 0.155}]
    }
    rect metal1 [expr {$x1 - 0.06}] [expr {-$h - 1.95}] [expr {$x2 + 0.06}] [expr {-$h - 1.55}]
    cut via1 -0.13 [expr {-$h - 1.915}] 0.13 [expr {-$h - 1.585}]
    rect metal2 -0.165 -4.75 0.165 [expr {-$h - 1.55}]
    lassign [extent psubdiffcont] r1 r2 r3 r4
    foreach {a b c d} [list $r1 $r2 [expr {$r1 + 0.17}] $r4 [expr {$r3 - 0.17}] $r2 $r3 $r4 $r1 $r2 $r3 [expr {$r2 + 0.17}] $r1 [expr {$r4 - 0.17}] $r3 $r4] {
        rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
    }
    rect metal3 -0.9 [expr {-$h - 1.45}] 0.9 -0.15
    rect metal3 -0.9 0.15 0.9 [expr {$h + 1.45}]
}

pair_cell cml_div2_data 3 1
pair_cell cml_div2_hold 4 1
pair_cell cml_div2_clock 3 0
set tail [transistor cml_div2_tail nfet_01v8 {w 6 l 0.5 nf 8}]

make cml_div2_load res_high_po_1p41 {l 3.14 guard 0}
set load [dict create cell cml_div2_load boxes [dict create top [extent xpolycontact -300 0 300 300] bottom [extent xpolycontact -300 -300 300 0]]]

# Each bias resistor is drawn as four strips in series, both ends at the top.
set strips(rbp) [resistor cml_div2_rbp 6 4]
set strips(rt) [resistor cml_div2_rt 5.175 4]
set strips(rb) [resistor cml_div2_rb 9.4 4]
set coupling [capacitor cml_div2_mim 5 5]

load cml_div2

# floorplan in um: x = 0 is the axis, the master latch above y = 0 and the slave below it,
# each drawn from the vdd rail outwards with u the distance from the rail
set tail_u 33.5
set clock_u 23.5
set data_u 15.0
set levels {8.2 9.1 10.0 10.9}
set rail_u {38.0 39.2}
set trunk_x {7.05 7.55}
set inner_x 1.05
set outer_x 3.15
set drop_x 2.1
set cross_x 5.0
set side_x 6.3

# painting in a latch's own frame
proc r {layer x1 u1 x2 u2} {
    rect $layer $x1 [expr {$::side * $u1}] $x2 [expr {$::side * $u2}]
}

proc c {type x1 u1 x2 u2} {
    cut $type $x1 [expr {$::side * $u1}] $x2 [expr {$::side * $u2}]
}

proc s {low high x u {size 0.5}} {
    stack $low $high $x [expr {$::side * $u}] $size
}

proc gate_line {level x_from x_to stub_x net} {
    global data_u
    set u [lindex $::levels $level]
    r metal2 [expr {$stub_x - 0.165}] $u [expr {$stub_x + 0.165}] [expr {$data_u - 4.6}]
    s 2 3 $stub_x $u
    r metal3 [expr {min($x_from, $x_to) - 0.25}] [expr {$u - 0.25}] [expr {max($x_from, $x_to) + 0.25}] [expr {$u + 0.25}]
    s 3 4 $x_from $u
}

# One latch. The inner pair's sources sit over the left clock device's drain and join it on
# metal3; the outer pair's sources reach the right clock device over a metal4 bar.
proc latch {sign inner outer left right inner_source outer_source node lines load_x} {
    global tail_u clock_u data_u rail_u inner_x outer_x drop_x tail side_x
    set ::side $sign
    set data_orient [expr {$sign > 0 ? 0 : "v"}]
    set clock_orient [expr {$sign > 0 ? "v" : 0}]

    # data and hold row, drains towards the loads
    foreach {cell x} [list $outer [expr {-$outer_x}] $inner [expr {-$inner_x}] $inner $inner_x $outer $outer_x] {
        place [dict create cell cml_div2_$cell boxes {}] $x [expr {$sign * $data_u}] $data_orient
    }
    foreach x {-2.25 1.95} { r metal3 $x [expr {$data_u - 2.8}] [expr {$x + 0.3}] [expr {$data_u - 0.3}] }
    if {$sign > 0} {
        net $left metal3 -2.1 [expr {$sign * ($data_u - 0.35)}]
        net $right metal3 2.1 [expr {$sign * ($data_u - 0.35)}]
    }
    r metal3 -0.15 [expr {$data_u + 0.4}] 0.15 [expr {$data_u + 2.7}]
    net $inner_source metal3 0.0 [expr {$sign * ($data_u + 1.0)}]

    # clock row, drains towards the pairs
    place [dict create cell cml_div2_clock boxes {}] [expr {-$inner_x}] [expr {$sign * $clock_u}] $clock_orient
    place [dict create cell cml_div2_clock boxes {}] $inner_x [expr {$sign * $clock_u}] $clock_orient
    r metal3 -1.95 [expr {$data_u + 0.15}] -0.15 [expr {$clock_u - 0.15}]

    # outer pair's sources over metal4
    r metal4 [expr {-$outer_x - 0.6}] [expr {$data_u + 0.5}] [expr {$outer_x + 0.6}] [expr {$data_u + 2.0}]
    foreach x [list [expr {-$outer_x}] $outer_x] {
        c via3 [expr {$x - 0.4}] [expr {$data_u + 0.55}] [expr {$x + 0.4}] [expr {$data_u + 1.95}]
    }
    r metal4 0.5 [expr {$data_u + 0.5}] 1.6 [expr {$clock_u - 0.5}]
    c via3 0.55 [expr {$clock_u - 2.5}] 1.55 [expr {$clock_u - 0.55}]
    net $outer_source metal4 1.05 [expr {$sign * ($data_u + 4.0)}]

    # drains down to the loads, and the cross-coupled and crossing gates
    foreach x [list [expr {-$drop_x}] $drop_x] {
        c via3 [expr {$x - 0.3}] [expr {$data_u - 2.65}] [expr {$x + 0.3}] [expr {$data_u - 0.45}]
    }
    foreach line $lines { gate_line {*}$line }

    # load resistors between the rail and the drains
    foreach x [list [expr {-$load_x}] $load_x] {
        set res [place $::load $x [expr {$sign * 4.3}] [expr {$sign > 0 ? 0 : "v"}]]
        lassign [center [dict get $res top]] - y
        stack 1 4 $x $y 1.0
        lassign [dict get $res bottom] - b - d
        rect metal1 [expr {$x - 0.655}] [expr {$sign > 0 ? -0.3 : $b}] [expr {$x + 0.655}] [expr {$sign > 0 ? $d : 0.3}]
    }

    # clock gates out to the trunks
    foreach x [list [expr {-$inner_x}] $inner_x] {
        set trunk [expr {$x < 0 ? -7.3 : 7.3}]
        r metal2 [expr {$x - 0.165}] [expr {$clock_u + 4.5}] [expr {$x + 0.165}] 28.6
        s 2 3 $x 28.6
        r metal3 [expr {min($x, $trunk) - 0.25}] 28.35 [expr {max($x, $trunk) + 0.25}] 28.85
    }

    # tail, drains on a plate towards the clock pair and sources on one towards the vss rail
    # As in the pairs, every column has via1 along its whole length and its own metal2, so no
    # finger's current runs along the metal1 alone. The two plates stay 0.5 um apart because the
    # vss plate is wide metal3.
    set dev [place $tail 0.0 [expr {$sign * $tail_u}]]
    for {set k 0} {$k <= 8} {incr k} {
        set x [center_x [dict get $dev s$k]]
        cut via1 [expr {$x - 0.13}] [expr {$sign * $tail_u - 2.9}] [expr {$x + 0.13}] [expr {$sign * $tail_u + 2.9}]
        if {$k % 2} {
            r via2 [expr {$x - 0.14}] [expr {$tail_u - 2.85}] [expr {$x + 0.14}] [expr {$tail_u - 0.45}]
        } else {
            r via2 [expr {$x - 0.14}] [expr {$tail_u + 0.45}] [expr {$x + 0.14}] [expr {$tail_u + 2.85}]
        }
    }
    r metal3 -3.4 [expr {$tail_u - 2.95}] 3.4 [expr {$tail_u - 0.25}]
    r metal3 -0.4 [expr {$clock_u + 0.4}] 0.4 [expr {$tail_u - 2.95}]
    net $node metal3 0.0 [expr {$sign * ($clock_u + 1.0)}]
    r metal3 -4.0 [expr {$tail_u + 0.25}] 3.7 [lindex $rail_u 1]
    gate $dev

    # tail gate out to vbn
    set bar [expr {$sign * ($tail_u + 3.36)}]
    cut via1 2.47 [expr {$bar - 0.13}] 2.73 [expr {$bar + 0.13}]
    rect metal2 2.44 [expr {$bar - 0.165}] [expr {$side_x + 0.3}] [expr {$bar + 0.165}]
    stack 2 4 $side_x $bar 0.5

    # rings: the tail's to vss once, the pairs' to the tail's
    # The tail's generator ring is bare li, so both joints land on mcon.
    set ring_x [expr {[lindex [dict get $dev ring] 0] + 0.085}]
    set y1 [expr {$sign * ($tail_u + 1.75)}]
    set y2 [expr {$sign * ($tail_u + 2.25)}]
    tie [expr {$ring_x - 0.085}] [expr {min($y1, $y2)}] [expr {$ring_x + 0.085}] [expr {max($y1, $y2)}]
    s 1 3 $ring_x [expr {$tail_u + 2.0}] 0.4
    r metal1 -2.185 [expr {$clock_u + 4.25}] -2.015 [expr {$tail_u - 3.785}]
    set y1 [expr {$sign * ($tail_u - 3.87)}]
    set y2 [expr {$sign * ($tail_u - 3.7)}]
    tie -2.185 [expr {min($y1, $y2)}] -2.015 [expr {max($y1, $y2)}]

    # vss rail
    r metal3 -7.1 [lindex $rail_u 0] 6.4 [lindex $rail_u 1]
    c via3 [expr {-$side_x - 0.7}] [expr {[lindex $rail_u 0] + 0.05}] [expr {-$side_x + 0.7}] [expr {[lindex $rail_u 1] - 0.05}]
}

# level, line from, line to, stub, net
latch 1 data hold mp mn sm hm tm {
    {0 -2.1 3.15 3.15 mp}
    {1 2.1 -3.15 -3.15 mn}
    {2 -5.0 -1.05 -1.05 outp}
    {2 5.0 1.05 1.05 outn}
} 2.1
latch -1 hold data outp outn hs ss ts {
    {0 -2.1 3.15 3.15 mp}
    {1 2.1 -3.15 -3.15 mn}
    {2 -5.0 1.05 1.05 outp}
    {3 5.0 -1.05 -1.05 outn}
} 5.0
set side 1

# slave drains out to the crossing lines
foreach s {-1 1} {
    rect metal3 [expr {$s * 4.05}] -14.7 [expr {$s * 5.3}] -12.2
    cut via3 [expr {$s * 5.0 - 0.3}] -14.55 [expr {$s * 5.0 + 0.3}] -12.35
}

# vertical lines: master drains down to the slave, slave drains up to the master
foreach s {-1 1} bottom {-8.2 -9.1} {
    rect metal4 [expr {$s * $drop_x - 0.3}] $bottom [expr {$s * $drop_x + 0.3}] 14.6
    rect metal4 [expr {$s * $cross_x - 0.3}] -14.6 [expr {$s * $cross_x + 0.3}] 10.0
}
rect metal4 [expr {-$side_x - 0.3}] -38.6 [expr {-$side_x + 0.3}] 38.6
rect metal4 [expr {$side_x - 0.3}] -36.86 [expr {$side_x + 0.3}] 36.86

# vdd rail
rect metal1 -5.8 -0.6 8.03 0.6

# clock trunks and coupling MIMs
# The two sides are mirror images, so ckp and ckn see the same wire.
set mim_u 5.0
foreach s {-1 1} {
    rect metal3 [expr {$s * [lindex $trunk_x 0]}] -28.85 [expr {$s * [lindex $trunk_x 1]}] 28.85
    lassign [dict get $coupling boxes plate] - - plate_right -
    set cap [place $coupling [expr {$s * ([lindex $trunk_x 0] + $plate_right)}] $mim_u [expr {$s < 0 ? 0 : "h"}]]
    lassign [center [dict get $cap top]] x y
    rect metal4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    pin [expr {$s < 0 ? "inp" : "inn"}] metal4 $x $y [expr {$s < 0 ? 4 : 5}]
}
net ckp metal3 -7.3 20.0
net ckn metal3 7.3 20.0

# bias strips under the MIMs: rb and rbp on the left, rt and rbn on the right
set ckcm_u 1.2
rect metal2 -15.0 [expr {$ckcm_u - 0.2}] 15.0 [expr {$ckcm_u + 0.2}]
net ckcm metal2 0.0 $ckcm_u
proc bias {info inner_x s} {
    global ckcm_u
    lassign [dict get $info boxes top0] a - c d
    set top -1.45
    set res [place $info [expr {$s * ($inner_x + 1.245)}] [expr {$top - $d}] [expr {$s < 0 ? "h" : 0}]]
    foreach k {0 1 2} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        lassign [dict get $res $end$k] a b c d
        lassign [dict get $res $end[expr {$k + 1}]] e - g -
        rect metal1 [expr {min($a, $e) + 0.005}] $b [expr {max($c, $g) - 0.005}] $d
    }
    lassign [dict get $res top3] a b c d
    cut via1 $a [expr {$d - 0.4}] $c $d
    rect metal2 $a [expr {$d - 0.4}] $c $ckcm_u
    return $res
}
set rb [bias $strips(rb) 7.9 -1]
set rbp [bias $strips(rbp) 11.4 -1]
set rt [bias $strips(rt) 7.9 1]
set rbn [bias $strips(rbp) 11.4 1]

# bias ends: rb to vss, rt to vdd, rbp and rbn to the trunks
lassign [dict get $rb top0] a b c d
cut via1 $a [expr {$d - 0.4}] $c $d
rect metal2 [expr {-$side_x - 0.25}] [expr {$d - 0.4}] $c $d
stack 2 4 [expr {-$side_x}] [expr {$d - 0.2}] 0.4
lassign [dict get $rt top0] a b c d
rect metal1 $a $d $c -0.5
foreach res [list $rbp $rbn] s {-1 1} {
    lassign [dict get $res top0] a b c d
    set x [expr {($a + $c) / 2.0}]
    rect metal1 $a [expr {$d - 0.3}] $c [expr {$d + 0.4}]
    stack 1 3 $x [expr {$d + 0.4}] 0.5
    rect metal3 [expr {$s * 7.3}] [expr {$d + 0.2}] $x [expr {$d + 0.6}]
}

# ports
pin vdd metal1 0.0 0.0 1
pin vss metal3 0.0 -38.6 2
pin vbn metal4 $side_x 20.0 3
pin outp metal4 [expr {-$cross_x}] -4.0 6
pin outn metal4 $cross_x -4.0 7

# outputs
select top cell
writeall force
gds write cml_div2.gds
# abstract for placement: pins on their labelled metal, the rest one obstruction a layer
lef write cml_div2.lef -hide
quit -noprompt
