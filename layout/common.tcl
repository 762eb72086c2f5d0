# Drawing procedures shared by the block scripts: boxes, cuts, labels, the kit's device generators
# and their placement. Each block script sources this file and draws its own cell.

# geometry
proc grid {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc at {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Each contact grows its two metals, so that every cut Magic writes keeps 0.085 um of
# enclosure on two adjacent sides, as the KLayout deck asks.
set cuts {viali via1 via2 via3 via4}
array set grown {via1 {metal1 0.035 metal2 0.035} via2 {metal2 0.05 metal3 0.05} via3 {metal3 0.04 metal4 0.04} via4 {metal4 0.0 metal5 0.12}}

proc cut {type x1 y1 x2 y2} {
    foreach {metal more} $::grown($type) {
        rect $metal [expr {min($x1, $x2) - $more}] [expr {min($y1, $y2) - $more}] [expr {max($x1, $x2) + $more}] [expr {max($y1, $y2) + $more}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc stack {low high x y {size 0.5}} {
    set half [expr {$size / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        cut [lindex $::cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# inner nets carry the schematic's names for the extraction
proc net {name layer x y} {
    at $x $y $x $y
    label $name c $layer
}

proc pin {name layer x y index} {
    at $x $y $x $y
    label $name c $layer
    port make $index
}

array set turn {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0} h {-1 0 0 1} v {1 0 0 -1}}

proc moved {box x y orient} {
    lassign $::turn($orient) a b c d
    lassign $box x1 y1 x2 y2
    set xs [list [expr {$x + $a * $x1 + $b * $y1}] [expr {$x + $a * $x2 + $b * $y2}]]
    set ys [list [expr {$y + $c * $x1 + $d * $y1}] [expr {$y + $c * $x2 + $d * $y2}]]
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc center {box} { list [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# device cells
# The generators' _draw procedures are called directly, because their _check would clip the
# 32 um MIM units to the dialog's 30 um limit, which no rule of either deck sets.
proc make {name device params} {
    load $name
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
}

proc extent {layer {x1 -300} {y1 -300} {x2 300} {y2 300}} {
    at $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    set unit [cif scale out]
    lmap value $found {expr {$value * $unit}}
}

proc transistor {name device params} {
    make $name $device $params
    set p [string match pfet* $device]
    lassign [extent [expr {$p ? "pdiffc" : "ndiffc"}]] x1 y1 x2 y2
    set nf [dict get $params nf]
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x1 + 0.085 + $k * $pitch}]
        dict set boxes s$k [list [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2]
    }
    dict set boxes pads [extent polycont -300 0.01 300 300]
    dict set boxes under [extent polycont -300 -300 300 -0.01]
    dict set boxes ring [extent [expr {$p ? "nsubdiffcont" : "psubdiffcont"}]]
    dict create cell $name boxes $boxes nf $nf l [dict get $params l] pitch $pitch
}

proc resistor {name l {nx 1}} {
    make $name res_high_po_0p35 [list l $l nx $nx guard 0]
    lassign [extent xpolycontact -300 0 300 300] x1 top1 x2 top2
    lassign [extent xpolycontact -300 -300 300 0] - bottom1 - bottom2
    set pitch [expr {$nx > 1 ? ($x2 - $x1 - 0.35) / ($nx - 1) : 0}]
    for {set k 0} {$k < $nx} {incr k} {
        set x [expr {$x1 + 0.175 + $k * $pitch}]
        dict set boxes top$k [list [expr {$x - 0.13}] [expr {$top1 + 0.15}] [expr {$x + 0.13}] [expr {$top2 - 0.15}]]
        dict set boxes bottom$k [list [expr {$x - 0.13}] [expr {$bottom1 + 0.15}] [expr {$x + 0.13}] [expr {$bottom2 - 0.15}]]
    }
    dict create cell $name boxes $boxes nx $nx
}

proc capacitor {name w l} {
    make $name cap_mim_m3_1 [list w $w l $l]
    dict create cell $name boxes [dict create capm [extent mimcap] top [extent mimcc] plate [extent metal3]]
}

# placement
proc place {info x y {orient 0}} {
    box values 0 0 0 0
    getcell [dict get $info cell] $orient child 0 0 parent [grid $x]um [grid $y]um
    set placed $info
    dict for {key box} [dict get $info boxes] { dict set placed $key [moved $box $x $y $orient] }
    return $placed
}

proc mim {info orient edge x y} {
    lassign [moved [dict get $info boxes capm] 0 0 $orient] a b c d
    place $info [expr {$edge eq "min" ? $x - $a : $x - $c}] [expr {$y - ($b + $d) / 2.0}] $orient
}

proc center_x {box} { lindex [center $box] 0 }

# device wiring
proc strap {dev parity y1 y2 x1 x2} {
    rect metal2 $x1 $y1 $x2 $y2
    for {set k $parity} {$k <= [dict get $dev nf]} {incr k 2} {
        set x [center_x [dict get $dev s$k]]
        cut via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Both contact rows get a metal1 bar, because a lone pad is under the metal1 area rule. Where the
# contacts alternate sides, a poly bar joins the fingers as well.
proc gate {dev {x1 1e9} {x2 -1e9}} {
    lassign [dict get $dev pads] a b c d
    rect metal1 [expr {min($a - 0.06, $x1)}] [expr {$b - 0.03}] [expr {max($c + 0.06, $x2)}] [expr {$d + 0.03}]
    lassign [dict get $dev under] e f g h
    if {$g - $e > 0.1} { rect metal1 [expr {min($e - 0.06, $x1)}] [expr {$f - 0.03}] [expr {max($g + 0.06, $x2)}] [expr {$h + 0.03}] }
    set l [dict get $dev l]
    if {$l < 0.26} {
        set first [center_x [dict get $dev s0]]
        set last [center_x [dict get $dev s[dict get $dev nf]]]
        set half [expr {[dict get $dev pitch] / 2.0}]
        rect poly [expr {min($first, $last) + $half - $l / 2}] [expr {$b - 0.08}] [expr {max($first, $last) - $half + $l / 2}] [expr {$d + 0.08}]
    }
}

proc tie {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect viali $x1 $y1 $x2 $y2
}

proc ring_bottom {dev x1 x2} {
    set y [lindex [dict get $dev ring] 1]
    tie $x1 $y $x2 [expr {$y + 0.17}]
    expr {$y + 0.085}
}

proc ring_top {dev x1 x2} {
    set y [lindex [dict get $dev ring] 3]
    tie $x1 [expr {$y - 0.17}] $x2 $y
    expr {$y - 0.085}
}

