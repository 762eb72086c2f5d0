# charge_pump layout from the kit's device generators

source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain charge_pump*.mag charge_pump.gds charge_pump.lef] { file delete $old }
drc off

# generated devices
# The l = 0.15 devices get a wider contact pitch, so that every source and drain column can carry
# its own metal2 strip at 0.15 um spacing.
set wide {gate_to_diffcont 0.2}
foreach {key device params} [list \
    sink nfet_01v8 {w 3.44 l 0.5 nf 2} \
    sink_cascode nfet_01v8_lvt {w 5 l 0.35 nf 2} \
    source pfet_01v8 {w 6 l 0.5 nf 8} \
    source_cascode pfet_01v8_lvt {w 6 l 0.5 nf 6} \
    n_small nfet_01v8 [concat {w 0.5 l 0.15 nf 1} $wide] \
    n_gate nfet_01v8 [concat {w 1 l 0.15 nf 1} $wide] \
    n_switch nfet_01v8 [concat {w 4 l 0.15 nf 4} $wide] \
    n_tail nfet_01v8 {w 2 l 0.5 nf 2} \
    n_bias_lvt nfet_01v8_lvt {w 6 l 0.35 nf 1} \
    n_input nfet_01v8_lvt {w 4 l 0.5 nf 2} \
    n_mirror nfet_01v8 {w 4 l 0.5 nf 1} \
    n_output nfet_01v8 {w 4 l 0.5 nf 9} \
    n_load nfet_01v8_lvt {w 2 l 0.5 nf 1} \
    n_load_output nfet_01v8_lvt {w 2 l 0.5 nf 9} \
    p_small pfet_01v8 [concat {w 1 l 0.15 nf 1} $wide] \
    p_gate pfet_01v8 [concat {w 2 l 0.15 nf 1} $wide] \
    p_switch pfet_01v8 [concat {w 5 l 0.15 nf 8} $wide] \
    p_bias pfet_01v8_lvt {w 6 l 0.5 nf 2} \
    p_load pfet_01v8_lvt {w 4 l 0.5 nf 1} \
    p_load_output pfet_01v8_lvt {w 4 l 0.5 nf 9} \
    p_tail pfet_01v8 {w 6 l 0.5 nf 2} \
    p_input pfet_01v8_lvt {w 4 l 0.5 nf 2}] {
    set cell($key) [transistor charge_pump_$key $device $params]
}
set cell(r35) [resistor charge_pump_res35 3.5]
set cell(r45) [resistor charge_pump_res45 4.5]
set dummy_cap [capacitor charge_pump_mim_hold 30 28]
set bias_cap [capacitor charge_pump_mim_vbp 20 20]
set small_cap [capacitor charge_pump_mim_cascode 10 10]

load charge_pump

# netlist by row from the bottom, each device as {name cell drain gate source}
# The matched rows hold the reference in the middle of its four copies, with a shorted dummy at
# each end.
set rows {
    {matched n sink {XMN1a XMN1b XMR1 XMN1c XMN1d} {sink_s sink_s ref_s sink_s sink_s} vbn vss}
    {matched n sink_cascode {XMN2a XMN2b XMR2 XMN2c XMN2d} {sink_c sink_c vbp sink_c sink_c} vcn {sink_s sink_s ref_s sink_s sink_s}}
    {misc n {
        {XMN3 n_switch vctrl sw_dn_v sink_c}
        {XMN4 n_switch dummy sw_dn_d sink_c}
        {XTDV1 n_gate dn preset_b sw_dn_v}
        {XTDV3 n_small sw_dn_v preset vss}
        {XTDD1 n_gate dn_b preset_b sw_dn_d}
        {XTUV1 n_gate up_b preset_b sw_up_v}
        {XTUD1 n_gate up preset_b sw_up_d}
        {XTUD3 n_small sw_up_d preset vss}
        {XMNI n_small preset_b preset vss}
        {XMCP1 n_tail vcp vbn vss}
        {XMCN2 n_bias_lvt vcn vcn vcn_r}
        {XRCN2 r45 vcn_r - vss}
    }}
    {misc n {
        {XMAT n_tail amp_n_tail vbn vss}
        {XMA1 n_input amp_n_l vctrl amp_n_tail}
        {XMA2 n_input amp_n_r dummy amp_n_tail}
        {XMA7 n_mirror amp_n_m amp_n_m vss}
        {XMA8 n_output dummy amp_n_m vss}
        {XMB3 n_load amp_p_l amp_p_l vss}
        {XMB4 n_load amp_p_r amp_p_r vss}
        {XMB6 n_load amp_p_m amp_p_r vss}
        {XMB5 n_load_output dummy amp_p_l vss}
    }}
    {misc p {
        {XMBT p_tail amp_p_tail vbp vdd}
        {XMB1 p_input amp_p_l vctrl amp_p_tail}
        {XMB2 p_input amp_p_r dummy amp_p_tail}
        {XMB7 p_load amp_p_m amp_p_m vdd}
        {XMB8 p_load_output dummy amp_p_m vdd}
        {XMA3 p_load amp_n_l amp_n_l vdd}
        {XMA4 p_load amp_n_r amp_n_r vdd}
        {XMA6 p_load amp_n_m amp_n_r vdd}
        {XMA5 p_load_output dummy amp_n_l vdd}
    }}
    {misc p {
        {XMP3 p_switch vctrl sw_up_v source_c}
        {XMP4 p_switch dummy sw_up_d source_c}
        {XTUV2 p_gate up_b preset sw_up_v}
        {XTUV3 p_small sw_up_v preset_b vdd}
        {XTUD2 p_gate up preset sw_up_d}
        {XTDV2 p_gate dn preset sw_dn_v}
        {XTDD2 p_gate dn_b preset sw_dn_d}
        {XTDD3 p_small sw_dn_d preset_b vdd}
        {XMPI p_small preset_b preset vdd}
        {XMCP2 p_bias vcp vcp vcp_r}
        {XMCN1 p_bias vcn vcp vcn_p}
        {XRCP r35 vdd - vcp_r}
        {XRCN1 r35 vdd - vcn_p}
    }}
    {matched p source_cascode {XMP2a XMP2b XMR4 XMP2c XMP2d} {source_c source_c vbp source_c source_c} vcp {source_s source_s ref_p source_s source_s}}
    {matched p source {XMP1a XMP1b XMR3 XMP1c XMP1d} {source_s source_s ref_p source_s source_s} vbp vdd}
}

# wire widths by net
set heavy {vss vdd vctrl dummy sink_c source_c sink_s source_s}
proc track_width {net} { expr {$net in $::heavy ? 2.0 : ($net in {ref_s ref_p vbp} ? 1.0 : 0.6)} }
proc riser_width {net} { expr {$net in $::heavy ? 1.0 : 0.6} }
proc strip_width {net} { expr {$net in {vctrl dummy sink_c source_c} ? 0.6 : 0.33} }

# terminals
# Every terminal leaves its row on a metal2 vertical to a metal3 track in the channel above or
# below. Each channel is split, with its lower tracks serving the row below and its upper tracks
# the row above, so no vertical from one row can cross one from the other. A net in several places
# joins on a metal4 riser at the left.
proc want {row net side} {
    set channel [expr {$side eq "up" ? $row + 1 : $row}]
    set half [expr {$side eq "up" ? "low" : "high"}]
    if {$net ni [dict get [dict get $::channels $channel] $half]} {
        dict with ::channels $channel { lappend $half $net }
    }
    list $channel $half
}

set channels {}
for {set k 0} {$k <= [llength $rows]} {incr k} { dict set channels $k [dict create low {} high {}] }

# which way each terminal leaves its row
proc side {kind net row_kind role} {
    if {$row_kind eq "matched"} {
        if {$role eq "gate"} { return [expr {$kind eq "n" ? "up" : "down"}] }
        if {$role eq "drain"} { return [expr {$kind eq "n" ? "up" : "down"}] }
        return [expr {$kind eq "n" ? "down" : "up"}]
    }
    if {$kind eq "n"} { return [expr {$net in {vss sink_c} ? "down" : "up"}] }
    return [expr {$net in {vdd source_c} ? "up" : "down"}]
}

set row_index 0
foreach row $rows {
    lassign $row row_kind kind
    want $row_index [expr {$kind eq "n" ? "vss" : "vdd"}] [expr {$kind eq "n" ? "down" : "up"}]
    if {$row_kind eq "matched"} {
        lassign $row - - key names drains gate sources
        want $row_index $gate [side $kind $gate matched gate]
        foreach drain $drains { want $row_index $drain [side $kind $drain matched drain] }
        foreach source [lsort -unique $sources] { want $row_index $source [side $kind $source matched source] }
    } else {
        foreach entry [lindex $row 2] {
            lassign $entry name key drain gate source
            if {[string match r* $key]} {
                want $row_index $drain up
                want $row_index $source down
                continue
            }
            foreach role {drain gate source} net [list $drain $gate $source] { want $row_index $net [side $kind $net misc $role] }
        }
    }
    incr row_index
}

# floorplan in um, rows and channels from the bottom
set pitch_gap 0.3
set y 0.0
set track_y {}
set row_y {}
proc half_height {info} { lassign [dict get $info boxes ring] - b - d; expr {($d - $b) / 2.0} }
for {set k 0} {$k <= [llength $rows]} {incr k} {
    foreach half {low high} {
        foreach net [dict get [dict get $channels $k] $half] {
            set w [track_width $net]
            set y [expr {$y + $pitch_gap + $w / 2.0}]
            dict lappend track_y $net [list $k $half $y]
            set y [expr {$y + $w / 2.0}]
        }
        set y [expr {$y + 0.5}]
    }
    if {$k == [llength $rows]} { break }
    set row [lindex $rows $k]
    set height 0.0
    if {[lindex $row 0] eq "matched"} {
        set height [half_height $cell([lindex $row 2])]
    } else {
        foreach entry [lindex $row 2] {
            set key [lindex $entry 1]
            if {[string match r* $key]} { set height [expr {max($height, 4.2)}] } else { set height [expr {max($height, [half_height $cell($key)])}] }
        }
    }
    set y [expr {$y + 1.2 + $height}]
    lappend row_y $y
    set y [expr {$y + $height + 1.2}]
}
set top_y $y

proc track {net channel half} {
    foreach entry [dict get $::track_y $net] {
        lassign $entry k h y
        if {$k == $channel && $h eq $half} { return $y }
    }
    error "no $net track in channel $channel $half"
}

# metal2 verticals, each checked against the others
set verticals {}
proc vertical {net x1 x2 y1 y2} {
    set a [expr {min($y1, $y2)}]
    set b [expr {max($y1, $y2)}]
    foreach other $::verticals {
        lassign $other n p q r s
        if {$n ne $net && $x1 < $q + 0.14 && $p < $x2 + 0.14 && $a < $s + 0.14 && $r < $b + 0.14} {
            error "metal2 of $net at [grid $x1] [grid $a] runs into $n"
        }
    }
    lappend ::verticals [list $net $x1 $x2 $a $b]
    rect metal2 $x1 $a $x2 $b
}

# via2 onto a track
set reach {}
proc land {net channel half x half_width} {
    set y [track $net $channel $half]
    set w [track_width $net]
    rect via2 [expr {$x - $half_width + 0.025}] [expr {$y - $w / 2.0 + 0.15}] [expr {$x + $half_width - 0.025}] [expr {$y + $w / 2.0 - 0.15}]
    dict lappend ::reach "$net $channel $half" [expr {$x - $half_width - 0.3}] [expr {$x + $half_width + 0.3}]
    return $y
}

# vertical from a terminal to its track
proc lead {row net side x y0 {width 0.33}} {
    lassign [want $row $net $side] channel half
    set y [track $net $channel $half]
    set w [track_width $net]
    set end [expr {$side eq "up" ? $y + $w / 2.0 - 0.02 : $y - $w / 2.0 + 0.02}]
    set h [expr {$width / 2.0}]
    vertical $net [expr {$x - $h}] [expr {$x + $h}] $y0 $end
    land $net $channel $half $x [expr {min($h, 0.25)}]
}

# source and drain columns
proc column {row dev k net side} {
    lassign [dict get $dev s$k] a b c d
    set x [expr {($a + $c) / 2.0}]
    set y1 [expr {$b + 0.05}]
    set y2 [expr {$d - 0.05}]
    if {$y2 - $y1 < 0.26} { set y1 [expr {($b + $d) / 2.0 - 0.13}]; set y2 [expr {$y1 + 0.26}] }
    cut via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    set width [strip_width $net]
    if {$width > 0.33} {
        set start [expr {$side eq "up" ? $d + 0.2 : $b - 0.2}]
        # Over the diffusion a strip widens to 0.56 um on the half it leaves by, where its
        # neighbours, which leave the other way, narrow to 0.33 um.
        set middle [expr {($y1 + $y2) / 2.0}]
        if {$side eq "up"} {
            vertical $net [expr {$x - 0.165}] [expr {$x + 0.165}] $y1 [expr {$middle + 0.08}]
            vertical $net [expr {$x - 0.28}] [expr {$x + 0.28}] [expr {$middle + 0.08}] $start
        } else {
            vertical $net [expr {$x - 0.165}] [expr {$x + 0.165}] [expr {$middle - 0.08}] $y2
            vertical $net [expr {$x - 0.28}] [expr {$x + 0.28}] $start [expr {$middle - 0.08}]
        }
        lead $row $net $side $x $start $width
    } else {
        lead $row $net $side $x [expr {$side eq "up" ? $y1 : $y2}]
    }
}

# ring tie along the bar nearest the row's own rail
proc ring_tie {dev kind x1 x2 {right ""}} {
    lassign [dict get $dev ring] r1 r2 r3 r4
    if {$right ne ""} { set r3 $right }
    set y [expr {$kind eq "n" ? $r2 + 0.085 : $r4 - 0.085}]
    tie [expr {max($x1, $r1 + 0.1)}] [expr {$y - 0.085}] [expr {min($x2, $r3 - 0.1)}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
    return $y
}

proc tie_lead {row kind x y} {
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lead $row [expr {$kind eq "n" ? "vss" : "vdd"}] [expr {$kind eq "n" ? "down" : "up"}] $x $y
}

proc gate_lead {row dev kind net side x} {
    lassign [dict get $dev [expr {$kind eq "n" ? "pads" : "under"}]] - b - d
    set y [expr {($b + $d) / 2.0}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lead $row $net $side $x $y
}

# rows
set match_center 28.0
set left_edge 1e9
set right_edge -1e9
set row_index 0
foreach row $rows {
    lassign $row row_kind kind
    set y [lindex $row_y $row_index]
    if {$row_kind eq "matched"} {
        lassign $row - - key names drains gate sources
        set info $cell($key)
        lassign [dict get $info boxes ring] r1 - r3 -
        set step [expr {$r3 - $r1 - 0.17}]
        set count [expr {[llength $names] + 2}]
        set x0 [expr {$match_center - ($count - 1) * $step / 2.0}]
        set placed {}
        for {set k 0} {$k < $count} {incr k} { lappend placed [place $info [expr {$x0 + $k * $step}] $y] }
        set first [lindex $placed 0]
        set last [lindex $placed end]
        set left [lindex [dict get $first ring] 0]
        set right [lindex [dict get $last ring] 2]
        set left_edge [expr {min($left_edge, $left)}]
        set right_edge [expr {max($right_edge, $right)}]
        set rail [ring_tie $first $kind $left $right $right]

        # end dummies shorted to the rail
        foreach dev [list $first $last] {
            set nf [dict get $dev nf]
            lassign [dict get $dev s0] a b - d
            lassign [dict get $dev s$nf] - - c -
            if {$kind eq "n"} { rect metal1 $a $rail $c [expr {$b + 0.3}] } else { rect metal1 $a [expr {$d - 0.3}] $c $rail }
            tie_lead $row_index $kind [center_x [dict get $dev ring]] $rail
        }

        # one gate bar across the matched devices, a lead at each boundary
        set pads [expr {$kind eq "n" ? "pads" : "under"}]
        lassign [dict get [lindex $placed 1] $pads] - b - d
        set bar_left [expr {[lindex [dict get [lindex $placed 1] ring] 0] - 0.2}]
        set bar_right [expr {[lindex [dict get [lindex $placed end-1] ring] 2] + 0.2}]
        rect metal1 $bar_left [expr {$b - 0.03}] $bar_right [expr {$d + 0.03}]
        set other [expr {$kind eq "n" ? "under" : "pads"}]
        lassign [dict get [lindex $placed 1] $other] - ob - od
        rect metal1 $bar_left [expr {$ob - 0.03}] $bar_right [expr {$od + 0.03}]
        foreach dev $placed {
            foreach row_name {pads under} {
                lassign [dict get $dev $row_name] a b2 c d2
                rect metal1 [expr {$a - 0.06}] [expr {$b2 - 0.03}] [expr {$c + 0.06}] [expr {$d2 + 0.03}]
            }
        }
        for {set k 1} {$k < $count} {incr k} {
            set x [lindex [dict get [lindex $placed $k] ring] 0]
            set x [expr {$x + 0.085}]
            gate_lead $row_index [lindex $placed 1] $kind $gate [side $kind $gate matched gate] $x
        }
        if {[llength $sources] == 1} { set sources [lrepeat 5 $sources] }
        foreach dev [lrange $placed 1 end-1] drain $drains source $sources name $names {
            for {set k 0} {$k <= [dict get $dev nf]} {incr k} {
                if {$k % 2} { column $row_index $dev $k $drain [side $kind $drain matched drain] } else { column $row_index $dev $k $source [side $kind $source matched source] }
            }
        }
        if {$kind eq "p"} {
            lassign [dict get $first ring] - b - d
            rect nwell [expr {$left - 0.2}] [expr {$b - 0.2}] [expr {$right + 0.2}] [expr {$d + 0.2}]
        }
    } else {
        set x 0.0
        set well {}
        foreach entry [lindex $row 2] {
            lassign $entry name key drain gate source
            if {[string match r* $key]} {
                set x [expr {$x + 2.0}]
                set dev [place $cell($key) [expr {$x + 0.6}] $y]
                lassign [dict get $dev top0] a b c d
                cut via1 $a [expr {$d - 0.4}] $c $d
                lead $row_index $drain up [expr {($a + $c) / 2.0}] [expr {$d - 0.4}]
                lassign [dict get $dev bottom0] a b c d
                cut via1 $a $b $c [expr {$b + 0.4}]
                lead $row_index $source down [expr {($a + $c) / 2.0}] [expr {$b + 0.4}]
                set x [expr {$x + 3.2}]
                continue
            }
            set info $cell($key)
            lassign [dict get $info boxes ring] r1 - r3 -
            set x [expr {$x + 1.2 - $r1}]
            set dev [place $info $x $y]
            lassign [dict get $dev ring] r1 r2 r3 r4
            set x $r3
            set x_tie [expr {$r1 - 0.45}]
            set x_gate [expr {$r3 + 0.45}]
            lappend well $r1 $r2 $r3 $r4

            set rail [ring_tie $dev $kind [expr {$x_tie - 0.165}] $r3]
            tie_lead $row_index $kind $x_tie $rail
            gate $dev 1e9 [expr {$x_gate + 0.2}]
            # Short fingers alternate their contacts and the two rows are not always joined in
            # poly, so both metal1 bars are tied together beside the device.
            lassign [dict get $dev pads] - - - top_pad
            lassign [dict get $dev under] - bottom_pad - -
            rect metal1 [expr {$x_gate - 0.15}] [expr {$bottom_pad - 0.03}] [expr {$x_gate + 0.2}] [expr {$top_pad + 0.03}]
            # In the wide pfets the fingers stop 0.03 um short of the upper poly bar, which is
            # then drawn down over their ends.
            if {$kind eq "p" && [dict get $dev l] < 0.26 && [dict get $dev nf] > 1} {
                lassign [dict get $dev pads] - b - -
                set first [center_x [dict get $dev s0]]
                set last [center_x [dict get $dev s[dict get $dev nf]]]
                set half [expr {[dict get $dev pitch] / 2.0}]
                set l [dict get $dev l]
                rect poly [expr {$first + $half - $l / 2}] [expr {$b - 0.16}] [expr {$last - $half + $l / 2}] $b
            }
            gate_lead $row_index $dev $kind $gate [side $kind $gate misc gate] $x_gate
            for {set k 0} {$k <= [dict get $dev nf]} {incr k} {
                set net [expr {$k % 2 ? $drain : $source}]
                column $row_index $dev $k $net [side $kind $net misc column]
            }
            set x [expr {$x + 0.7}]
        }
        set right_edge [expr {max($right_edge, $x)}]
        set left_edge [expr {min($left_edge, 0.0)}]
        if {$kind eq "p"} {
            set xs [lmap {a b c d} $well {list $a $c}]
            set ys [lmap {a b c d} $well {list $b $d}]
            rect nwell [expr {[tcl::mathfunc::min {*}[join $xs]] - 0.2}] [expr {[tcl::mathfunc::min {*}[join $ys]] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}[join $xs]] + 0.2}] [expr {[tcl::mathfunc::max {*}[join $ys]] + 0.2}]
        }
    }
    incr row_index
}


# tracks, with a riser at the left for every net on more than one
# Risers whose spans do not overlap share a lane.
set lanes {}
set riser_of {}
foreach net [lsort [dict keys $track_y]] {
    set entries [dict get $track_y $net]
    if {[llength $entries] < 2} { continue }
    set w [riser_width $net]
    set ys [lmap entry $entries {lindex $entry 2}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - [track_width $net] / 2.0 - 0.6}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + [track_width $net] / 2.0 + 0.6}]
    set home -1
    for {set k 0} {$k < [llength $lanes]} {incr k} {
        lassign [lindex $lanes $k] lane_w spans
        if {$lane_w != $w} { continue }
        set free 1
        foreach {a b} $spans { if {$low < $b && $a < $high} { set free 0 } }
        if {$free} { set home $k; break }
    }
    if {$home < 0} {
        lappend lanes [list $w {}]
        set home [expr {[llength $lanes] - 1}]
    }
    lassign [lindex $lanes $home] lane_w spans
    lappend spans $low $high
    lset lanes $home [list $lane_w $spans]
    dict set riser_of $net [list $home $w]
}
set x [expr {$left_edge - 1.5}]
set lane_x {}
foreach lane $lanes {
    set w [lindex $lane 0]
    lappend lane_x [expr {$x - $w / 2.0}]
    set x [expr {$x - $w - 0.5}]
}
dict for {net entry} $riser_of { dict set riser_of $net [list [lindex $lane_x [lindex $entry 0]] [lindex $entry 1]] }
foreach net [dict keys $track_y] {
    set ys {}
    foreach entry [dict get $track_y $net] {
        lassign $entry channel half y
        set w [track_width $net]
        set xs [dict get $reach "$net $channel $half"]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $riser_of $net]} {
            lassign [dict get $riser_of $net] rx rw
            set x1 [expr {$rx - $rw / 2.0}]
            cut via3 [expr {$rx - $rw / 2.0 + 0.06}] [expr {$y - $w / 2.0 + 0.06}] [expr {$rx + $rw / 2.0 - 0.06}] [expr {$y + $w / 2.0 - 0.06}]
        }
        rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
        lappend ys $y
        dict lappend track_ends $net [list $x1 $x2 $y]
    }
    if {[dict exists $riser_of $net]} {
        lassign [dict get $riser_of $net] rx rw
        set w [track_width $net]
        rect metal4 [expr {$rx - $rw / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $w / 2.0}] [expr {$rx + $rw / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $w / 2.0}]
    }
}


# MIM column at the right, fed from a metal4 riser for each of its nets
# Bottom plates are reached on metal3 straps. A top plate's strap stops short of the MIM and climbs
# to metal4 there, because the plate below it belongs to another net.
set mims [list \
    XCD1 $dummy_cap dummy vss XCD2 $dummy_cap dummy vss XCD3 $dummy_cap dummy vss XCD4 $dummy_cap dummy vss \
    XCCN $small_cap vcn vss XCBP $bias_cap vdd vbp XCCP $small_cap vdd vcp]
set feeds {vss vcp vbp vcn vdd dummy}
set x [expr {$right_edge + 2.0}]
foreach net $feeds {
    set w [riser_width $net]
    dict set right_riser $net [list [expr {$x + $w / 2.0}] $w]
    set x [expr {$x + $w + 0.6}]
}
set mim_left [expr {$x + 4.0}]
set y 0.0
set straps {}
foreach {name info top bottom} $mims {
    lassign [dict get $info boxes plate] a b c d
    set y [expr {$y - $b}]
    set cap [place $info [expr {$mim_left - $a}] $y]
    lassign [dict get $cap plate] - b - d
    lassign [dict get $cap top] ta tb tc td
    set strap_y [expr {$y - 2.0}]
    dict lappend straps $bottom [list $strap_y [expr {$mim_left + 0.5}]]
    dict lappend straps $top [list [expr {$y + 2.0}] [expr {$mim_left - 2.6}] [expr {$ta + 1.0}]]
    set y [expr {$d + 2.0}]
}
set mim_top $y

# each feed's track runs on to its riser, from the track nearest its straps
set feed_of {}
foreach net $feeds {
    set target [tcl::mathfunc::max {*}[lmap strap [dict get $straps $net] {lindex $strap 0}]]
    set best 1e9
    foreach entry [dict get $track_ends $net] {
        lassign $entry x1 x2 ty
        if {abs($ty - $target) < $best} { set best [expr {abs($ty - $target)}]; dict set feed_of $net [list $x2 $ty] }
    }
}

# straps step clear of the feeds and of each other
set taken {}
dict for {net feed} $feed_of { lappend taken [lindex $feed 1] [expr {[track_width $net] / 2.0}] }
foreach net $feeds {
    lassign [dict get $right_riser $net] rx rw
    lassign [dict get $feed_of $net] x2 ty
    set w [track_width $net]
    rect metal3 $x2 [expr {$ty - $w / 2.0}] [expr {$rx + $rw / 2.0}] [expr {$ty + $w / 2.0}]
    cut via3 [expr {$rx - $rw / 2.0 + 0.06}] [expr {$ty - $w / 2.0 + 0.06}] [expr {$rx + $rw / 2.0 - 0.06}] [expr {$ty + $w / 2.0 - 0.06}]
    set ys [list [expr {$ty - $w / 2.0}] [expr {$ty + $w / 2.0}]]
    foreach strap [dict get $straps $net] {
        lassign $strap sy end plate_x
        set clear 0
        while {!$clear} {
            set clear 1
            foreach {other half} $taken {
                if {abs($sy - $other) < $half + 0.5 + 0.4} { set sy [expr {$sy + 1.0}]; set clear 0 }
            }
        }
        lappend taken $sy 0.5
        rect metal3 [expr {$rx - $rw / 2.0}] [expr {$sy - 0.5}] $end [expr {$sy + 0.5}]
        cut via3 [expr {$rx - $rw / 2.0 + 0.06}] [expr {$sy - 0.44}] [expr {$rx + $rw / 2.0 - 0.06}] [expr {$sy + 0.44}]
        if {$plate_x ne ""} {
            cut via3 [expr {$end - 0.4}] [expr {$sy - 0.4}] [expr {$end + 0.4}] [expr {$sy + 0.4}]
            rect metal4 [expr {$end - 0.45}] [expr {$sy - 0.5}] $plate_x [expr {$sy + 0.5}]
        }
        lappend ys [expr {$sy - 0.5}] [expr {$sy + 0.5}]
    }
    rect metal4 [expr {$rx - $rw / 2.0}] [tcl::mathfunc::min {*}$ys] [expr {$rx + $rw / 2.0}] [tcl::mathfunc::max {*}$ys]
}

# port and net labels
set ports {vdd 1 vss 2 vbn 3 up 4 up_b 5 dn 6 dn_b 7 preset 8 vctrl 9}
foreach net [dict keys $track_ends] {
    set choice [expr {$net eq "vdd" ? "end" : 0}]
    lassign [lindex [dict get $track_ends $net] $choice] x1 x2 ty
    set x [expr {$x1 + 0.5}]
    if {[dict exists $ports $net]} { pin $net metal3 $x $ty [dict get $ports $net] } else { net $net metal3 $x $ty }
}

# outputs
select top cell
writeall force
gds write charge_pump.gds
# abstract for placement: pins on their labelled metal, the rest one obstruction a layer
lef write charge_pump.lef -hide
quit -noprompt
