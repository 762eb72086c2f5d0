# vco_core layout from the kit's device generators

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag vco_core.gds] { file delete $old }
drc off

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
    if {$g - $e > 0.1} { rect metal1 [expr {$e - 0.06}] [expr {$f - 0.03}] [expr {$g + 0.06}] [expr {$h + 0.03}] }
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

# generated devices
set pair [transistor vco_core_pair nfet_01v8 {w 3 l 0.15 nf 8}]
foreach bit {0 1 2 3} {
    set switch($bit) [transistor vco_core_switch$bit nfet_01v8 [list w 3 l 0.15 nf [expr {4 << $bit}]]]
}
set tail [transistor vco_core_tail nfet_01v8 {w 1 l 0.5 nf 35 botc 0}]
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
set branch_res [resistor vco_core_branch 21.5]
set tail_res [resistor vco_core_tail_res 39]
foreach {name l} {0 67.8 1 38.8 4 9.7} { set ladder($name) [resistor vco_core_ladder$name $l] }
set ladder(2) $ladder(1)
set ladder(3) $ladder(1)

set unit [capacitor vco_core_mim_unit 32 32]
set tail_cap [capacitor vco_core_mim_tail 31.5 31.5]
set fixed_cap [capacitor vco_core_mim_fixed 9.72 9.72]
set coupling_cap [capacitor vco_core_mim_coupling 10.77 10.77]
foreach bit {0 1 2 3} size {4.47 6.32 8.94 12.6} { set bank_cap($bit) [capacitor vco_core_mim_bank$bit $size $size] }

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
rect metal3 -2.8 190.0 -1.6 258.0
rect metal3 1.6 150.3 2.8 282.2

# cross-coupled pair
set left [place $pair -6.0 $pair_y v]
set right [place $pair 6.0 $pair_y 180]
foreach dev [list $left $right] s {-1 1} {
    strap $dev 1 [expr {$pair_y + 0.15}] [expr {$pair_y + 1.4}] [expr {$s * 29.2}] [expr {$s * 4.43}]
    strap $dev 0 [expr {$pair_y - 1.4}] [expr {$pair_y - 0.15}] [expr {$s * 8.05}] 0.0
    stack 2 4 [expr {$s * 28.5}] [expr {$pair_y + 0.775}] 1.2
    gate $dev
    lassign [dict get $dev ring] r1 - r2 -
    set inner [expr {$s < 0 ? $r2 - 0.085 : $r1 + 0.085}]
    tie [expr {$inner - 0.085}] [expr {$pair_y + 1.55}] [expr {$inner + 0.085}] [expr {$pair_y + 2.15}]
}
rect metal1 -3.7 [expr {$pair_y + 1.7}] 3.7 [expr {$pair_y + 2.0}]
stack 1 3 2.2 [expr {$pair_y + 1.85}]
pin cs metal2 0.0 [expr {$pair_y - 0.775}] 5

# cross-coupled gates
foreach s {-1 1} wire [list $outn_y $outp_y] {
    set x [expr {$s * 6.0}]
    rect metal1 [expr {$x - 0.15}] 276.5 [expr {$x + 0.15}] [expr {$pair_y - 1.66}]
    stack 1 3 $x 276.75
    rect metal3 [expr {$x - 0.25}] [expr {$wire - 0.3}] [expr {$x + 0.25}] 277.0
    stack 3 4 $x $wire
}

# fixed tank capacitance
rect metal4 -15.96 [expr {$outn_y - 0.5}] 28.5 [expr {$outn_y + 0.5}]
rect metal4 -28.5 [expr {$outp_y - 0.5}] 15.96 [expr {$outp_y + 0.5}]
foreach s {-1 1} wire [list $outn_y $outp_y] {
    set cap [mim $fixed_cap [expr {$s < 0 ? 0 : "h"}] [expr {$s < 0 ? "min" : "max"}] [expr {$s * 27.7}] $fixed_y]
    set u [expr {abs([lindex [dict get $cap capm] [expr {$s < 0 ? 2 : 0}]]) - 1.5}]
    set x1 [expr {$s * $u}]
    set x2 [expr {$s * ($u - 0.6)}]
    rect metal3 $x1 [expr {[lindex [dict get $cap plate] 3] - 0.3}] $x2 [expr {$wire + 0.3}]
    stack 3 4 [expr {($x1 + $x2) / 2.0}] $wire
}

# switched bank
proc bank_bit {bit} {
    global row switch bank_cap bias invp invn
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
        rect metal2 $a $b $c [expr {$y - 4.35}]
    }

    # inverter
    set y_inverter [expr {$y - 4.5}]
    set p [place $invp -2.2 $y_inverter]
    set n [place $invn 2.2 $y_inverter]
    foreach dev [list $p $n] source {s0 s1} {
        lassign [dict get $dev $source] a - c -
        set x [center_x [dict get $dev $source]]
        set ring_y [ring_bottom $dev [expr {$x - 0.2}] [expr {$x + 0.2}]]
        rect metal1 $a $ring_y $c $y_inverter
        stack 1 3 $x $ring_y
        lassign [dict get $dev pads] a b c d
        rect metal1 $a $b $c [expr {$y - 2.6}]
    }
    rect metal1 [lindex [dict get $p s1] 0] [expr {$y_inverter - 0.115}] [lindex [dict get $n s0] 2] [expr {$y_inverter + 0.115}]
    rect metal2 -9.67 [expr {$y_inverter - 0.15}] 9.67 [expr {$y_inverter + 0.15}]
    cut via1 -0.15 [expr {$y_inverter - 0.15}] 0.15 [expr {$y_inverter + 0.15}]
    net bitn$bit metal2 5.0 $y_inverter
    rect metal1 -2.345 [expr {$y - 2.9}] 2.345 [expr {$y - 2.6}]
    rect metal1 -0.15 [expr {$y - 2.9}] 0.15 [expr {$y - 1.66}]
    pin b$bit metal1 0.0 [expr {$y - 2.75}] [expr {9 + $bit}]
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
    set res [place $branch_res [expr {$s * 58.5}] $y_resistor [expr {$s < 0 ? 90 : 270}]]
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

# tail
rect metal3 -17.6 150.3 -16.2 186.5
rect metal3 16.2 153.5 17.6 186.5
rect metal1 -15.6 154.0 -15.2 188.3
for {set i 0} {$i < 10} {incr i} {
    set y [expr {155.0 + 3.3 * $i}]
    set dev [place $tail 0.0 $y]
    lassign [dict get $dev s0] - low - high
    strap $dev 1 [expr {$high - 0.375}] [expr {$high - 0.035}] -13.9 17.6
    strap $dev 0 [expr {$low + 0.035}] [expr {$low + 0.295}] -17.6 13.9
    cut via2 16.3 [expr {$high - 0.375}] 17.5 [expr {$high - 0.035}]
    cut via2 -17.5 [expr {$low + 0.005}] -16.3 [expr {$low + 0.325}]
    gate $dev -15.6
    set x [expr {[lindex [dict get $dev ring] 0] + 0.085}]
    tie [expr {$x - 0.085}] [expr {$low + 0.035}] [expr {$x + 0.085}] [expr {$low + 0.295}]
    cut via1 [expr {$x - 0.13}] [expr {$low + 0.035}] [expr {$x + 0.13}] [expr {$low + 0.295}]
}

# sixth filter MIM
stack 3 5 16.9 154.2 1.4
rect metal5 16.1 [expr {[lindex $array_rows 0] - 1.62}] 17.7 158.62
set cap [mim $unit h max 73.73 170.0]
lassign [dict get $cap top] a b c d
cut via4 [expr {$a + 0.5}] 156.0 [expr {$c - 0.5}] 158.5
rect metal5 16.05 153.35 [expr {$c - 0.38}] 158.62
rect metal3 54.0 150.3 60.0 [expr {[lindex [dict get $cap plate] 1] + 0.3}]

# tail gate filter
set cap [mim $tail_cap 0 min -73.5 170.0]
rect metal3 -60.0 150.3 -54.0 [expr {[lindex [dict get $cap plate] 1] + 0.3}]
rect metal1 -57.85 187.9 -15.2 188.3
net tailg metal1 -40.0 188.1
stack 1 5 -57.0 188.35 1.7
rect metal5 -58.12 176.0 -55.88 189.32
cut via4 -57.9 176.5 -56.1 184.5
set res [place $tail_res -52.0 191.0 90]
rect metal1 -31.65 188.1 -31.35 191.1
lassign [dict get $res bottom0] a b c d
rect metal1 $a 190.875 $c 191.125
pin vb_tail metal1 [expr {($a + $c) / 2.0}] 191.0 8

# varactor bias ladder
set tops {4 203.71 3 172.3 2 126.3 1 80.3 0 19.8}
foreach {name y} $tops { set rung($name) [place $ladder($name) $ladder_x $y] }
foreach upper {4 3 2 1} lower {3 2 1 0} tap {4 3 2 1} {
    set y1 [lindex [dict get $rung($upper) bottom0] 1]
    set y2 [lindex [dict get $rung($lower) top0] 3]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$ladder_x - 0.125}] $y2 [expr {$ladder_x + 0.125}] $y1
    cut via1 [expr {$ladder_x - 0.15}] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
    set u $line($tap)
    rect metal2 [expr {$u + 0.1}] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
    net varb$tap metal2 [expr {($u + $ladder_x) / 2.0}] $y
    rect metal2 [expr {$u + 0.1}] [expr {$y - 0.7}] [expr {$u + 1.5}] [expr {$y + 0.7}]
    stack 2 5 [expr {$u + 0.8}] $y 1.3
}
lassign [dict get $rung(0) bottom0] a b c d
set y [expr {($b + $d) / 2.0}]
rect metal2 [lindex $vss_u 0] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
cut via1 [expr {$ladder_x - 0.15}] [expr {$y - 0.2}] [expr {$ladder_x + 0.15}] [expr {$y + 0.2}]
cut via2 [expr {[lindex $vss_u 0] + 0.1}] [expr {$y - 0.2}] [expr {[lindex $vss_u 1] - 0.1}] [expr {$y + 0.2}]

# vdd feed
rect metal4 -2.8 190.0 [expr {$ladder_x + 0.3}] 191.5
cut via3 -2.75 190.1 -1.65 191.4
lassign [dict get $rung(4) top0] a b c d
rect metal4 [expr {$ladder_x - 0.3}] 190.0 [expr {$ladder_x + 0.3}] $d
stack 1 4 $ladder_x [expr {$d - 0.3}]
pin vdd metal4 50.0 190.75 1

# port labels
pin vss metal3 2.2 260.0 2
pin outp metal4 -28.5 240.0 3
pin outn metal4 28.5 240.0 4

# outputs
select top cell
writeall force
gds write vco_core.gds
quit -noprompt
