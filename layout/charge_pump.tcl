# charge_pump layout from the kit's device generators

source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain charge_pump*.mag charge_pump.gds charge_pump.lef] { file delete $old }
drc off

# Pump copies on each side of the reference, the one figure that sets the pump current
set copies 4

# switch driver finger widths, as in the schematic
set drive {uv_n 4 uv_p 7.5 ud_p 9 ud_n 3 dv_p 8.5 dv_n 2.5 dd_n 1 dd_p 3}

# generated devices
# The l = 0.15 devices get a wider contact pitch, so that every column carries its own metal2.
set wide {gate_to_diffcont 0.2}
foreach {key device params} [list \
    sink nfet_01v8 {w 3.44 l 0.5 nf 2} \
    sink_cascode nfet_01v8_lvt {w 5 l 0.35 nf 2} \
    source pfet_01v8 {w 6 l 0.5 nf 8} \
    source_cascode pfet_01v8_lvt {w 6 l 0.5 nf 6} \
    n_switch nfet_01v8 [concat {w 4 l 0.15 nf 4} $wide] \
    p_switch pfet_01v8 [concat {w 5 l 0.15 nf 8} $wide] \
    n_inverter nfet_01v8 [concat {w 0.5 l 0.15 nf 1} $wide] \
    p_inverter pfet_01v8 [concat {w 1 l 0.15 nf 1} $wide] \
    n_tail nfet_01v8 {w 2 l 0.5 nf 2} \
    n_input nfet_01v8_lvt {w 4 l 0.5 nf 2} \
    n_mirror nfet_01v8 {w 4 l 0.5 nf 1} \
    n_output nfet_01v8 {w 4 l 0.5 nf 9} \
    n_load nfet_01v8_lvt {w 2 l 0.5 nf 1} \
    n_load_output nfet_01v8_lvt {w 2 l 0.5 nf 9} \
    p_tail pfet_01v8 {w 3 l 0.5 nf 4} \
    p_input pfet_01v8_lvt {w 4 l 0.5 nf 2} \
    p_load pfet_01v8_lvt {w 4 l 0.5 nf 1} \
    p_load_output pfet_01v8_lvt {w 4 l 0.5 nf 9} \
    n_bias nfet_01v8 {w 2 l 0.5 nf 2} \
    n_bias_lvt nfet_01v8_lvt {w 6 l 0.35 nf 1} \
    p_bias pfet_01v8_lvt {w 6 l 0.5 nf 2}] {
    set cell($key) [transistor charge_pump_$key $device $params]
}

# Each driver half is one two-finger device whose fingers keep their own gates: the first finger
# is contacted below and takes the input, the second above and takes preset or preset_b. A stack
# shares its middle column as the node between the two.
foreach {key w} $drive {
    set device [expr {[string index $key 3] eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set cell($key) [transistor charge_pump_$key $device [concat [list w $w l 0.15 nf 2] $wide]]
}

set cell(r35) [resistor charge_pump_res35 3.5]
set cell(r45) [resistor charge_pump_res45 4.5]
set cell(hold) [capacitor charge_pump_mim_hold 30 28]
set cell(mim_vbp) [capacitor charge_pump_mim_vbp 20 20]
set cell(mim_cascode) [capacitor charge_pump_mim_cascode 10 10]
# The generator brings each bottom plate up to a metal4 strip along the right edge. That strip is
# taken out, so the tops can be joined across the gaps, and the plates are joined in metal3.
foreach key {hold mim_vbp mim_cascode} {
    load [dict get $cell($key) cell]
    lassign [dict get $cell($key) boxes capm] a b c d
    at [expr {$c + 0.3}] [expr {$b - 1.0}] [expr {$c + 3.0}] [expr {$d + 1.0}]
    erase via3
    erase metal4
    lassign [dict get $cell($key) boxes plate] - f g h
    at [expr {$c + 0.3}] $f $g $h
    paint metal3
}

load charge_pump

# floorplan in um, x = 0 on the matched rows' axis, rows from the vss rail up
# The switch rows take the height of their tallest cell, and everything above them follows.
proc half_height {info} { lassign [dict get $info boxes ring] - b - d; expr {($d - $b) / 2.0} }
proc half_width {info} { lassign [dict get $info boxes ring] a - c -; expr {($c - $a) / 2.0} }
proc tallest {keys} { tcl::mathfunc::max {*}[lmap key $keys {expr {2 * [half_height $::cell($key)]}}] }
set n_height [tallest {n_switch dv_n dd_n dv_p dd_p n_inverter p_inverter n_input n_output}]
set p_height [tallest {p_switch uv_p ud_p uv_n ud_n p_input p_load_output p_tail}]

set sink_y 7.5
set sink_cascode_y 17.3
set vss_strap 23.45
set n_switch_top [expr {$vss_strap + 1.2 + $n_height}]
set p_switch_bottom [expr {$n_switch_top + 10.55}]
set vdd_strap [expr {$p_switch_bottom + $p_height + 1.1}]
set source_cascode_y [expr {$vdd_strap + 6.65}]
set source_y [expr {$vdd_strap + 18.35}]
set vss_rail {0.0 2.0}
set vdd_rail [list [expr {$vdd_strap + 22.8}] [expr {$vdd_strap + 24.8}]]
set left_edge -27.5

# metal3 tracks: net, y, width
array set track {
    vbn {2.8 0.6}
    ref_s {10.9 0.6}
    sink_s {12.0 0.9}
    vcn {13.15 0.6}
    vbp_low {21.5 0.6}
    sink_c {22.65 0.9}
}
foreach {name offset width} {preset_n 0.8 0.6 preset_b_n 1.7 0.6 dn_b 2.6 0.6 dn 3.5 0.6 vctrl 4.65 1.0 dummy 5.95 1.0
        up 7.05 0.6 up_b 7.95 0.6 preset_b 8.85 0.6 preset 9.75 0.6} {
    set track($name) [list [expr {$n_switch_top + $offset}] $width]
}
foreach {name offset width} {source_c 0.7 0.9 vbp_mid 1.9 0.6 vcp 11.1 0.6 source_s 12.2 0.9 vbp 13.3 0.6} {
    set track($name) [list [expr {$vdd_strap + $offset}] $width]
}

proc track_y {name} { lindex $::track($name) 0 }

proc bus {name {x1 ""} {x2 ""}} {
    lassign $::track($name) y w
    if {$x1 eq ""} { set x1 [expr {[tcl::mathfunc::min {*}$::landed($name)] - 0.3}] }
    if {$x2 eq ""} { set x2 [expr {[tcl::mathfunc::max {*}$::landed($name)] + 0.3}] }
    # Landings closer than their vias allow share one via across the track, since the rows'
    # pitches differ.
    if {[info exists ::landed($name)]} {
        set xs [lsort -real -unique $::landed($name)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} { cut via2 [expr {$a - 0.14}] [expr {$y - $w / 2.0 + 0.1}] [expr {$b + 0.14}] [expr {$y + $w / 2.0 - 0.1}] }
        }
    }
    rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# supply spines on metal4 at each side
set vss_spine 17.0
set vdd_spine 19.0
set spine_width 1.2

# wiring
# A column gets via1 along its length and a metal2 strip on to the y it is taken to.
proc column {dev k y} {
    lassign [dict get $dev s$k] a b c d
    set x [expr {($a + $c) / 2.0}]
    cut via1 [expr {$x - 0.13}] [expr {$b + 0.05}] [expr {$x + 0.13}] [expr {$d - 0.05}]
    rect metal2 [expr {$x - 0.165}] [expr {min($y, $b)}] [expr {$x + 0.165}] [expr {max($y, $d)}]
    return $x
}

# via2 from a metal2 strip at x onto a track
proc land {name x} {
    lappend ::landed($name) $x
    lassign $::track($name) y w
    cut via2 [expr {$x - 0.14}] [expr {$y - $w / 2.0 + 0.1}] [expr {$x + 0.14}] [expr {$y + $w / 2.0 - 0.1}]
}

# metal2 from a track up or down to y, landed at x
proc stub {name x y} {
    lassign $::track($name) ty w
    set end [expr {$y > $ty ? $ty - $w / 2.0 + 0.05 : $ty + $w / 2.0 - 0.05}]
    rect metal2 [expr {$x - 0.165}] [expr {min($y, $end)}] [expr {$x + 0.165}] [expr {max($y, $end)}]
    land $name $x
}

# a column taken to its track
proc drop {dev k name} {
    lassign $::track($name) y w
    set end [expr {$y > [lindex [dict get $dev s$k] 1] ? $y + $w / 2.0 - 0.05 : $y - $w / 2.0 + 0.05}]
    land $name [column $dev $k $end]
}

# via stack from metal1 up to a metal4 spine
proc spine_tap {x y} {
    stack 1 4 $x $y 0.6
}

# matched rows
# Each row holds the reference in the middle of its copies, with a shorted dummy at each end, every
# device in one orientation. The gate bar runs along one pad row across the copies, the drains
# leave on one side and the sources on the other.
proc matched {key y gate_side} {
    global copies
    set info $::cell($key)
    lassign [dict get $info boxes ring] r1 - r3 -
    set step [expr {$r3 - $r1 - 0.17}]
    set half [expr {$copies / 2 + 1}]
    set row {}
    for {set k -$half} {$k <= $half} {incr k} { lappend row [place $info [expr {$k * $step}] $y] }
    set first [lindex $row 0]
    set last [lindex $row end]

    # gate bar, and metal1 on the other pad row of each device for the area rule
    set bar [expr {$gate_side eq "top" ? "pads" : "under"}]
    set other [expr {$gate_side eq "top" ? "under" : "pads"}]
    lassign [dict get [lindex $row 1] $bar] left b - d
    set right [lindex [dict get [lindex $row end-1] $bar] 2]
    rect metal1 [expr {$left - 0.06}] [expr {$b - 0.03}] [expr {$right + 0.06}] [expr {$d + 0.03}]
    foreach dev [lrange $row 1 end-1] {
        lassign [dict get $dev $other] a b2 c d2
        rect metal1 [expr {$a - 0.06}] [expr {$b2 - 0.03}] [expr {$c + 0.06}] [expr {$d2 + 0.03}]
    }

    # dummies: every column and both pad rows on one metal1 plate with the ring
    foreach dev [list $first $last] {
        lassign [dict get $dev ring] a b c d
        rect metal1 [expr {$a + 0.2}] [expr {$b + 0.1}] [expr {$c - 0.2}] [expr {$d - 0.1}]
        tie [expr {$a + 0.35}] [expr {$b + 0.05}] [expr {$c - 0.35}] [expr {$b + 0.22}]
        tie [expr {$a + 0.35}] [expr {$d - 0.22}] [expr {$c - 0.35}] [expr {$d - 0.05}]
    }
    return $row
}

# the row's gate leads: via1 on the bar at each boundary inside the row, metal2 to the track
proc gate_leads {row gate_side name} {
    set bar [expr {$gate_side eq "top" ? "pads" : "under"}]
    lassign [dict get [lindex $row 1] $bar] - b - d
    set y [expr {($b + $d) / 2.0}]
    for {set k 1} {$k < [llength $row] - 2} {incr k} {
        set x [expr {[lindex [dict get [lindex $row $k] ring] 2] - 0.085}]
        cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        stub $name $x $y
    }
}

# the ring's tie along its bar on one side, across the whole row
proc ring_bar {row side} {
    lassign [dict get [lindex $row 0] ring] a b - d
    lassign [dict get [lindex $row end] ring] - - c -
    if {$side eq "bottom"} {
        tie [expr {$a + 0.35}] [expr {$b + 0.05}] [expr {$c - 0.35}] [expr {$b + 0.22}]
        return [expr {$b + 0.135}]
    }
    tie [expr {$a + 0.35}] [expr {$d - 0.22}] [expr {$c - 0.35}] [expr {$d - 0.05}]
    return [expr {$d - 0.135}]
}

proc reference {row} { lindex $row [expr {[llength $row] / 2}] }
proc copies_of {row} {
    set middle [expr {[llength $row] / 2}]
    concat [lrange $row 1 [expr {$middle - 1}]] [lrange $row [expr {$middle + 1}] end-1]
}

# sink row: sources down to the vss rail, drains up, gates on vbn below
set sink [matched sink $sink_y bottom]
gate_leads $sink bottom vbn
set vss_top [lindex $vss_rail 1]
foreach dev [lrange $sink 1 end-1] {
    foreach k {0 2} {
        set x [column $dev $k [expr {$vss_top - 0.3}]]
        cut via2 [expr {$x - 0.14}] 0.2 [expr {$x + 0.14}] [expr {$vss_top - 0.2}]
    }
}
foreach dev [copies_of $sink] { drop $dev 1 sink_s }
drop [reference $sink] 1 ref_s
set ring_y [ring_bar $sink bottom]
foreach dev [lrange $sink 1 end-1] {
    foreach k {0 2} {
        set x [center_x [dict get $dev s$k]]
        cut via1 [expr {$x - 0.13}] [expr {$ring_y - 0.13}] [expr {$x + 0.13}] [expr {$ring_y + 0.13}]
    }
}

# sink cascode row: sources down, drains up, gates on vcn below
set sink_cascode [matched sink_cascode $sink_cascode_y bottom]
gate_leads $sink_cascode bottom vcn
foreach dev [copies_of $sink_cascode] { drop $dev 0 sink_s; drop $dev 2 sink_s; drop $dev 1 sink_c }
set dev [reference $sink_cascode]
drop $dev 0 ref_s
drop $dev 2 ref_s
drop $dev 1 vbp_low
set ring_y [ring_bar $sink_cascode top]
rect metal1 [expr {-$vss_spine - 0.5}] [expr {$ring_y - 0.145}] [lindex [dict get [lindex $sink_cascode 0] ring] 0] [expr {$ring_y + 0.145}]
rect metal1 [lindex [dict get [lindex $sink_cascode end] ring] 2] [expr {$ring_y - 0.145}] [expr {$vss_spine + 0.5}] [expr {$ring_y + 0.145}]
spine_tap -$vss_spine $ring_y
spine_tap $vss_spine $ring_y

# source cascode row: drains down, sources up, gates on vcp above
set source_cascode [matched source_cascode $source_cascode_y top]
gate_leads $source_cascode top vcp
foreach dev [copies_of $source_cascode] {
    foreach k {1 3 5} { drop $dev $k source_c }
    foreach k {0 2 4 6} { drop $dev $k source_s }
}
# The reference's drains take via1 on their lower half only, so that its sources can be joined in
# metal2 across the top of the device.
set dev [reference $source_cascode]
foreach k {1 3 5} {
    lassign [dict get $dev s$k] a b c d
    set x [expr {($a + $c) / 2.0}]
    set middle [expr {($b + $d) / 2.0}]
    cut via1 [expr {$x - 0.13}] [expr {$b + 0.05}] [expr {$x + 0.13}] $middle
    lassign $track(vbp_mid) y w
    rect metal2 [expr {$x - 0.165}] [expr {$y - $w / 2.0 + 0.05}] [expr {$x + 0.165}] [expr {$middle + 0.035}]
    land vbp_mid $x
}
lassign [dict get $dev s0] a - - d
lassign [dict get $dev s6] - - c -
rect metal2 [expr {$a - 0.05}] [expr {$d - 0.365}] [expr {$c + 0.05}] [expr {$d - 0.035}]
set ring_y [ring_bar $source_cascode bottom]
foreach side {-1 1} {
    spine_tap [expr {$side * $vdd_spine}] $ring_y
}

# source row: drains down, sources up to the vdd rail, gates on vbp below
set source [matched source $source_y bottom]
gate_leads $source bottom vbp
set vdd_bottom [lindex $vdd_rail 0]
foreach dev [lrange $source 1 end-1] {
    foreach k {0 2 4 6 8} {
        set x [column $dev $k [expr {$vdd_bottom + 0.3}]]
        cut via2 [expr {$x - 0.14}] [expr {$vdd_bottom + 0.2}] [expr {$x + 0.14}] [expr {[lindex $vdd_rail 1] - 0.2}]
    }
}
foreach dev [copies_of $source] { foreach k {1 3 5 7} { drop $dev $k source_s } }

# the source row's ring on its sources, along its top bar
set ring_y [ring_bar $source top]
foreach dev [lrange $source 1 end-1] {
    foreach k {0 2 4 6 8} {
        set x [center_x [dict get $dev s$k]]
        cut via1 [expr {$x - 0.13}] [expr {$ring_y - 0.13}] [expr {$x + 0.13}] [expr {$ring_y + 0.13}]
    }
}

# The reference's drains in the source row run straight down onto its cascode's sources, which
# sit at the same x.
set top_dev [reference $source]
set low_dev [reference $source_cascode]
foreach k {1 3 5 7} j {0 2 4 6} {
    set x [center_x [dict get $top_dev s$k]]
    cut via1 [expr {$x - 0.13}] [expr {[lindex [dict get $top_dev s$k] 1] + 0.05}] [expr {$x + 0.13}] [expr {[lindex [dict get $top_dev s$k] 3] - 0.05}]
    cut via1 [expr {$x - 0.13}] [expr {[lindex [dict get $low_dev s$j] 1] + 0.05}] [expr {$x + 0.13}] [expr {[lindex [dict get $low_dev s$j] 3] - 0.05}]
    rect metal2 [expr {$x - 0.165}] [lindex [dict get $low_dev s$j] 1] [expr {$x + 0.165}] [lindex [dict get $top_dev s$k] 3]
}

# switch rows
# XMP3 and XMP4 abut on the axis above the bundle and XMN3 and XMN4 below it, each with its driver
# on its outer side: the driver half of the switch's own type next to the switch, the other half
# beyond it. A metal1 strap beyond each row carries the supply of the halves next to the
# switches, and the outer halves reach the spines.

set p_center [expr {$p_switch_bottom + [half_height $cell(p_switch)]}]
set n_center [expr {$n_switch_top - [half_height $cell(n_switch)]}]
set p_step [expr {[half_width $cell(p_switch)] - 0.085}]
set n_step [expr {[half_width $cell(n_switch)] - 0.085}]
set xmp3 [place $cell(p_switch) -$p_step $p_center]
set xmp4 [place $cell(p_switch) $p_step $p_center]
set xmn3 [place $cell(n_switch) -$n_step $n_center]
set xmn4 [place $cell(n_switch) $n_step $n_center]

foreach dev [list $xmp3 $xmp4] name {vctrl dummy} {
    for {set k 0} {$k <= 8} {incr k} { drop $dev $k [expr {$k % 2 ? $name : "source_c"}] }
}
foreach dev [list $xmn3 $xmn4] name {vctrl dummy} {
    for {set k 0} {$k <= 4} {incr k} { drop $dev $k [expr {$k % 2 ? $name : "sink_c"}] }
}

# switch gates: both pad rows tied beside the switch, on its driver's side
proc switch_gate {dev side} {
    lassign [dict get $dev ring] a - c -
    set x [expr {$side < 0 ? $a - 0.45 : $c + 0.45}]
    if {$side < 0} { gate $dev [expr {$x - 0.2}] -1e9 } else { gate $dev 1e9 [expr {$x + 0.2}] }
    lassign [dict get $dev pads] - - - top
    lassign [dict get $dev under] - bottom - -
    rect metal1 [expr {$x - 0.175}] [expr {$bottom - 0.03}] [expr {$x + 0.175}] [expr {$top + 0.03}]
    return $x
}

# In the wide pfets the fingers stop 0.03 um short of the upper poly bar, which is then drawn
# down over their ends.
proc finger_ends {dev} {
    lassign [dict get $dev pads] - b - -
    set first [center_x [dict get $dev s0]]
    set last [center_x [dict get $dev s[dict get $dev nf]]]
    set half [expr {[dict get $dev pitch] / 2.0}]
    set l [dict get $dev l]
    rect poly [expr {$first + $half - $l / 2}] [expr {$b - 0.16}] [expr {$last - $half + $l / 2}] $b
}

set tie(xmp3) [switch_gate $xmp3 -1]
set tie(xmp4) [switch_gate $xmp4 1]
set tie(xmn3) [switch_gate $xmn3 -1]
set tie(xmn4) [switch_gate $xmn4 1]
finger_ends $xmp3
finger_ends $xmp4

# the far ring bar of a device tied in metal1, and an apron from just beyond the ring out to y,
# joined to the tie by a neck at its left end and by the supply columns' vias
# The apron keeps 0.35 um off the ring so that, wider than 3 um, it stays clear of the pad row.
proc apron {dev face y} {
    lassign [dict get $dev ring] a b c d
    set far [expr {$face < 0 ? $d : $b}]
    set y1 [expr {$far + $face * 0.05}]
    set y2 [expr {$far + $face * 0.22}]
    tie [expr {$a + 0.35}] [expr {min($y1, $y2)}] [expr {$c - 0.35}] [expr {max($y1, $y2)}]
    set start [expr {$far - $face * 0.35}]
    rect metal1 [expr {$a + 0.29}] [expr {min($start, $y)}] [expr {$c - 0.29}] [expr {max($start, $y)}]
    rect metal1 [expr {$a + 0.29}] [expr {min($far, $start)}] [expr {$a + 0.59}] [expr {max($far, $start)}]
}

apron $xmp3 -1 [expr {$vdd_strap + 0.15}]
apron $xmp4 -1 [expr {$vdd_strap + 0.15}]
apron $xmn3 1 [expr {$vss_strap - 0.15}]
apron $xmn4 1 [expr {$vss_strap - 0.15}]

# the pad row on the bundle's side, and the second finger's own contact drawn there beside the
# first's, so that both gates are reached from the bundle
proc near_pads {dev face} {
    set one [dict get $dev pads]
    set two [dict get $dev under]
    set near [expr {($face > 0) == ([lindex $one 1] > [lindex $two 1]) ? $one : $two}]
    set far [expr {$near eq $one ? $two : $one}]
    lassign [center $near] x0 y
    set x1 [expr {([center_x [dict get $dev s1]] + [center_x [dict get $dev s2]]) / 2.0}]
    lassign [dict get $dev s1] - b - d
    set end [expr {$face < 0 ? $b : $d}]
    set l [dict get $dev l]
    rect poly [expr {$x1 - $l / 2}] [expr {min($y, $end)}] [expr {$x1 + $l / 2}] [expr {max($y, $end)}]
    rect poly [expr {$x1 - 0.165}] [expr {$y - 0.135}] [expr {$x1 + 0.165}] [expr {$y + 0.135}]
    rect polycont [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x1 + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x1 + 0.145}] [expr {$y + 0.115}]
    # the unused far contact gets enough metal1 for the area rule
    lassign [center $far] xf yf
    rect metal1 [expr {$xf - 0.25}] [expr {$yf - 0.115}] [expr {$xf + 0.25}] [expr {$yf + 0.115}]
    list $x0 $x1 $y
}

# One driver: stack and parallel are the placed cells, inner the one next to the switch. The
# output runs on metal2 across the near ends of the columns, the supply columns leave by the far
# ends, and each gate goes down or up to its track from its pad.
proc driver {stack parallel inner face input preset out mid tie spine_x} {
    set outer [expr {$inner eq "stack" ? $parallel : $stack}]
    set inner_dev [expr {$inner eq "stack" ? $stack : $parallel}]
    lassign [dict get $stack s0] a b c d
    set near [expr {$face < 0 ? $b : $d}]
    set y_out [expr {$near - $face * 0.18}]

    # output
    set xs [list $tie]
    foreach {dev k} [list $stack 0 $parallel 1] {
        set x [center_x [dict get $dev s$k]]
        cut via1 [expr {$x - 0.13}] [expr {min($near - $face * 0.05, $near - $face * 0.31)}] [expr {$x + 0.13}] [expr {max($near - $face * 0.05, $near - $face * 0.31)}]
        lappend xs $x
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$y_out - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$y_out + 0.165}]
    cut via1 [expr {$tie - 0.13}] [expr {$y_out - 0.13}] [expr {$tie + 0.13}] [expr {$y_out + 0.13}]
    net $out metal2 [lindex $xs 1] $y_out
    # the label needs metal1 of the top cell under it
    lassign [center [dict get $stack s1]] x y
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    net $mid metal1 $x $y

    # supply columns to the far side
    foreach {dev k} [list $stack 2 $parallel 0 $parallel 2] {
        lassign [dict get $dev s$k] a b c d
        lassign [dict get $dev ring] - rb - rd
        set x [expr {($a + $c) / 2.0}]
        set far [expr {$face < 0 ? $d : $b}]
        set ring_far [expr {$face < 0 ? $rd : $rb}]
        set start [expr {$near - $face * 0.6}]
        # a short column keeps one cut at its far end
        if {abs($start - $far) < 0.31} { set start [expr {$far + $face * 0.31}] }
        cut via1 [expr {$x - 0.13}] [expr {min($start, $far + $face * 0.05)}] [expr {$x + 0.13}] [expr {max($start, $far + $face * 0.05)}]
        set outside [expr {$ring_far - $face * 0.18}]
        rect metal2 [expr {$x - 0.165}] [expr {min($start, $outside)}] [expr {$x + 0.165}] [expr {max($start, $outside)}]
        cut via1 [expr {$x - 0.13}] [expr {$outside - 0.2}] [expr {$x + 0.13}] [expr {$outside + 0.2}]
    }

    # gates: the first finger of each cell to the input, the second to preset
    foreach dev [list $stack $parallel] {
        lassign [near_pads $dev $face] x0 x1 y
        set y [expr {$y + $face * 0.2}]
        foreach x [list $x0 $x1] name [list $input $preset] {
            cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            stub $name $x $y
        }
    }

    # rings: the inner cell's apron joins the row's strap, the outer cell's runs to its spine
    lassign [dict get $outer ring] oa ob oc od
    lassign [dict get $inner_dev ring] ia - ic -
    set side [expr {$oa > $ia ? 1 : -1}]
    set ring_far [expr {$face < 0 ? $od : $ob}]
    set y_spine [expr {$ring_far - $face * 0.4}]
    apron $outer $face [expr {$y_spine - $face * 0.15}]
    set x_end [expr {$side > 0 ? $oc - 0.29 : $oa + 0.29}]
    rect metal1 [expr {min($x_end, $spine_x)}] [expr {$y_spine - 0.15}] [expr {max($x_end, $spine_x)}] [expr {$y_spine + 0.15}]
    spine_tap $spine_x $y_spine
}

# driver cells beside each switch, with the gap between a cell of each type
proc place_beside {key face edge x_edge side orient} {
    set info $::cell($key)
    set x [expr {$x_edge + $side * [half_width $info]}]
    set y [expr {$face < 0 ? $edge + [half_height $info] : $edge - [half_height $info]}]
    place $info $x $y $orient
}

set well_gap 0.7
set x [expr {$tie(xmp3) - 0.45}]
set uv_p [place_beside uv_p -1 $p_switch_bottom $x -1 0]
set x [expr {[lindex [dict get $uv_p ring] 0] - $well_gap}]
set uv_n [place_beside uv_n -1 $p_switch_bottom $x -1 h]
driver $uv_n $uv_p parallel -1 up preset_b sw_up_v up_v_mid $tie(xmp3) -$vss_spine

set x [expr {$tie(xmp4) + 0.45}]
set ud_p [place_beside ud_p -1 $p_switch_bottom $x 1 0]
set x [expr {[lindex [dict get $ud_p ring] 2] + $well_gap}]
set ud_n [place_beside ud_n -1 $p_switch_bottom $x 1 0]
driver $ud_p $ud_n stack -1 up_b preset sw_up_d up_d_mid $tie(xmp4) $vss_spine

set x [expr {$tie(xmn3) - 0.45}]
set dv_n [place_beside dv_n 1 $n_switch_top $x -1 v]
set x [expr {[lindex [dict get $dv_n ring] 0] - $well_gap}]
set dv_p [place_beside dv_p 1 $n_switch_top $x -1 180]
driver $dv_p $dv_n parallel 1 dn_b preset_n sw_dn_v dn_v_mid $tie(xmn3) -$vdd_spine

set x [expr {$tie(xmn4) + 0.45}]
set dd_n [place_beside dd_n 1 $n_switch_top $x 1 v]
set x [expr {[lindex [dict get $dd_n ring] 2] + $well_gap}]
set dd_p [place_beside dd_p 1 $n_switch_top $x 1 v]
driver $dd_n $dd_p stack 1 dn preset_b_n sw_dn_d dn_d_mid $tie(xmn4) $vdd_spine

# inner cells' aprons to the straps
apron $uv_p -1 [expr {$vdd_strap + 0.15}]
apron $ud_p -1 [expr {$vdd_strap + 0.15}]
apron $dv_n 1 [expr {$vss_strap - 0.15}]
apron $dd_n 1 [expr {$vss_strap - 0.15}]
foreach side {-1 1} {
    spine_tap [expr {$side * $vdd_spine}] $vdd_strap
    spine_tap [expr {$side * $vss_spine}] $vss_strap
}

# wells of the switch rows
foreach group [list [list $uv_p $xmp3 $xmp4 $ud_p] [list $dv_p] [list $dd_p]] {
    set boxes [lmap dev $group {dict get $dev ring}]
    set a [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set b [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set c [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set d [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    rect nwell [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
}

# replica amplifier
# Its NMOS devices stand in a row beside the n switches and its PMOS devices beside the p
# switches, so vctrl and dummy run straight on from the switches and the amplifier's inner nets
# cross between the rows on the bundle's track heights, which the bundle leaves free here. Every
# gate is tied beside its device on the right.
set amp_left 21.8
foreach {name level} {amp_p_l preset_n amp_p_m_n preset_b_n amp_p_r_n dn_b amp_n_m_n preset_n amp_n_l_n preset_b_n
        amp_n_r_n preset_n amp_p_m preset amp_p_l_p preset_b amp_p_r preset amp_n_l preset amp_n_r preset_b amp_n_m up_b} {
    set track($name) $track($level)
}
set track(amp_n_tail) [list [expr {$vss_strap + 2.85}] 0.6]
set track(amp_p_tail) [list [expr {$vdd_strap - 1.6}] 0.6]

# a device in a row, its ring's left edge at x, and the x of its gate tie
proc row_device {key face edge x} {
    place_beside $key $face $edge $x 1 0
}

proc tie_x {dev} { expr {[lindex [dict get $dev ring] 2] + 0.45} }
proc next_x {dev} { expr {[lindex [dict get $dev ring] 2] + 1.2} }

# both pad rows joined by a metal1 strap beside the device; returns the strap's x, bottom and top
proc gate_strap {dev} {
    set x [tie_x $dev]
    gate $dev 1e9 [expr {$x + 0.2}]
    lassign [dict get $dev pads] - - - top
    lassign [dict get $dev under] - bottom - -
    rect metal1 [expr {$x - 0.175}] [expr {$bottom - 0.03}] [expr {$x + 0.175}] [expr {$top + 0.03}]
    return [list $x $bottom $top]
}

# the strap, and a via on the side facing y
proc gate_tie {dev toward} {
    lassign [gate_strap $dev] x bottom top
    set y [expr {$toward > ($bottom + $top) / 2.0 ? $top + 0.2 : $bottom - 0.2}]
    rect metal1 [expr {$x - 0.175}] [expr {min($y, ($bottom + $top) / 2.0)}] [expr {$x + 0.175}] [expr {max($y, ($bottom + $top) / 2.0)}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    list $x $y
}

proc gate_to {dev name} {
    lassign [gate_tie $dev [track_y $name]] x y
    stub $name $x $y
}

# a supply column out past the far ring bar, onto the device's apron
proc supply {dev k face} {
    lassign [dict get $dev s$k] a b c d
    lassign [dict get $dev ring] - rb - rd
    set x [expr {($a + $c) / 2.0}]
    set ring_far [expr {$face < 0 ? $rd : $rb}]
    # the via spans the gap between the ring's tie and the apron
    set outside [expr {$ring_far - $face * 0.18}]
    cut via1 [expr {$x - 0.13}] [expr {$b + 0.05}] [expr {$x + 0.13}] [expr {$d - 0.05}]
    rect metal2 [expr {$x - 0.165}] [expr {min($b, $outside)}] [expr {$x + 0.165}] [expr {max($d, $outside)}]
    cut via1 [expr {$x - 0.13}] [expr {$outside - 0.2}] [expr {$x + 0.13}] [expr {$outside + 0.2}]
}

# NMOS row: near side up
set x $amp_left
foreach {name key} {XMB5 n_load_output XMB3 n_load XMB4 n_load XMB6 n_load XMA7 n_mirror XMA8 n_output XMA1 n_input XMAT n_tail XMA2 n_input} {
    set amp($name) [row_device $key 1 $n_switch_top $x]
    set x [next_x $amp($name)]
    apron $amp($name) 1 [expr {$vss_strap - 0.15}]
}
set amp_n_right [tie_x $amp(XMA2)]

# PMOS row: near side down
set x $amp_left
foreach {name key} {XMB8 p_load_output XMB7 p_load XMB1 p_input XMBT p_tail XMB2 p_input XMA3 p_load XMA4 p_load XMA6 p_load XMA5 p_load_output} {
    set amp($name) [row_device $key -1 $p_switch_bottom $x]
    set x [next_x $amp($name)]
    apron $amp($name) -1 [expr {$vdd_strap + 0.15}]
}
set amp_p_right [tie_x $amp(XMA5)]

# output devices: drains on dummy, sources on the rails
foreach {name face} {XMB5 1 XMA8 1 XMB8 -1 XMA5 -1} {
    for {set k 0} {$k <= 9} {incr k} {
        if {$k % 2} { drop $amp($name) $k dummy } else { supply $amp($name) $k $face }
    }
}
gate_to $amp(XMB5) amp_p_l
gate_to $amp(XMA8) amp_n_m_n
gate_to $amp(XMB8) amp_p_m
gate_to $amp(XMA5) amp_n_l

# diode loads and mirrors, one finger each: drain on its own net, source on the rail
foreach {name net gate face} {XMB3 amp_p_l amp_p_l 1 XMB4 amp_p_r_n amp_p_r_n 1 XMB6 amp_p_m_n amp_p_r_n 1
        XMA7 amp_n_m_n amp_n_m_n 1 XMB7 amp_p_m amp_p_m -1 XMA3 amp_n_l amp_n_l -1 XMA4 amp_n_r amp_n_r -1
        XMA6 amp_n_m amp_n_r -1} {
    drop $amp($name) 1 $net
    supply $amp($name) 0 $face
    gate_to $amp($name) $gate
}

# input pairs and tails
foreach {name net gate tail} {XMA1 amp_n_l_n vctrl amp_n_tail XMA2 amp_n_r_n dummy amp_n_tail
        XMB1 amp_p_l_p vctrl amp_p_tail XMB2 amp_p_r dummy amp_p_tail} {
    drop $amp($name) 1 $net
    drop $amp($name) 0 $tail
    drop $amp($name) 2 $tail
    gate_to $amp($name) $gate
}

# Each inner net has a piece on the lower row's side of the channel and one on the upper row's,
# joined on metal4, so that no stub from one row crosses a stub from the other.
foreach {lower upper x} {amp_p_l amp_p_l_p 34.9 amp_p_m_n amp_p_m 35.8 amp_p_r_n amp_p_r 42.0
        amp_n_m_n amp_n_m 54.5 amp_n_l_n amp_n_l 55.4 amp_n_r_n amp_n_r 60.0} {
    foreach name [list $lower $upper] {
        lappend landed($name) $x
        stack 3 4 $x [track_y $name] 0.4
    }
    rect metal4 [expr {$x - 0.3}] [expr {[track_y $lower] - 0.3}] [expr {$x + 0.3}] [expr {[track_y $upper] + 0.3}]
}
drop $amp(XMAT) 1 amp_n_tail
supply $amp(XMAT) 0 1
supply $amp(XMAT) 2 1
foreach k {1 3} { drop $amp(XMBT) $k amp_p_tail }
foreach k {0 2 4} { supply $amp(XMBT) $k -1 }

# The tails' gates are led out on the far side, onto metal4 risers to vbn and vbp.
set bias_tie(vbn) [gate_tie $amp(XMAT) 0]
set bias_tie(vbp) [gate_tie $amp(XMBT) 100]
foreach name {vbn vbp} {
    lassign $bias_tie($name) x y
    stack 1 4 $x $y 0.5
}

# tracks of the amplifier
foreach name {amp_n_tail amp_p_tail amp_p_l amp_p_r amp_p_m amp_n_l amp_n_r amp_n_m amp_p_l_p amp_p_m_n amp_p_r_n amp_n_m_n amp_n_l_n amp_n_r_n} { bus $name }
set amp_right [expr {max($amp_n_right, $amp_p_right)}]
set boxes [lmap name {XMB8 XMA5} {dict get $amp($name) ring}]
set top [tcl::mathfunc::max {*}[lmap name {XMB8 XMB7 XMB1 XMBT XMB2 XMA3 XMA4 XMA6 XMA5} {lindex [dict get $amp($name) ring] 3}]]
rect nwell [expr {[lindex $boxes 0 0] - 0.2}] [expr {$p_switch_bottom - 0.2}] [expr {[lindex $boxes 1 2] + 0.2}] [expr {$top + 0.2}]

# preset inverter, left of the dn_v driver
set inverter_p [place_beside p_inverter 1 $n_switch_top [expr {[lindex [dict get $dv_p ring] 0] - 1.15}] -1 180]
set inverter_n [place_beside n_inverter 1 $n_switch_top [expr {[lindex [dict get $inverter_p ring] 0] - $well_gap}] -1 v]
set pads {}
foreach dev [list $inverter_p $inverter_n] {
    set one [dict get $dev pads]
    set two [dict get $dev under]
    set near [expr {[lindex $one 1] > [lindex $two 1] ? $one : $two}]
    set far [expr {$near eq $one ? $two : $one}]
    lassign [center $near] x y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.315}]
    cut via1 [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {$y + 0.33}]
    stub preset_n $x [expr {$y + 0.2}]
    lassign [center $far] xf yf
    rect metal1 [expr {$xf - 0.25}] [expr {$yf - 0.115}] [expr {$xf + 0.25}] [expr {$yf + 0.115}]
}
lassign [dict get $inverter_p s1] a - c d
set y_out [expr {$d - 0.18}]
set xs {}
foreach dev [list $inverter_p $inverter_n] {
    set x [center_x [dict get $dev s1]]
    cut via1 [expr {$x - 0.13}] [expr {$d - 0.31}] [expr {$x + 0.13}] [expr {$d - 0.05}]
    lappend xs $x
}
set x_line [expr {([lindex [dict get $inverter_p ring] 0] + [lindex [dict get $inverter_n ring] 2]) / 2.0}]
rect metal2 [expr {[lindex $xs 1] - 0.165}] [expr {$y_out - 0.165}] [expr {[lindex $xs 0] + 0.165}] [expr {$y_out + 0.165}]
stub preset_b_n $x_line $y_out
# preset_b up to the upper rows' track on metal4
stack 3 4 $x_line [track_y preset_b_n] 0.4
stack 3 4 $x_line [track_y preset_b] 0.4
rect metal4 [expr {$x_line - 0.3}] [expr {[track_y preset_b_n] - 0.3}] [expr {$x_line + 0.3}] [expr {[track_y preset_b] + 0.3}]
lappend landed(preset_b) $x_line
supply $inverter_p 0 1
supply $inverter_n 0 1
apron $inverter_p 1 [expr {[lindex [dict get $dv_p ring] 1] - 0.4}]
set y [expr {[lindex [dict get $inverter_n ring] 1] - 0.8}]
apron $inverter_n 1 [expr {$y - 0.15}]
rect metal1 [expr {-$vss_spine}] [expr {$y - 0.15}] [expr {[lindex [dict get $inverter_n ring] 2] - 0.29}] [expr {$y + 0.15}]
spine_tap -$vss_spine $y
lassign [dict get $inverter_n ring] a b c d
lassign [dict get $inverter_p ring] - - c2 d2
rect nwell [expr {[lindex [dict get $inverter_p ring] 0] - 0.2}] [expr {[lindex [dict get $inverter_p ring] 1] - 0.2}] [expr {[lindex [dict get $dv_p ring] 0]}] [expr {$d2 + 0.2}]

# vbp spine: the sink cascode reference's drain, the source cascode reference's drain and the
# source reference's gate, on metal4 over the axis
set vbp_x 0.8
foreach name {vbp_low vbp_mid vbp} {
    lappend landed($name) $vbp_x
    stack 3 4 $vbp_x [track_y $name] 0.4
}
rect metal4 [expr {$vbp_x - 0.3}] [expr {[track_y vbp_low] - 0.3}] [expr {$vbp_x + 0.3}] [expr {[track_y vbp] + 0.3}]

# cascode bias, below the amplifier
# The vcp and vcn tracks cross the row at mid height and take the drains and gates from there.
set bias_y 12.5
array set track {
    vcp_low {11.8 0.6}
}
set x 23.0
foreach {name key} {XMCP2 p_bias XMCN1 p_bias} {
    set bias($name) [place $cell($key) [expr {$x + [half_width $cell($key)]}] $bias_y]
    set x [expr {[next_x $bias($name)] + 1.6}]
}
set x [expr {$x + 0.6}]
foreach {name key} {XMCP1 n_bias XMCN2 n_bias_lvt} {
    set bias($name) [place $cell($key) [expr {$x + [half_width $cell($key)]}] $bias_y]
    set x [next_x $bias($name)]
}
set bias_right $x
set bias(XRCP) [place $cell(r35) [expr {[lindex [dict get $bias(XMCP2) ring] 0] - 1.0}] $bias_y]
set bias(XRCN1) [place $cell(r35) [expr {[lindex [dict get $bias(XMCN1) ring] 0] - 1.0}] $bias_y]
set bias(XRCN2) [place $cell(r45) [expr {$bias_right + 0.5}] $bias_y]
set bias_right [expr {$bias_right + 1.5}]

# mid-height taps of a column or a gate tie onto a track
proc tap_column {dev k name} {
    lassign [dict get $dev s$k] a b c d
    set x [expr {($a + $c) / 2.0}]
    cut via1 [expr {$x - 0.13}] [expr {$b + 0.05}] [expr {$x + 0.13}] [expr {$d - 0.05}]
    rect metal2 [expr {$x - 0.165}] $b [expr {$x + 0.165}] $d
    land $name $x
}

proc tap_gate {dev name} {
    lassign [gate_strap $dev] x
    stack 1 3 $x [track_y $name] 0.3
    lappend ::landed($name) $x
}

tap_column $bias(XMCP2) 1 vcp_low
tap_gate $bias(XMCP2) vcp_low
tap_gate $bias(XMCN1) vcp_low
tap_column $bias(XMCP1) 1 vcp_low
tap_column $bias(XMCN1) 1 vcn
tap_column $bias(XMCN2) 1 vcn
tap_gate $bias(XMCN2) vcn

# sources down to their resistors
proc to_resistor {dev columns res end y} {
    set xs {}
    foreach k $columns {
        lassign [dict get $dev s$k] a b c d
        set x [expr {($a + $c) / 2.0}]
        cut via1 [expr {$x - 0.13}] [expr {$b + 0.05}] [expr {$x + 0.13}] [expr {$d - 0.05}]
        rect metal2 [expr {$x - 0.165}] [expr {min($b, $y)}] [expr {$x + 0.165}] [expr {max($d, $y)}]
        lappend xs $x
    }
    lassign [dict get $res $end] a b c d
    set x [expr {($a + $c) / 2.0}]
    set y_cut [expr {$end eq "bottom0" ? $b + 0.3 : $d - 0.3}]
    cut via1 $a [expr {$y_cut - 0.15}] $c [expr {$y_cut + 0.15}]
    rect metal2 [expr {$x - 0.165}] [expr {min($y, $y_cut)}] [expr {$x + 0.165}] [expr {max($y, $y_cut)}]
    lappend xs $x
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$y - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$y + 0.165}]
}
lassign [dict get $bias(XMCP2) ring] - b - -
to_resistor $bias(XMCP2) {0 2} $bias(XRCP) bottom0 [expr {$b - 0.5}]
to_resistor $bias(XMCN1) {0 2} $bias(XRCN1) bottom0 [expr {$b - 0.5}]
lassign [dict get $bias(XMCN2) ring] - - - d
to_resistor $bias(XMCN2) {0} $bias(XRCN2) top0 [expr {$d + 0.5}]

# bias supplies: vdd above the PMOS devices, vss below the NMOS devices
set bias_vdd [expr {$bias_y + 5.2}]
set bias_vss [expr {$bias_y - 5.0}]
foreach name {XMCP2 XMCN1} { apron $bias($name) -1 [expr {$bias_vdd + 0.15}] }
foreach name {XMCP1 XMCN2} { apron $bias($name) 1 [expr {$bias_vss - 0.15}] }
supply $bias(XMCP1) 0 1
supply $bias(XMCP1) 2 1
foreach {name end y} [list XRCP top0 $bias_vdd XRCN1 top0 $bias_vdd XRCN2 bottom0 $bias_vss] {
    lassign [dict get $bias($name) $end] a b c d
    rect metal1 [expr {$a - 0.05}] [expr {min($b, $y)}] [expr {$c + 0.05}] [expr {max($d, $y)}]
}
rect metal1 [expr {$vdd_spine - 0.5}] [expr {$bias_vdd - 0.15}] [expr {[lindex [dict get $bias(XMCN1) ring] 2]}] [expr {$bias_vdd + 0.15}]
rect metal1 [expr {$vss_spine - 0.5}] [expr {$bias_vss - 0.15}] $bias_right [expr {$bias_vss + 0.15}]
spine_tap $vdd_spine $bias_vdd
spine_tap $vss_spine $bias_vss
foreach name {XMCP2 XMCN1} {
    lassign [dict get $bias($name) ring] a b c d
    rect nwell [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
}

# XMCP1's gate on vbn, below the row
lassign [gate_tie $bias(XMCP1) 0] x y
stub vbn $x $y

# vcp rises to the source cascodes' track on metal4 at the amplifier's left
set vcp_x 20.6
foreach name {vcp_low vcp} {
    lappend landed($name) $vcp_x
    stack 3 4 $vcp_x [track_y $name] 0.4
}
rect metal4 [expr {$vcp_x - 0.3}] [expr {[track_y vcp_low] - 0.3}] [expr {$vcp_x + 0.3}] [expr {[track_y vcp] + 0.3}]

# vbn to the amplifier's tail, and vbp down to its PMOS tail
lassign $bias_tie(vbn) x y
set vbn_x [expr {$bias_right + 0.8}]
lappend landed(vbn) $vbn_x
stack 3 4 $vbn_x [track_y vbn] 0.4
rect metal4 [expr {$vbn_x - 0.3}] [expr {[track_y vbn] - 0.3}] [expr {$vbn_x + 0.3}] [expr {$y - 2.5}]
rect metal4 [expr {$vbn_x - 0.3}] [expr {$y - 3.1}] [expr {$x + 0.3}] [expr {$y - 2.5}]
rect metal4 [expr {$x - 0.3}] [expr {$y - 3.1}] [expr {$x + 0.3}] [expr {$y + 0.3}]
lassign $bias_tie(vbp) x y
lappend landed(vbp) $x
stack 3 4 $x [track_y vbp] 0.4
rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {[track_y vbp] + 0.3}]

# supply spines, on the rails at their ends
foreach side {-1 1} {
    set x [expr {$side * $vss_spine}]
    rect metal4 [expr {$x - $spine_width / 2}] 0.0 [expr {$x + $spine_width / 2}] [expr {$vdd_strap - 0.6}]
    cut via3 [expr {$x - 0.45}] 0.3 [expr {$x + 0.45}] 1.7
    set x [expr {$side * $vdd_spine}]
    rect metal4 [expr {$x - $spine_width / 2}] [expr {$side > 0 ? $bias_vdd - 0.5 : 23.5}] [expr {$x + $spine_width / 2}] [lindex $vdd_rail 1]
    cut via3 [expr {$x - 0.45}] [expr {[lindex $vdd_rail 0] + 0.3}] [expr {$x + 0.45}] [expr {[lindex $vdd_rail 1] - 0.3}]
}

# the straps run on across the amplifier
rect metal1 [expr {-$vdd_spine - 0.5}] [expr {$vdd_strap - 0.15}] [expr {$amp_right}] [expr {$vdd_strap + 0.15}]
rect metal1 [expr {-$vss_spine - 0.5}] [expr {$vss_strap - 0.15}] [expr {$amp_right}] [expr {$vss_strap + 0.15}]

# preset comes in on the upper rows' track and reaches the lower rows' on metal4 at the edge
set preset_x -26.0
stack 3 4 $preset_x [track_y preset] 0.4
stack 3 4 $preset_x [track_y preset_n] 0.4
rect metal4 [expr {$preset_x - 0.3}] [expr {[track_y preset_n] - 0.3}] [expr {$preset_x + 0.3}] [expr {[track_y preset] + 0.3}]

# small MIMs: vcp's and vcn's below the amplifier, vbp's above the rail
set x [expr {$vbn_x + 1.5}]
lassign [dict get $cell(mim_cascode) boxes plate] a b c d
set mim_vcp [place $cell(mim_cascode) [expr {$x - $a}] [expr {3.8 - $b}]]
lassign [dict get $mim_vcp plate] a b c d
set mim_vcn [place $cell(mim_cascode) [expr {$c + 1.5 - [lindex [dict get $cell(mim_cascode) boxes plate] 0]}] [expr {3.8 - [lindex [dict get $cell(mim_cascode) boxes plate] 1]}]]
rect metal3 [lindex $landed(vcp_low) 0] [expr {[track_y vcp_low] - 0.3}] [expr {$a + 0.5}] [expr {[track_y vcp_low] + 0.3}]
lassign [dict get $mim_vcn plate] a b c d
rect metal3 [expr {$a + 1.0}] [lindex $vss_rail 1] [expr {$a + 4.0}] $b
lassign [dict get $mim_vcp capm] a b c d
stack 1 4 [expr {($a + $c) / 2.0}] $bias_vdd 0.5
rect metal4 [expr {($a + $c) / 2.0 - 1.0}] [expr {$d - 1.0}] [expr {($a + $c) / 2.0 + 1.0}] [expr {$bias_vdd + 0.3}]
rect metal1 [expr {$vdd_spine - 0.5}] [expr {$bias_vdd - 0.15}] [expr {($a + $c) / 2.0 + 0.3}] [expr {$bias_vdd + 0.15}]
set x [expr {[lindex $landed(vcn) end] + 0.0}]
set x_vcn [expr {[tcl::mathfunc::max {*}$landed(vcn)] + 0.8}]
lappend landed(vcn) $x_vcn
lassign [dict get $mim_vcn capm] a b c d
# vcn goes over the vcp MIM in metal3, across the vbn riser, and down into its own MIM in metal4
set y [expr {$bias_vdd - 1.5}]
rect metal3 [expr {$x_vcn - 0.3}] [expr {[track_y vcn] - 0.3}] [expr {$x_vcn + 0.3}] [expr {$y + 0.3}]
rect metal3 [expr {$x_vcn - 0.3}] [expr {$y - 0.3}] [expr {$a + 3.0}] [expr {$y + 0.3}]
stack 3 4 [expr {$a + 2.5}] $y 0.4
rect metal4 [expr {$a + 2.0}] [expr {$d - 1.0}] [expr {$a + 3.0}] [expr {$y + 0.3}]

# vbp's MIM above the amplifier, its plate on the end of the vbp track
lassign [dict get $cell(mim_vbp) boxes plate] a b c d
set mim_vbp [place $cell(mim_vbp) [expr {[lindex $bias_tie(vbp) 0] + 2.0 - $a}] [expr {$vdd_strap + 1.0 - $b}]]
lassign [dict get $mim_vbp plate] a b c d
lappend landed(vbp) [expr {$a + 1.0}]
lassign [dict get $mim_vbp capm] a b c d
set x [expr {$c - 3.0}]
set vdd_right [expr {$c + 1.0}]
rect metal4 [expr {$x - 1.0}] [expr {$d - 1.0}] [expr {$x + 1.0}] [expr {[lindex $vdd_rail 1] - 0.2}]
cut via3 [expr {$x - 0.6}] [expr {[lindex $vdd_rail 0] + 0.4}] [expr {$x + 0.6}] [expr {[lindex $vdd_rail 1] - 0.4}]

# hold capacitors on the dummy node, two by two at the right, tops joined in metal4 and plates in
# metal3, fed from the dummy track and down to the vss rail
lassign [dict get $mim_vcn plate] - - c -
set hold_x [expr {max($c, $amp_right) + 3.0}]
set hold_y 8.0
lassign [dict get $cell(hold) boxes plate] a b c d
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set hold($i,$j) [place $cell(hold) [expr {$hold_x + $i * 34.4 - $a}] [expr {$hold_y + $j * 31.4 - $b}]]
    }
}
foreach {one two} {0,0 1,0 0,1 1,1 0,0 0,1 1,0 1,1} {
    lassign [dict get $hold($one) plate] a b c d
    lassign [dict get $hold($two) plate] e f g h
    lassign [dict get $hold($one) capm] p q r s
    lassign [dict get $hold($two) capm] w x y z
    if {$e > $c} {
        rect metal3 $c [expr {$b + 2.0}] $e [expr {$b + 6.0}]
        rect metal4 [expr {$r - 1.0}] [expr {$q + 8.0}] [expr {$w + 1.0}] [expr {$q + 12.0}]
    } else {
        rect metal3 [expr {$a + 2.0}] $d [expr {$a + 6.0}] $f
        rect metal4 [expr {$p + 8.0}] [expr {$s - 1.0}] [expr {$p + 12.0}] [expr {$x + 1.0}]
    }
}
lassign [dict get $hold(0,0) plate] a b c d
rect metal3 [expr {$a + 2.0}] [lindex $vss_rail 1] [expr {$a + 6.0}] $b
set hold_right [lindex [dict get $hold(1,0) plate] 2]
lassign [dict get $hold(0,1) capm] a b c d
set x [expr {$hold_x - 1.5}]
lappend landed(dummy) $x
stack 3 4 $x [track_y dummy] 0.4
rect metal4 [expr {$x - 0.3}] [expr {[track_y dummy] - 0.5}] [expr {$a + 2.0}] [expr {[track_y dummy] + 0.5}]

# rails and wells
rect metal3 $left_edge [lindex $vss_rail 0] $hold_right [lindex $vss_rail 1]
rect metal3 $left_edge [lindex $vdd_rail 0] $vdd_right [lindex $vdd_rail 1]
foreach row [list $source_cascode $source] {
    lassign [dict get [lindex $row 0] ring] a b - d
    lassign [dict get [lindex $row end] ring] - - c -
    rect nwell [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
}

# tracks across the matched rows
bus preset $left_edge
bus preset_n $left_edge
bus preset_b_n
bus preset_b
bus dn_b $left_edge
bus dn $left_edge
bus up $left_edge
bus up_b $left_edge
bus vctrl
bus dummy
bus ref_s
bus sink_s [expr {-2.72 * 2 - 0.6}] [expr {2.72 * 2 + 0.6}]
bus vcn
bus vbn $left_edge
bus vcp_low
bus vbp_low
bus sink_c
bus source_c
bus vbp_mid
bus vcp
bus source_s
bus vbp

# ports and inner nets
set x [expr {$left_edge + 0.3}]
pin vdd metal3 $x [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] 1
pin vss metal3 $x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] 2
pin vbn metal3 $x [track_y vbn] 3
foreach {name index} {up 4 up_b 5 dn 6 dn_b 7 preset 8} { pin $name metal3 $x [track_y $name] $index }
pin vctrl metal3 [expr {[tcl::mathfunc::min {*}$landed(vctrl)] - 0.1}] [track_y vctrl] 9
net vbp metal3 [expr {$vbp_x + 0.5}] [track_y vbp]
foreach name {ref_s sink_s vcn sink_c dummy preset_b source_c vcp source_s
        amp_p_l amp_p_r amp_p_m amp_n_l amp_n_r amp_n_m amp_n_tail amp_p_tail} {
    net $name metal3 [expr {[tcl::mathfunc::min {*}$landed($name)] - 0.1}] [track_y $name]
}
set dev [reference $source]
lassign [dict get $dev s1] a b c d
net ref_p metal2 [expr {($a + $c) / 2.0}] [expr {$b - 0.5}]
foreach {name dev k} [list vcp_r $bias(XMCP2) 0 vcn_p $bias(XMCN1) 0 vcn_r $bias(XMCN2) 0] {
    lassign [dict get $dev s$k] a b c d
    net $name metal2 [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]
}

# outputs
select top cell
writeall force
gds write charge_pump.gds
# abstract for placement: pins on their labelled metal, the rest one obstruction a layer
lef write charge_pump.lef -hide
quit -noprompt
