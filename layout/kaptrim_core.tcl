# ----------------------------------------------------------------------------
# kaptrim_core.tcl  drawn core of the kaptrim channel
# ----------------------------------------------------------------------------

set pseudores_pairs 78
set filter_pairs    26

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Coordinates are in um and are rounded to the 5 nm grid before they reach Magic.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Wire of a given width from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Run through the given corners, horizontal legs on third metal and
# vertical ones on fourth, with a via at every corner
proc route {args} {
    set corners [expr {[llength $args] / 2}]
    for {set i 1} {$i < $corners} {incr i} {
        lassign [lrange $args [expr {2 * $i - 2}] [expr {2 * $i + 1}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            wire m3 0.34 $x1 $y1 $x2 $y2
        } else {
            wire m4 0.4 $x1 $y1 $x2 $y2
        }
        if {$i > 1} {via3 $x1 $y1}
    }
}

# Via with its metals, centred at (x, y). The lower metal is stretched along
# dir_low and the upper one along dir_high (h or v) to meet the end enclosure.
proc via1 {x y {dir_low v} {dir_high v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer dir} [list m1 $dir_low m2 $dir_high] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}

proc via2 {x y {dir_low v} {dir_high h}} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$dir_low eq "v"} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    } else {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    }
    if {$dir_high eq "v"} {
        rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    } else {
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    }
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Tap strip with its contact, local interconnect and first metal
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    set ym [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect li $x1 [expr {$ym - 0.085}] $x2 [expr {$ym + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
}

# Port label; where it sits is kept for the parents
proc pin {name layer x y} {
    global pin_at
    at $x $y $x $y
    label $name c $layer
    port make
    set pin_at([cellname list self],$name) [list $layer $x $y]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The generators always draw at the origin, so each device is drawn in a
# scratch cell, placed with its origin at (x, y) and flattened into the cell
# being edited. The scratch cell also takes away the fixed bounding box that
# the generators leave behind.
proc place_generated {generator parameters x y} {
    set target [cellname list self]
    load kaptrim_scratch -silent
    $generator $parameters
    select top cell
    lassign [box values] llx lly
    load $target -silent
    set llx [expr {$x + $llx * 0.005}]
    set lly [expr {$y + $lly * 0.005}]
    box values [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
    set instance [getcell kaptrim_scratch]
    flatten -doinplace $instance
    cellname delete kaptrim_scratch
}

# Draws a MOSFET of the kit's generator centred at (x, y), without a guard
# ring, and returns where its terminals are: sd holds the x of each
# source/drain column (left to right, drain first), gates the x of each
# finger with the side of its poly contact (t or b), and the y of the
# diffusion edges and of the poly contacts.
#
# Short fingers get their poly contacts on alternate sides from the
# generator, because the contacts of neighbours are too close. With bar set,
# every finger keeps its contacts on the sides asked for instead, and the
# contacts of a side are merged into one strap of poly and local
# interconnect.
proc mos {kind x y w l nf {topc 1} {botc 1} {bar 0} {extra {}}} {
    if {$kind eq "n"} {
        set device sky130_fd_pr__nfet_01v8_lvt
        set gate_to_polycont 0.275
    } else {
        set device sky130_fd_pr__pfet_01v8_lvt
        set gate_to_polycont 0.32
    }
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]]
    if {$bar} {dict set parameters min_allc 0}
    set parameters [dict merge $parameters $extra]
    # The generator centres the device's bounding box on the origin, which
    # moves the gate off it when only one side has poly contacts.
    set alternate [expr {$nf > 1 && $l < 0.26 && !$bar}]
    set contact_reach [expr {$w / 2.0 + $gate_to_polycont + 0.165}]
    set bare_reach [expr {$w / 2.0 + 0.13}]
    set reach_top [expr {$topc || $alternate ? $contact_reach : $bare_reach}]
    set reach_bottom [expr {$botc || $alternate ? $contact_reach : $bare_reach}]
    set shift [grid [expr {($reach_bottom - $reach_top) / 2.0}]]
    place_generated sky130::${device}_draw $parameters $x [expr {$y - $shift}]

    set half_length [expr {$l / 2.0}]
    if {$nf > 1 && $half_length < 0.0925} {set half_length 0.095}
    set pitch [expr {2.0 * ($half_length + 0.145)}]
    set sd {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend sd [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
        if {$alternate} {
            lappend gates $xg [expr {$i % 2 ? "t" : "b"}]
        } else {
            if {$topc} {lappend gates $xg t}
            if {$botc} {lappend gates $xg b}
        }
    }
    set pad [expr {max($l - 0.16, 0.17) + 0.12}]
    if {$bar && $nf > 1} {
        set first [expr {$x - ($nf - 1) / 2.0 * $pitch - $pad / 2.0 - 0.02}]
        set last [expr {$x + ($nf - 1) / 2.0 * $pitch + $pad / 2.0 + 0.02}]
        foreach side {top bottom} wanted [list $topc $botc] sign {1 -1} {
            if {!$wanted} continue
            set yc [expr {$y + $sign * ($w / 2.0 + $gate_to_polycont)}]
            rect poly $first [expr {$yc - 0.165}] $last [expr {$yc + 0.165}]
            rect li $first [expr {$yc - 0.085}] $last [expr {$yc + 0.085}]
        }
    }
    return [dict create sd $sd gates $gates pad $pad pitch $pitch \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        gate_bottom [expr {$y - $w / 2.0 - $gate_to_polycont}] \
        gate_top [expr {$y + $w / 2.0 + $gate_to_polycont}]]
}

# x of the fingers whose poly contact is on the given side
proc gates_on {device side} {
    set found {}
    foreach {xg where} [dict get $device gates] {
        if {$where eq $side} {lappend found $xg}
    }
    return $found
}

# First-metal bus along the poly contacts on one side of a device, from x1 to x2
proc gate_bus {device side x1 x2} {
    set y [dict get $device gate_[expr {$side eq "t" ? "top" : "bottom"}]]
    set half [expr {[dict get $device pad] / 2.0}]
    foreach xg [gates_on $device $side] {
        set x1 [expr {min($x1, $xg - $half)}]
        set x2 [expr {max($x2, $xg + $half)}]
    }
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

proc sd_x {device j} {
    return [lindex [dict get $device sd] $j]
}

# MIM unit centred on its capacitor at (x, y). The generator adds the bottom
# plate's contact strip on the right, 1.46 um beyond the plate: from the
# centre, the top metal square reaches size/2 - 0.195, the bottom plate
# size/2 + 0.2 (and size/2 + 1.66 to the right), and the bottom plate's
# fourth-metal strip spans size/2 + 1.16 to size/2 + 1.64.
proc mim {x y size} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $size l $size nx 1 ny 1]]
    place_generated sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters [expr {$x + 0.73}] $y
}

proc start_cell {name} {
    file delete -force $name.mag
    load $name -silent
}

# ----------------------------------------------------------------------------
# Transmission gate with its own inverter
# ----------------------------------------------------------------------------

# Ports: A, B and EN on second metal (A on the left spine, B on the right
# one, EN on a pad left of the nfet), VDD and VSS as first-metal rails.
set switch_rail_vdd  4.9
set switch_rail_vss -1.9
set switch_left     -2.2
set switch_right     3.3

proc draw_switch {} {
    global switch_rail_vdd switch_rail_vss switch_left switch_right
    start_cell kaptrim_switch
    set yp 2.9

    # devices
    set nmain [mos n 0 0 2 0.15 2]
    set pmain [mos p 0 $yp 2 0.35 4 1 0]
    set ninv  [mos n 2.42 0 0.42 0.15 1 1 0]
    set pinv  [mos p 2.52 $yp 1 0.35 1 0 1]

    # wells and rails
    rect nwell $switch_left 1.6 $switch_right 5.3
    tap n [expr {$switch_left + 0.2}] [expr {$switch_rail_vdd - 0.205}] [expr {$switch_right - 0.2}] [expr {$switch_rail_vdd + 0.205}]
    tap p $switch_left [expr {$switch_rail_vss - 0.205}] $switch_right [expr {$switch_rail_vss + 0.205}]
    rect m1 $switch_left [expr {$switch_rail_vdd - 0.24}] $switch_right [expr {$switch_rail_vdd + 0.24}]
    rect m1 $switch_left [expr {$switch_rail_vss - 0.24}] $switch_right [expr {$switch_rail_vss + 0.24}]

    # A and B combs
    set ya_p [expr {$yp + 0.5}]
    set yb_p [expr {$yp - 0.5}]
    set ya_n -0.5
    set yb_n 0.5
    foreach j {0 2 4} {via1 [sd_x $pmain $j] $ya_p v h}
    foreach j {1 3}   {via1 [sd_x $pmain $j] $yb_p v h}
    foreach j {0 2}   {via1 [sd_x $nmain $j] $ya_n v h}
    via1 [sd_x $nmain 1] $yb_n v h
    set xa -1.79
    set xb 1.75
    wire m2 0.26 $xa $ya_p [expr {[sd_x $pmain 4] + 0.05}] $ya_p
    wire m2 0.26 $xa $ya_n [expr {[sd_x $nmain 2] + 0.05}] $ya_n
    wire m2 0.26 $xa $ya_n $xa $ya_p
    wire m2 0.26 [expr {[sd_x $pmain 1] - 0.05}] $yb_p $xb $yb_p
    wire m2 0.26 [expr {[sd_x $nmain 1] - 0.05}] $yb_n $xb $yb_n
    wire m2 0.26 $xb $yb_n $xb $yb_p

    # EN to both gate rows of the nfet and to the inverter
    set xen -0.885
    set ytop [gate_bus $nmain t $xen 2.565]
    set ybot [gate_bus $nmain b $xen $xen]
    rect m1 [expr {$xen - 0.13}] [expr {$ybot - 0.115}] [expr {$xen + 0.13}] [expr {$ytop + 0.115}]
    rect m1 2.365 [expr {[dict get $ninv gate_top] - 0.115}] 2.565 [expr {[dict get $pinv gate_bottom] + 0.115}]
    via1 $xen 0.85 v v
    rect m2 [expr {$xen - 0.13}] 0.67 [expr {$xen + 0.13}] 1.9

    # ENB from the inverter to the pfet gates
    set xd [sd_x $ninv 0]
    via1 $xd 0 h v
    via1 $xd $yp v v
    wire m2 0.26 $xd 0 $xd $yp
    set yg [gate_bus $pmain t [sd_x $pmain 0] [expr {$xd + 0.115}]]
    rect m1 [expr {$xd - 0.115}] [dict get $pinv top] [expr {$xd + 0.115}] [expr {$yg + 0.115}]

    # inverter supplies
    set xs [sd_x $ninv 1]
    rect m1 [expr {$xs - 0.115}] $switch_rail_vss [expr {$xs + 0.115}] [dict get $ninv top]
    set xs [sd_x $pinv 1]
    rect m1 [expr {$xs - 0.115}] [dict get $pinv bottom] [expr {$xs + 0.115}] $switch_rail_vdd

    pin A   m2 $xa [expr {($ya_n + $ya_p) / 2.0}]
    pin B   m2 $xb [expr {($yb_n + $yb_p) / 2.0}]
    pin EN  m2 $xen 0.95
    pin VDD m1 [expr {$switch_left + 0.05}] $switch_rail_vdd
    pin VSS m1 [expr {$switch_left + 0.05}] $switch_rail_vss
    save kaptrim_switch
}

# Where a parent lands on the switch's ports with a second via
set switch_width 5.5
set switch_ports {A {-1.79 1.5} B {1.75 1.5} EN {-0.885 1.6}}

# Instance of a drawn cell with its origin at (x, y)
proc place {cell x y {orientation ""}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation eq ""} {
        return [getcell $cell child 0 0]
    }
    return [getcell $cell $orientation child 0 0]
}

# Third-metal drop from (x, y_from) to a fourth-metal bus at y_bus
proc drop {x y_from y_bus} {
    rect m3 [expr {$x - 0.21}] [expr {min($y_from, $y_bus) - 0.3}] [expr {$x + 0.21}] [expr {max($y_from, $y_bus) + 0.3}]
    via3 $x $y_bus
}

# Row of abutted switches from x0, each given as {A B EN} nets, with its
# ports dropped onto fourth-metal buses (net -> y) that span x1 to x2
proc switch_row {x0 y0 instances buses x1 x2} {
    global switch_width switch_ports
    set x $x0
    foreach instance $instances {
        place kaptrim_switch $x $y0
        foreach port {A B EN} net $instance {
            lassign [dict get $switch_ports $port] dx dy
            set xp [expr {$x + $dx}]
            set yp [expr {$y0 + $dy}]
            via2 $xp $yp v h
            drop $xp $yp [dict get $buses $net]
        }
        set x [expr {$x + $switch_width}]
    }
    dict for {net y} $buses {
        wire m4 0.4 $x1 $y $x2 $y
    }
    return $x
}

# Buses of the given nets stacked up from y_first
proc bus_stack {nets y_first {pitch 0.7}} {
    set buses {}
    set y $y_first
    foreach net $nets {
        dict set buses $net $y
        set y [expr {$y + $pitch}]
    }
    return $buses
}

proc rails {x1 x2 y_vdd y_vss} {
    foreach {net y} [list VDD $y_vdd VSS $y_vss] {
        rect m1 $x1 [expr {$y - 0.24}] [expr {$x1 + 0.1}] [expr {$y + 0.24}]
        pin $net m1 [expr {$x1 + 0.05}] $y
    }
}

# ----------------------------------------------------------------------------
# Demodulator
# ----------------------------------------------------------------------------

proc draw_demod {} {
    global switch_width switch_left switch_rail_vdd switch_rail_vss
    start_cell kaptrim_demod
    set nets {INP INN OUTP OUTN P1 P2}
    set buses [bus_stack $nets -0.9]
    set x1 [expr {$switch_left}]
    set x2 [expr {$switch_left + 4 * $switch_width}]
    switch_row 0 0 {{INP OUTP P1} {INN OUTP P2} {INP OUTN P2} {INN OUTN P1}} $buses $x1 $x2
    foreach net $nets {
        pin $net m4 [expr {$x1 + 0.2}] [dict get $buses $net]
    }
    rails $x1 $x2 $switch_rail_vdd $switch_rail_vss
    save kaptrim_demod
}

# ----------------------------------------------------------------------------
# Switched-capacitor CMFB
# ----------------------------------------------------------------------------

# Column of MIM units in parallel from (x, y0) upwards, with its top and
# bottom dropped onto fourth-metal buses through third-metal lanes at
# x_top and x_bottom. The top's via sits at y_via, clear of the plates.
proc cap_column {x y0 count size pitch x_top x_bottom y_via y_top_bus y_bottom_bus} {
    set half [expr {$size / 2.0}]
    set y_last [expr {$y0 + ($count - 1) * $pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        mim $x $y $size
        if {$i > 0} {
            rect m3 [expr {$x - $half - 0.2}] [expr {$y - $pitch + $half}] [expr {$x + $half + 1.66}] [expr {$y - $half}]
        }
    }
    rect m4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y_last
    rect m4 [expr {$x + $half + 1.16}] $y0 [expr {$x + $half + 1.64}] $y_last

    rect m4 [expr {$x_top - 0.3}] [expr {$y_via - 0.165}] [expr {$x_top + 0.3}] [expr {$y0 - $half + 0.5}]
    via3 $x_top $y_via
    drop $x_top $y_via $y_top_bus
    drop $x_bottom [expr {$y0 - $half}] $y_bottom_bus
}

proc draw_cmfb {} {
    global switch_width switch_left switch_rail_vdd switch_rail_vss
    start_cell kaptrim_cmfb
    set nets {OUTP OUTN VCM VBN CMFB P1 P2 BOTP TOPP BOTN TOPN}
    set buses [bus_stack $nets -1.9]
    set x1 $switch_left
    set x2 [expr {$switch_left + 8 * $switch_width}]
    switch_row 0 0 {
        {BOTP VCM P1} {TOPP VBN P1} {BOTP OUTP P2} {TOPP CMFB P2}
        {BOTN VCM P1} {TOPN VBN P1} {BOTN OUTN P2} {TOPN CMFB P2}
    } $buses $x1 $x2

    # capacitors, two switch slots to a column
    set column 0
    foreach {count top bottom} {4 TOPP BOTP 2 CMFB OUTP 2 CMFB OUTN 4 TOPN BOTN} {
        set x [expr {$column * 2 * $switch_width + 2.73}]
        cap_column $x 10.5 $count 4.85 5.8 $x [expr {$x + 3.2}] 5.9 \
            [dict get $buses $top] [dict get $buses $bottom]
        incr column
    }

    foreach net {OUTP OUTN VCM VBN CMFB P1 P2} {
        pin $net m4 [expr {$x1 + 0.2}] [dict get $buses $net]
    }
    rails $x1 $x2 $switch_rail_vdd $switch_rail_vss
    save kaptrim_cmfb
}

# ----------------------------------------------------------------------------
# Plate drive
# ----------------------------------------------------------------------------

# CMOS inverter stage centred at x: nfet row on y = 0 with its sources
# down to the VSS rail, pfet row above with its sources up to the top rail,
# gates joined by a first-metal block between the rows, and drains joined
# on second metal by a spine on the out_side (l or r). Returns the spine's
# x, the gate block and the stage's extent.
set drive_rail_vss -1.9
set drive_rail_top  8.1

proc inverter_stage {x wn nfn wp nfp out_side} {
    global drive_rail_vss drive_rail_top
    set ndiff_top [expr {$wn / 2.0}]
    set yp [expr {$ndiff_top + 1.2 + $wp / 2.0}]
    set nfet [mos n $x 0 $wn 0.15 $nfn 1 0 1]
    set pfet [mos p $x $yp $wp 0.35 $nfp 0 1 1]

    # sources to the rails
    for {set j 1} {$j < $nfn} {incr j 2} {
        set xs [sd_x $nfet $j]
        rect m1 [expr {$xs - 0.115}] $drive_rail_vss [expr {$xs + 0.115}] 0
    }
    for {set j 1} {$j < $nfp} {incr j 2} {
        set xs [sd_x $pfet $j]
        rect m1 [expr {$xs - 0.115}] $yp [expr {$xs + 0.115}] $drive_rail_top
    }

    # drains to the spine
    set x_left [expr {min([sd_x $nfet 0], [sd_x $pfet 0])}]
    set x_right [expr {max([sd_x $nfet $nfn], [sd_x $pfet $nfp])}]
    set x_spine [expr {$out_side eq "l" ? $x_left - 0.6 : $x_right + 0.6}]
    foreach device [list $nfet $pfet] nf [list $nfn $nfp] y [list 0 $yp] {
        for {set j 0} {$j <= $nf} {incr j 2} {via1 [sd_x $device $j] $y v h}
        set xs [dict get $device sd]
        wire m2 0.26 [expr {min($x_spine, [lindex $xs 0] - 0.05)}] $y [expr {max($x_spine, [lindex $xs end] + 0.05)}] $y
    }
    wire m2 0.26 $x_spine 0 $x_spine $yp

    # gate block
    set pad_half [expr {[dict get $pfet pad] / 2.0}]
    set gx1 [expr {min([lindex [gates_on $nfet t] 0], [lindex [gates_on $pfet b] 0]) - $pad_half}]
    set gx2 [expr {max([lindex [gates_on $nfet t] end], [lindex [gates_on $pfet b] end]) + $pad_half}]
    set gy1 [expr {[dict get $nfet gate_top] - 0.115}]
    set gy2 [expr {[dict get $pfet gate_bottom] + 0.115}]
    rect m1 $gx1 $gy1 $gx2 $gy2

    return [dict create spine $x_spine gate [list $gx1 $gy1 $gx2 $gy2] \
        left [expr {$x_left - 0.3}] right [expr {$x_right + 0.3}] pdiff_top [dict get $pfet top] \
        pdiff_bottom [dict get $pfet bottom]]
}

proc well_with_rail {x1 x2 y_bottom} {
    global drive_rail_top
    rect nwell $x1 $y_bottom $x2 [expr {$drive_rail_top + 0.4}]
    tap n [expr {$x1 + 0.2}] [expr {$drive_rail_top - 0.205}] [expr {$x2 - 0.2}] [expr {$drive_rail_top + 0.205}]
    rect m1 [expr {$x1 + 0.2}] [expr {$drive_rail_top - 0.24}] [expr {$x2 - 0.2}] [expr {$drive_rail_top + 0.24}]
}

# Each plate has a pre-inverter from VDD and a driver from VREF; the two
# pre-inverters share the VDD well in the middle and each driver has a VREF
# well of its own on the outside.
proc draw_drive {} {
    global drive_rail_vss drive_rail_top
    start_cell kaptrim_drive
    set gap 2.0
    set x_driver 8.0
    set x_inverter [expr {$x_driver + 6.2 + $gap + 2.0}]
    set x_center [expr {$x_inverter + 2.0}]
    set driver_left  [inverter_stage $x_driver 2 6 5 18 l]
    set inverter_left [inverter_stage $x_inverter 2 2 4 2 l]
    set x_inverter_right [expr {2 * $x_center - $x_inverter}]
    set x_driver_right [expr {2 * $x_center - $x_driver}]
    set inverter_right [inverter_stage $x_inverter_right 2 2 4 2 r]
    set driver_right [inverter_stage $x_driver_right 2 6 5 18 r]

    # wells: VREF, VDD, VREF
    set well_bottom [expr {[dict get $driver_left pdiff_bottom] - 0.6}]
    set x1 [expr {[dict get $driver_left spine] - 0.6}]
    set x2 [expr {[dict get $driver_left right] + 0.4}]
    well_with_rail $x1 $x2 $well_bottom
    set x3 [expr {$x2 + 1.4}]
    set x4 [expr {2 * $x_center - $x3}]
    well_with_rail $x3 $x4 [expr {[dict get $inverter_left pdiff_bottom] - 0.6}]
    set x5 [expr {2 * $x_center - $x2}]
    set x6 [expr {2 * $x_center - $x1}]
    well_with_rail $x5 $x6 $well_bottom

    # VSS rail
    tap p $x1 [expr {$drive_rail_vss - 0.205}] $x6 [expr {$drive_rail_vss + 0.205}]
    rect m1 $x1 [expr {$drive_rail_vss - 0.24}] $x6 [expr {$drive_rail_vss + 0.24}]

    # VREF strap over the top on third metal
    set y_strap [expr {$drive_rail_top + 1.0}]
    foreach x [list [expr {$x1 + 1.0}] [expr {$x6 - 1.0}]] {
        via1 $x $drive_rail_top v v
        wire m2 0.26 $x $drive_rail_top $x $y_strap
        via2 $x $y_strap v h
    }
    wire m3 0.4 [expr {$x1 + 1.0}] $y_strap [expr {$x6 - 1.0}] $y_strap

    # pre-inverter outputs to the driver gates
    foreach inverter [list $inverter_left $inverter_right] driver [list $driver_left $driver_right] {
        lassign [dict get $driver gate] gx1 gy1 gx2 gy2
        set yg [expr {($gy1 + $gy2) / 2.0}]
        set xg [expr {[dict get $inverter spine] < $gx1 ? $gx1 + 0.2 : $gx2 - 0.2}]
        via1 $xg $yg h h
        wire m2 0.26 [dict get $inverter spine] $yg $xg $yg
    }

    # phases in on second-metal pads over the pre-inverter gates
    foreach inverter [list $inverter_left $inverter_right] net {PH PHB} {
        lassign [dict get $inverter gate] gx1 gy1 gx2 gy2
        set xg [expr {($gx1 + $gx2) / 2.0}]
        set yg [expr {($gy1 + $gy2) / 2.0}]
        via1 $xg $yg h h
        pin $net m2 $xg $yg
    }

    pin PLATE1 m2 [dict get $driver_left spine] 0.5
    pin PLATE2 m2 [dict get $driver_right spine] 0.5
    pin VREF m3 [expr {$x1 + 1.5}] $y_strap
    pin VDD m1 [expr {$x3 + 0.25}] $drive_rail_top
    rect m1 $x1 [expr {$drive_rail_vss - 0.24}] [expr {$x1 + 0.1}] [expr {$drive_rail_vss + 0.24}]
    pin VSS m1 [expr {$x1 + 0.05}] $drive_rail_vss
    save kaptrim_drive
}

# ----------------------------------------------------------------------------
# Pseudo-resistor
# ----------------------------------------------------------------------------

# Chain of wells, one for each node between two pairs, stacked in columns
# that run up and down in turn. A well holds the two devices whose source,
# gate and body are its node, and their drains reach the wells above and
# below on first metal at alternate ends. The poly contacts cover only the
# middle of each gate so that these drain straps pass them.
set pseudores_wells_per_column 27
set pseudores_well_pitch  3.35
set pseudores_column_pitch 25.0

# Centre of well k of the chain; A is on well 0 and B on the last one
proc pseudores_well {k} {
    global pseudores_wells_per_column pseudores_well_pitch pseudores_column_pitch
    set column [expr {$k / $pseudores_wells_per_column}]
    set row [expr {$k % $pseudores_wells_per_column}]
    if {$column % 2} {set row [expr {$pseudores_wells_per_column - 1 - $row}]}
    return [list [expr {$column * $pseudores_column_pitch}] [expr {$row * $pseudores_well_pitch}]]
}

# With shared_well set, the devices sit in one well on B, tapped from B's
# block alone, so the inner nodes carry no well capacitance to the substrate
# (the hold's filters, whose ends stay within tens of mV of each other).
proc draw_pseudores {name pairs {shared_well 0}} {
    global pseudores_wells_per_column pseudores_well_pitch pseudores_column_pitch
    start_cell $name
    set length 11
    set width 0.42
    set finger [expr {$length / 2.0 + 0.145}]
    set reach [expr {2 * $finger}]
    set block 8.5
    set wells [expr {$pairs + 1}]
    set contacts {polycov 60 viagate 50}

    for {set k 0} {$k < $wells} {incr k} {
        set column [expr {$k / $pseudores_wells_per_column}]
        lassign [pseudores_well $k] x y
        set in_side [expr {$k % $pseudores_wells_per_column % 2 ? 1 : -1}]

        # devices: both fingers in a middle well, one at the ends
        if {$k == 0} {
            mos p [expr {$x - $in_side * $finger}] $y $width $length 1 1 0 0 $contacts
        } elseif {$k == $wells - 1} {
            mos p [expr {$x + $in_side * $finger}] $y $width $length 1 1 0 0 $contacts
        } else {
            mos p $x $y $width $length 2 1 0 0 $contacts
        }

        # well, tap and the node's block over gates, source and tap
        set y_gate [expr {$y + $width / 2.0 + 0.32}]
        set y_tap [expr {$y + 1.15}]
        rect nwell [expr {$x - $reach - 0.325}] [expr {$y - 0.39}] [expr {$x + $reach + 0.325}] [expr {$y_tap + 0.385}]
        if {$shared_well && $k > 0} {
            # joined to the well before it, above, below or across a turn
            lassign [pseudores_well [expr {$k - 1}]] xp yp
            rect nwell [expr {min($x, $xp) - $reach - 0.325}] [expr {min($y, $yp) - 0.39}] \
                [expr {max($x, $xp) + $reach + 0.325}] [expr {max($y_tap, $yp + $y_tap - $y) + 0.385}]
        }
        rect nsd [expr {$x - $reach - 0.145}] [expr {$y_tap - 0.205}] [expr {$x + $reach + 0.145}] [expr {$y_tap + 0.205}]
        rect nsc [expr {$x - $reach + 0.1}] [expr {$y_tap - 0.085}] [expr {$x + $reach - 0.1}] [expr {$y_tap + 0.085}]
        rect li [expr {$x - $reach - 0.02}] [expr {$y_tap - 0.085}] [expr {$x + $reach + 0.02}] [expr {$y_tap + 0.085}]
        if {!$shared_well || $k == $wells - 1} {
            rect mcon [expr {$x - $block + 0.1}] [expr {$y_tap - 0.085}] [expr {$x + $block - 0.1}] [expr {$y_tap + 0.085}]
        }
        rect m1 [expr {$x - $block}] [expr {$y_gate - 0.115}] [expr {$x + $block}] [expr {$y_tap + 0.24}]
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_gate

        # drain strap to the next well
        if {$k < $wells - 1} {
            set out_x [expr {$x - $in_side * $reach}]
            if {($k + 1) % $pseudores_wells_per_column == 0} {
                wire m1 0.3 $out_x $y [expr {$out_x + $pseudores_column_pitch - 2 * $reach}] $y
            } else {
                set step [expr {$column % 2 ? -$pseudores_well_pitch : $pseudores_well_pitch}]
                rect m1 [expr {$out_x - 0.115}] [expr {min($y, $y + $step)}] [expr {$out_x + 0.115}] [expr {max($y, $y + $step)}]
            }
        }
        if {$k == 0} {pin A m1 $x $y_gate}
        if {$k == $wells - 1} {pin B m1 $x $y_gate}
    }
    save $name
}

# ----------------------------------------------------------------------------
# Input common-mode hold
# ----------------------------------------------------------------------------

# Via stack from first to fourth metal at (x, y)
proc stack {x y} {
    via1 $x $y v v
    via2 $x $y v h
    via3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

# Second-metal stub from a terminal at (x, y) to a third-metal bus at y_bus
proc stub {x y y_bus {dir_low v}} {
    via1 $x $y $dir_low v
    wire m2 0.26 $x $y $x $y_bus
    via2 $x $y_bus v h
    global stub_x
    lappend stub_x($y_bus) $x
}

# Transistor whose terminals go to buses by stubs. sd_nets names the net of
# each source/drain column, and the rail net goes straight to its rail on
# first metal instead. gate_nets names one net for all fingers, which then
# share a gate bus, or one for each. Small nf=1 devices have their gate stub
# beside the device, where a stub over the finger would crowd the columns.
proc routed_device {kind x y w l nf sd_nets gate_nets buses rail y_rail} {
    set side [expr {$kind eq "n" ? "t" : "b"}]
    set device [mos $kind $x $y $w $l $nf [expr {$side eq "t"}] [expr {$side eq "b"}]]
    set pitch [dict get $device pitch]
    foreach net $sd_nets xs [dict get $device sd] {
        if {$net eq $rail} {
            if {$side eq "t"} {
                rect m1 [expr {$xs - 0.115}] $y_rail [expr {$xs + 0.115}] $y
            } else {
                rect m1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $y_rail
            }
        } else {
            stub $xs $y [dict get $buses $net]
        }
    }
    set y_pad [dict get $device gate_[expr {$side eq "t" ? "top" : "bottom"}]]
    set fingers [gates_on $device $side]
    if {[llength $gate_nets] == 1 && $nf > 1} {
        gate_bus $device $side [lindex $fingers 0] [lindex $fingers end]
        stub [lindex $fingers 0] $y_pad [dict get $buses $gate_nets] h
    } elseif {$pitch < 0.9} {
        set x_stub [expr {[lindex [dict get $device sd] 0] - 0.5}]
        rect m1 [expr {$x_stub - 0.18}] [expr {$y_pad - 0.115}] [lindex $fingers 0] [expr {$y_pad + 0.115}]
        stub $x_stub $y_pad [dict get $buses $gate_nets] h
    } else {
        foreach net $gate_nets xg $fingers {
            stub $xg $y_pad [dict get $buses $net] h
        }
    }
    return $device
}

# Third-metal buses from the left end of their stubs to x_end, or to the
# lane of their net
proc draw_buses {buses x_end lanes} {
    global stub_x
    dict for {net y} $buses {
        set x_last $x_end
        if {[dict exists $lanes $net]} {set x_last [expr {[dict get $lanes $net] + 0.2}]}
        set x_first $x_end
        if {[info exists stub_x($y)]} {
            set x_first [expr {min($x_end, [tcl::mathfunc::min {*}$stub_x($y)])}]
        }
        wire m3 0.34 [expr {$x_first - 0.2}] $y $x_last $y
    }
}

# Fourth-metal lane at x from a bus up or down to y
proc lane {x y_bus y} {
    via3 $x $y_bus
    wire m4 0.4 $x $y_bus $x $y
}

# The pair stage: nfets on a row above the VSS rail with their contacts on
# top, the mirror and its cascodes in the VDD well above with theirs
# underneath, and a channel of buses between, the nfets' nets in its lower
# half and the pfets' in its upper half. The reset pfets sit in wells of
# their own. The hold capacitors lie above, the filter pseudo-resistors to
# the right and C1 and C10 beyond them.
proc draw_icmfb {} {
    global stub_x filter_pairs
    start_cell kaptrim_icmfb
    array unset stub_x
    set y_vss -5.9
    set y_p 26.8
    set y_vdd 31.7
    # INP and INN flank VBNI and sit below every net with a lane, so that
    # their neighbours match and no lane crosses INN on its way out.
    set lower [bus_stack {SENSE INP VBNI INN REFERENCE SERVO QUIET TAILI VBT HOLD MIRROR RESETB RESET} 6.0]
    set upper [bus_stack {MIRRORTOP HOLDTOP MIRROR VBPC HOLD RESETB RESET SERVO QUIET VCM} 15.4]

    # nfet row
    routed_device n 1.0 0 0.42 0.15 1 {RESETB VSS} {RESET} $lower VSS $y_vss
    routed_device n 4.0 0 8 0.5 1 {HOLD SENSE} {VBNI} $lower VSS $y_vss
    routed_device n 7.0 0 8 0.5 1 {MIRROR REFERENCE} {VBNI} $lower VSS $y_vss
    set drains {}
    for {set j 0} {$j <= 16} {incr j} {
        lappend drains [expr {$j % 2 ? "TAILI" : ($j % 4 ? "REFERENCE" : "SENSE")}]
    }
    routed_device n 19.5 0 4 1 16 $drains {
        SERVO QUIET QUIET INP INN QUIET QUIET SERVO
        SERVO QUIET QUIET INN INP QUIET QUIET SERVO
    } $lower VSS $y_vss
    routed_device n 34.0 0 10 1 3 {TAILI VSS TAILI VSS} {VBT} $lower VSS $y_vss
    tap p -0.5 [expr {$y_vss - 0.205}] 37.5 [expr {$y_vss + 0.205}]
    rect m1 -0.5 [expr {$y_vss - 0.24}] 37.5 [expr {$y_vss + 0.24}]

    # pfet row
    routed_device p 1.0 $y_p 1 0.35 1 {RESETB VDD} {RESET} $upper VDD $y_vdd
    routed_device p 4.0 $y_p 8 1 1 {MIRROR MIRRORTOP} {VBPC} $upper VDD $y_vdd
    routed_device p 10.5 $y_p 8 2 4 {MIRRORTOP VDD MIRRORTOP VDD MIRRORTOP} {MIRROR} $upper VDD $y_vdd
    routed_device p 21.0 $y_p 8 2 4 {HOLDTOP VDD HOLDTOP VDD HOLDTOP} {MIRROR} $upper VDD $y_vdd
    routed_device p 27.5 $y_p 8 1 1 {HOLD HOLDTOP} {VBPC} $upper VDD $y_vdd
    rect nwell -0.6 [expr {$y_p - 4.6}] 29.0 [expr {$y_vdd + 0.4}]
    tap n -0.4 [expr {$y_vdd - 0.205}] 28.8 [expr {$y_vdd + 0.205}]
    rect m1 -0.4 [expr {$y_vdd - 0.24}] 28.8 [expr {$y_vdd + 0.24}]

    # reset pfets in wells at their body nets: M25 on HOLD, M28 on QUIET
    foreach x {31.5 36.0} nets {{SERVO HOLD} {QUIET VCM}} body {1 0} {
        set device [routed_device p $x $y_p 1 0.35 1 $nets {RESETB} $upper NONE 0]
        set y_tap [expr {$y_p + 1.2}]
        rect nwell [expr {$x - 1.2}] [expr {$y_p - 0.9}] [expr {$x + 1.2}] [expr {$y_tap + 0.4}]
        tap n [expr {$x - 1.0}] [expr {$y_tap - 0.205}] [expr {$x + 1.0}] [expr {$y_tap + 0.205}]
        rect m1 [expr {$x - 1.0}] [expr {$y_tap - 0.24}] [expr {$x + 1.0}] [expr {$y_tap + 0.24}]
        set xb [sd_x $device $body]
        rect m1 [expr {$xb - 0.115}] $y_p [expr {$xb + 0.115}] $y_tap
    }

    # lanes east of the buses; their order keeps the horizontal runs apart
    set x_end 43.0
    set lanes [dict create MIRROR 43.5 RESETB 44.2 RESET 44.9 HOLD 45.6 QUIET 46.3 SERVO 47.0 VCM 47.7]
    draw_buses $lower $x_end $lanes
    draw_buses $upper $x_end $lanes
    foreach net {MIRROR RESETB RESET} {
        lane [dict get $lanes $net] [dict get $lower $net] [dict get $upper $net]
        via3 [dict get $lanes $net] [dict get $upper $net]
    }

    # filter pseudo-resistors: HOLD to SERVO and VCM to QUIET, lifted clear of
    # the rows where INN and INJN leave to the right
    set x_hold 61.0
    set x_quiet 98.0
    set y_filter 53.0
    place kaptrim_pseudores_filter $x_hold $y_filter
    place kaptrim_pseudores_filter $x_quiet $y_filter
    lassign [pseudores_well $filter_pairs] xb yb
    set y_a [expr {$y_filter + 0.9}]
    set y_b [expr {$y_filter + $yb + 0.9}]

    # HOLD: both buses, the bottom plates and the pseudo-resistor's A
    set x [dict get $lanes HOLD]
    set y [expr {$y_filter - 0.7}]
    via3 $x [dict get $lower HOLD]
    via3 $x [dict get $upper HOLD]
    wire m4 0.4 $x [dict get $lower HOLD] $x $y
    wire m4 0.4 $x 36.0 40.9 36.0
    route $x $y $x_hold $y $x_hold $y_a
    via3 $x $y
    stack $x_hold $y_a

    # VCM: the bus and the pseudo-resistor's A
    set x [dict get $lanes VCM]
    set y [expr {$y_filter - 1.5}]
    via3 $x [dict get $upper VCM]
    wire m4 0.4 $x [dict get $upper VCM] $x $y
    route $x $y $x_quiet $y $x_quiet $y_a
    via3 $x $y
    stack $x_quiet $y_a

    # C1 and C10 to the right, SERVO and QUIET over the top of the pseudo-resistors
    set x_c1 135.0
    set x_c10 172.0
    set y_caps [expr {$y_filter + 70.0}]
    foreach net {SERVO QUIET} x_cell [list $x_hold $x_quiet] x_cap [list $x_c1 $x_c10] rise {90.5 92.0} {
        set x [dict get $lanes $net]
        set y [expr {$y_filter + $rise}]
        via3 $x [dict get $lower $net]
        via3 $x [dict get $upper $net]
        wire m4 0.4 $x [dict get $lower $net] $x $y
        route $x $y $x_cap $y $x_cap [expr {$y_caps + 10.0}]
        via3 $x $y
        stack [expr {$x_cell + $xb}] $y_b
        wire m4 0.4 [expr {$x_cell + $xb}] $y_b [expr {$x_cell + $xb}] $y
        via3 [expr {$x_cell + $xb}] $y
    }

    # hold capacitors over one bottom plate, INJP and INJN tops in common centroid
    set pattern {{A B B A} {B A A B}}
    set y_rows {39.5 52.1}
    set x_columns {-5.0 8.0 21.0 34.0}
    rect m3 -10.7 33.8 41.16 57.8
    foreach row {0 1} y $y_rows {
        foreach column {0 1 2 3} x $x_columns {
            mim $x $y 11
            set kind [lindex $pattern $row $column]
            set y_line [expr {$kind eq "B" ? 45.8 : ($row == 0 ? 33.2 : 58.4)}]
            rect m4 [expr {$x - 2.0}] $y [expr {$x + 2.0}] $y_line
        }
    }
    wire m4 0.4 -11.0 33.2 [expr {[lindex $x_columns 3] + 2.0}] 33.2
    wire m4 0.4 -11.0 58.4 [expr {[lindex $x_columns 3] + 2.0}] 58.4
    wire m4 0.4 -11.0 32.0 -11.0 58.4
    wire m4 0.4 [expr {[lindex $x_columns 0] - 2.0}] 45.8 42.5 45.8

    # C1 and C10, bottoms to VSS over the top
    set y_top [expr {$y_filter + 94.0}]
    foreach x [list $x_c1 $x_c10] {
        mim $x $y_caps 31.5
        set x_strip [expr {$x + 15.75 + 1.4}]
        wire m4 0.48 $x_strip [expr {$y_caps + 10.0}] $x_strip $y_top
    }
    set x_vss -13.0
    wire m4 0.6 $x_vss $y_top [expr {$x_c10 + 17.15}] $y_top
    wire m4 0.6 $x_vss $y_vss $x_vss $y_top
    rect m1 [expr {$x_vss - 0.3}] [expr {$y_vss - 0.24}] -0.5 [expr {$y_vss + 0.24}]
    stack $x_vss $y_vss

    # ports
    foreach net {INP INN VBT VBNI RESET} {
        pin $net m3 [expr {[tcl::mathfunc::min {*}$stub_x([dict get $lower $net])] - 0.1}] [dict get $lower $net]
    }
    foreach net {VBPC VCM} {
        pin $net m3 [expr {[tcl::mathfunc::min {*}$stub_x([dict get $upper $net])] - 0.1}] [dict get $upper $net]
    }
    pin INJP m4 -11.0 45.8
    pin INJN m4 42.3 45.8
    pin VDD m1 -0.35 $y_vdd
    pin VSS m1 [expr {$x_vss + 0.5}] $y_vss

    save kaptrim_icmfb
}

# ----------------------------------------------------------------------------
# Feedback capacitor pair
# ----------------------------------------------------------------------------

# Units in common centroid, A (INP over OUTN) and B (INN over OUTP), with a
# ring of dummies shorted to their own bottom plates. The dummy net is left
# for the parent to tie to VSS at its lower left corner. Tops join on fourth
# metal in the gaps between rows, bottoms on second metal under the rows. The
# middle gap is cf_spread taller than the others, for a line of each input.
set cf_unit    4.62
set cf_pitch_x 7.9
set cf_pitch_y 6.4
set cf_spread  0.8
set cf_pattern {
    {D D D D D D}
    {D A B B A D}
    {D B A A B D}
    {D D D D D D}
}

proc draw_feedback_caps {} {
    global cf_unit cf_pitch_x cf_pitch_y cf_spread cf_pattern
    start_cell kaptrim_feedback_caps
    set half [expr {$cf_unit / 2.0}]
    set top_reach [expr {$half - 0.195}]
    set rows [llength $cf_pattern]
    set columns [llength [lindex $cf_pattern 0]]
    set x_last [expr {($columns - 1) * $cf_pitch_x}]
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [expr {$row * $cf_pitch_y + ($row < $rows / 2 ? 0.0 : $cf_spread)}]
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $cf_pitch_x}]
            set y [lindex $row_y $row]
            mim $x $y $cf_unit
            if {[lindex $cf_pattern $row $column] eq "D"} {
                rect m4 [expr {$x + $top_reach - 0.1}] [expr {$y - 1.0}] [expr {$x + $half + 1.2}] [expr {$y + 1.0}]
            }
        }
    }

    # dummy ring on third metal
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $cf_pattern $row $column] ne "D"} continue
            set x [expr {$column * $cf_pitch_x}]
            set y [lindex $row_y $row]
            if {$column + 1 < $columns && [lindex $cf_pattern $row [expr {$column + 1}]] eq "D"} {
                rect m3 [expr {$x + $half + 1.5}] [expr {$y - $half - 0.2}] [expr {$x + $cf_pitch_x - $half}] [expr {$y + $half + 0.2}]
            }
            if {$row + 1 < $rows && [lindex $cf_pattern [expr {$row + 1}] $column] eq "D"} {
                rect m3 [expr {$x - $half - 0.2}] [expr {$y + $half}] [expr {$x + $half + 1.66}] [expr {[lindex $row_y $row+1] - $half}]
            }
        }
    }

    # tops: the lower row's A units and the upper row's B units go out to the
    # gaps next to the dummies, the others to two lines in the middle gap, so
    # that INN's wiring is INP's turned about the centre of the array
    set x_side(INP) [expr {-$half - 0.6}]
    set x_side(INN) [expr {$x_last + $half + 2.4}]
    set y_middle [expr {([lindex $row_y 1] + [lindex $row_y 2]) / 2.0}]
    set y_line(INP,1) [expr {([lindex $row_y 0] + [lindex $row_y 1]) / 2.0}]
    set y_line(INN,1) [expr {$y_middle - 0.4}]
    set y_line(INP,2) [expr {$y_middle + 0.4}]
    set y_line(INN,2) [expr {([lindex $row_y 2] + [lindex $row_y 3]) / 2.0}]
    set stub_half 1.2
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [lindex $row_y $row]
        set xs(INP) {}
        set xs(INN) {}
        for {set column 1} {$column < $columns - 1} {incr column} {
            set x [expr {$column * $cf_pitch_x}]
            set net [expr {[lindex $cf_pattern $row $column] eq "A" ? "INP" : "INN"}]
            rect m4 [expr {$x - $stub_half}] $y [expr {$x + $stub_half}] $y_line($net,$row)
            lappend xs($net) $x
        }
        set x_far(INP) [expr {[::tcl::mathfunc::max {*}$xs(INP)] + $stub_half}]
        set x_far(INN) [expr {[::tcl::mathfunc::min {*}$xs(INN)] - $stub_half}]
        foreach net {INP INN} {
            wire m4 0.4 $x_side($net) $y_line($net,$row) $x_far($net) $y_line($net,$row)
        }
    }
    foreach net {INP INN} {
        wire m4 0.4 $x_side($net) $y_line($net,1) $x_side($net) $y_line($net,2)
    }

    # bottoms: OUTN (A) and OUTP (B) on second metal
    set x_outn [expr {-$half - 1.2}]
    set x_outp [expr {$x_last + $half + 3.0}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [lindex $row_y $row]
        set y_outn [expr {$y + 1.2}]
        set y_outp [expr {$y - 1.2}]
        set xs_outn {}
        set xs_outp {}
        for {set column 1} {$column < $columns - 1} {incr column} {
            set x [expr {$column * $cf_pitch_x + $half + 0.7}]
            if {[lindex $cf_pattern $row $column] eq "A"} {
                via2 $x $y_outn h h
                lappend xs_outn $x
            } else {
                via2 $x $y_outp h h
                lappend xs_outp $x
            }
        }
        wire m2 0.28 $x_outn $y_outn [expr {[lindex $xs_outn end] + 0.05}] $y_outn
        wire m2 0.28 [expr {[lindex $xs_outp 0] - 0.05}] $y_outp $x_outp $y_outp
    }
    lassign [lrange $row_y 1 2] y_row1 y_row2
    wire m2 0.28 $x_outn [expr {$y_row1 + 1.2}] $x_outn [expr {$y_row2 + 1.2}]
    wire m2 0.28 $x_outp [expr {$y_row1 - 1.2}] $x_outp [expr {$y_row2 - 1.2}]

    pin INP  m4 $x_side(INP) $y_line(INP,2)
    pin INN  m4 $x_side(INN) $y_line(INN,1)
    pin OUTN m2 $x_outn [expr {$y_middle + 1.2}]
    pin OUTP m2 $x_outp [expr {$y_middle - 1.2}]
    save kaptrim_feedback_caps
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

# Bounding box in um of one layer of the edited cell, or of the whole cell
proc ota_bbox {{layer ""}} {
    select top cell
    if {$layer ne ""} {select area $layer}
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {round($value) / 200.0}}]
}

# Splits nf fingers into the given number of pieces, as evenly as it goes
proc ota_split {nf pieces} {
    set result {}
    for {set piece 0} {$piece < $pieces} {incr piece} {
        lappend result [expr {($nf + $piece) / $pieces}]
    }
    return [lsort -integer -decreasing $result]
}

# ----------------------------------------------------------------------------
# Device cell
# ----------------------------------------------------------------------------

# Draws one transistor with its guard ring and returns the cell's name. Each
# terminal ends in a via stack up to a third-metal pad: the drain on the
# left of the ring, the source on the right, the gate over the poly
# contacts and the body on the top of the ring. ota_pins holds the pads and
# the bounding box, in the cell's own um.
proc ota_device {type w l nf} {
    global ota_pins
    set name [string map {. p} [format kaptrim_ota_%s_%g_%g_%d [string index $type 0] $w $l $nf]]
    if {[info exists ota_pins($name)]} {return $name}
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
    set device sky130::sky130_fd_pr__${type}_01v8_lvt
    ${device}_draw [dict merge [${device}_defaults] \
        [dict create w $w l $l nf $nf topc 1 botc 0 viagt 100]]
    property FIXED_BBOX ""

    if {$type eq "nfet"} {
        lassign [ota_bbox ndiffc] cx1 cy1 cx2 cy2
        lassign [ota_bbox psubdiffcont] tx1 ty1 tx2 ty2
    } else {
        lassign [ota_bbox pdiffc] cx1 cy1 cx2 cy2
        lassign [ota_bbox nsubdiffcont] tx1 ty1 tx2 ty2
    }
    lassign [ota_bbox polycont] px1 py1 px2 py2
    lassign [ota_bbox] bx1 by1 bx2 by2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]

    # Gate bar
    rect m1 [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]
    set gx [expr {round(($px1 + $px2) * 100.0) / 200.0}]
    set gy [expr {($py1 + $py2) / 2.0}]
    set ringy [expr {$ty2 - 0.085}]

    # Source and drain straps
    if {$nf == 1} {
        set dy [expr {round(($cy1 + $cy2) * 100.0) / 200.0}]
        set sy $dy
    } else {
        set dy [expr {$cy1 + 0.2}]
        set sy [expr {$cy2 - 0.4}]
    }
    set dx [expr {$bx1 - 0.3}]
    set sx [expr {$bx2 + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx1 + 0.085 + $k * $pitch}]
        set y [expr {$k % 2 ? $sy : $dy}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
        if {$k % 2} {lappend sources $x} else {lappend drains $x}
    }
    rect m2 [expr {$dx - 0.25}] [expr {$dy - 0.2}] [expr {[lindex $drains end] + 0.13}] [expr {$dy + 0.2}]
    rect m2 [expr {[lindex $sources 0] - 0.13}] [expr {$sy - 0.2}] [expr {$sx + 0.25}] [expr {$sy + 0.2}]

    # Pads
    set pins [dict create G [list $gx $gy] B [list [expr {$gx + 0.8}] $ringy] \
        D [list $dx $dy] S [list $sx $sy]]
    dict for {terminal xy} $pins {
        lassign $xy x y
        if {$terminal in {G B}} {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        }
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    dict set pins box [list $bx1 $by1 $bx2 $by2]
    set ota_pins($name) $pins
    save $name
    return $name
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

proc draw_ota {} {
    global ota_pins ota_ports
    array unset ota_ports

    # Sizes, W in um over all fingers; count is the number of input units a side
    #   role             type  W     L    nf  count
    set sizes {
        input            nfet  12    0.5  2   20
        tail             nfet  400   1    40  1
        input_cascode    nfet  100   0.5  10  1
        fold_source      pfet  660   4    22  1
        cascode_p        pfet  120   2    12  1
        cascode_n        nfet  40    1    4   1
        sink             nfet  8     2    2   1
        pb_ref_source    pfet  3     4    1   1
        pb_ref_cascode   pfet  6     2    1   1
        pb_shift         nfet  8     1    1   1
        pb_shift_source  nfet  4     4    1   1
        pb_pair          nfet  4     1    1   1
        pb_tail          nfet  4     1    1   1
        pb_load          pfet  4     2    1   1
        nb_ref_source    nfet  2     1    1   1
        nb_ref_tail      nfet  1     1    1   1
        nb_shift         pfet  2     1    1   1
        nb_shift_source  pfet  3     4    1   1
        nb_pair          nfet  4     1    1   1
        nb_tail          nfet  2     1    1   1
        nb_load          pfet  4     2    1   1
        booster_cap      mim   6.9   6.9  1   1
    }

    # Devices
    #   name  role             D       G      S       B
    set devices {
        M21   tail             TAIL    VBT    VSS     VSS
        M30   input_cascode    FOLDN   VBNI   DRAINN  VSS
        M31   input_cascode    FOLDP   VBNI   DRAINP  VSS
        M22   fold_source      FOLDN   VBP    VDD     VDD
        M23   fold_source      FOLDP   VBP    VDD     VDD
        M24   cascode_p        OUTN    CGPN   FOLDN   VDD
        M25   cascode_p        OUTP    GPP    FOLDP   VDD
        M26   cascode_n        OUTN    CGNN   SINKN   VSS
        M27   cascode_n        OUTP    GNP    SINKP   VSS
        M28   sink             SINKN   CMFB   VSS     VSS
        M29   sink             SINKP   CMFB   VSS     VSS
        M32   pb_ref_source    REFP    VBP    VDD     VDD
        M33   pb_ref_cascode   VSS     VBPC   REFP    VDD
        M34   pb_shift         VDD     REFP   SHPR    VSS
        M35   pb_shift_source  SHPR    VBT    VSS     VSS
        M40   pb_shift         VDD     FOLDN  SHPN    VSS
        M41   pb_shift_source  SHPN    VBT    VSS     VSS
        M42   pb_pair          MBPN    SHPR   TBPN    VSS
        M43   pb_pair          GPN     SHPN   TBPN    VSS
        M44   pb_tail          TBPN    VBT    VSS     VSS
        M45   pb_load          MBPN    MBPN   VDD     VDD
        M46   pb_load          GPN     MBPN   VDD     VDD
        M47   pb_shift         VDD     FOLDP  SHPP    VSS
        M48   pb_shift_source  SHPP    VBT    VSS     VSS
        M49   pb_pair          MBPP    SHPR   TBPP    VSS
        M50   pb_pair          GPP     SHPP   TBPP    VSS
        M51   pb_tail          TBPP    VBT    VSS     VSS
        M52   pb_load          MBPP    MBPP   VDD     VDD
        M53   pb_load          GPP     MBPP   VDD     VDD
        M36   nb_ref_source    VDD     VBNC   REFN    VSS
        M37   nb_ref_tail      REFN    VBT    VSS     VSS
        M38   nb_shift         VSS     REFN   SHNR    VDD
        M39   nb_shift_source  SHNR    VBP    VDD     VDD
        M60   nb_shift         VSS     SINKN  SHNN    VDD
        M61   nb_shift_source  SHNN    VBP    VDD     VDD
        M62   nb_pair          MBNN    SHNR   TBNN    VSS
        M63   nb_pair          GNN     SHNN   TBNN    VSS
        M64   nb_tail          TBNN    VBT    VSS     VSS
        M65   nb_load          MBNN    MBNN   VDD     VDD
        M66   nb_load          GNN     MBNN   VDD     VDD
        M67   nb_shift         VSS     SINKP  SHNP    VDD
        M68   nb_shift_source  SHNP    VBP    VDD     VDD
        M69   nb_pair          MBNP    SHNR   TBNP    VSS
        M70   nb_pair          GNP     SHNP   TBNP    VSS
        M71   nb_tail          TBNP    VBT    VSS     VSS
        M72   nb_load          MBNP    MBNP   VDD     VDD
        M73   nb_load          GNP     MBNP   VDD     VDD
    }

    # Spines, from left to right on the centre line and from the inside
    # outwards in the margins (left net, right net)
    set centre {REFN SHNR VBNC VBNI VBT VSS INP VSS INN VSS VDD VBP VBPC CMFB REFP}
    set margins {
        {DRAINN DRAINP} {TAIL TAIL} {FOLDN FOLDP} {SINKN SINKP} {SHNN SHNP}
        {MBNN MBNP} {MBPN MBPP} {GPN GPP} {GNN GNP} {OUTN OUTP} {CGNN -} {CGPN -}
    }
    set bottom {INP INN VBT VBNI VBNC VBP VBPC VSS}
    set top {OUTN OUTP CMFB GPN CGPN GNN CGNN VDD VSS}

    # Cells, with the tail and the fold sources drawn in pieces. A fold source
    # piece has six fingers at most, so that none of its p-diffusion is more
    # than 15 um from an n-tap (LU.3).
    set pieces {M21 4 M22 4 M23 4}
    foreach {role type w l nf count} $sizes {
        set size($role) [list $type $w $l $nf $count]
        set finger($role) [expr {round(1000.0 * $w / $nf) / 1000.0}]
    }
    foreach {name role d g s b} $devices {
        lassign $size($role) type w l nf
        set nets($name) [list D $d G $g S $s B $b]
        set kind($name) $role
        if {![dict exists $pieces $name]} {
            set cell($name) [ota_device $type $finger($role) $l $nf]
        }
    }

    # Input units, named as in the schematic
    #   gate  drain   first  last
    set units {
        INP   DRAINN  1      10
        INP   DRAINN  80     89
        INN   DRAINP  11     20
        INN   DRAINP  90     99
    }
    lassign $size(input) type w l nf count
    set input_cell [ota_device $type $finger(input) $l $nf]
    foreach {gate drain first last} $units {
        for {set number $first} {$number <= $last} {incr number} {
            lappend unit($gate) M$number
            set nets(M$number) [list D $drain G $gate S TAIL B VSS]
            set cell(M$number) $input_cell
        }
    }
    if {[llength $unit(INP)] != $count || [llength $unit(INN)] != $count} {
        error "the input units do not match the count of $count a side"
    }
    dict for {device parts} $pieces {
        set role $kind($device)
        lassign $size($role) type w l nf
        set piece 0
        foreach part [ota_split $nf $parts] {
            set name $device.[incr piece]
            set nets($name) $nets($device)
            set cell($name) [ota_device $type $finger($role) $l $part]
        }
    }

    # Floorplan
    # Rows run from the bottom, each half listed from the centre line outwards,
    # with the right half mirrored. Every row wires up into its own channel
    # above it, so the stubs of neighbouring rows never meet. Tracks are listed
    # from the bottom of the channel, and a pair is a left net and a right net
    # sharing one track.

    # Tail under the input pair
    set rows {{nfet {M21.1 M21.3} {M21.2 M21.4} {{VBT} {TAIL} {VSS}}}}

    # Input pair as a two-row checkerboard, INP units on even squares, with a
    # dummy at both ends of every half row
    set input_rows 2
    set columns [expr {2 * $count / $input_rows}]
    set half [expr {$columns / 2}]
    set dummies 0
    for {set row 0} {$row < $input_rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            set side [expr {($row + $column) % 2 ? "INN" : "INP"}]
            set unit($side) [lassign $unit($side) name]
            lappend line $name
        }
        foreach end {left_inner left_outer right_inner right_outer} {
            set name dummy[incr dummies]
            set nets($name) {D VSS G VSS S VSS B VSS}
            set cell($name) $input_cell
            set dummy($end) $name
        }
        set left_list [concat $dummy(left_inner) [lreverse [lrange $line 0 $half-1]] $dummy(left_outer)]
        set right_list [concat $dummy(right_inner) [lrange $line $half end] $dummy(right_outer)]
        if {$row % 2} {
            set tracks {{TAIL} {DRAINP} {DRAINN} {VSS} {INN} {VSS} {INP} {VSS}}
        } else {
            set tracks {{TAIL} {DRAINN} {DRAINP} {VSS} {INP} {VSS} {INN} {VSS}}
        }
        lappend rows [list nfet $left_list $right_list $tracks]
    }
    lappend rows \
        {nfet {M36 M30 M28 M26 M62 M63 M64} {M37 M31 M29 M27 M69 M70 M71}
            {{VSS} {VBT} {TBNN TBNP} {SHNN SHNP} {SHNR} {MBNN MBNP} {GNN -} {CGNN GNP}
             {CMFB} {SINKN SINKP} {OUTN OUTP} {VBNI} {DRAINN DRAINP} {FOLDN FOLDP}
             {REFN} {VBNC} {VDD}}} \
        {nfet {M40 M41 M42 M43 M44 M34} {M47 M48 M49 M50 M51 M35}
            {{VSS} {VBT} {TBPN TBPP} {SHPN SHPP} {SHPR} {MBPN MBPP} {GPN GPP}
             {FOLDN FOLDP} {REFP} {VDD}}} \
        {pfet {M60 M61 M38 M32} {M67 M68 M39 M33}
            {{VSS} {SINKN SINKP} {SHNN SHNP} {SHNR} {REFN} {REFP} {VBPC} {VBP} {VDD}}} \
        {pfet {M24 M45 M46 M65 M66} {M25 M52 M53 M72 M73}
            {{FOLDN FOLDP} {OUTN OUTP} {CGPN GPP} {GPN -} {MBPN MBPP} {MBNN MBNP}
             {GNN GNP} {VDD}}} \
        {pfet {M22.1 M22.2} {M23.1 M23.2} {{FOLDN FOLDP} {VBP} {VDD}}} \
        {pfet {M22.3 M22.4} {M23.3 M23.4} {{FOLDN FOLDP} {VBP} {VDD}}}

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    file delete -force kaptrim_ota.mag
    load kaptrim_ota -silent
    set spread [expr {([llength $centre] - 1) * 0.4}]
    set inner [expr {$spread + 0.2 + 0.4 + 0.55}]
    set outer 0.0
    set y 1.0
    set segments {}
    set stubs {}
    set pfet_box {}
    set row 0
    foreach spec $rows {
        lassign $spec type left_list right_list tracks
        set row_top $y
        foreach side {-1 1} list [list $left_list $right_list] {
            set edge $inner
            foreach name $list {
                if {$name eq "-"} continue
                set pins $ota_pins($cell($name))
                lassign [dict get $pins box] bx1 by1 bx2 by2
                # Left cells as drawn, right cells mirrored
                set x [expr {$side * ($edge + $bx2)}]
                set origin_y [expr {$y - $by1}]
                place $cell($name) $x $origin_y [expr {$side < 0 ? "" : "h"}]
                set row_top [expr {max($row_top, $origin_y + $by2)}]
                foreach terminal {D G S B} {
                    lassign [dict get $pins $terminal] px py
                    lappend stubs [list [expr {$x - $side * $px}] [expr {$origin_y + $py}] \
                        [dict get $nets($name) $terminal] $row]
                }
                set edge [expr {$edge + $bx2 - $bx1 + 1.1 + 0.4}]
                if {$type eq "pfet"} {
                    set pfet_box [concat $pfet_box [list [expr {$x - $side * $bx1}] \
                        [expr {$origin_y + $by1}] [expr {$x - $side * $bx2}] [expr {$origin_y + $by2}]]]
                }
            }
            set outer [expr {max($outer, $edge - 0.4)}]
        }

        # Channel above the row
        set track_y [expr {$row_top + 0.8}]
        foreach item $tracks {
            if {[llength $item] == 1} {
                lappend segments [list $item F $track_y $row]
            } else {
                lappend segments [list [lindex $item 0] L $track_y $row] \
                    [list [lindex $item 1] R $track_y $row]
            }
            set track_y [expr {$track_y + 0.8}]
        }
        set y [expr {$track_y + 0.2}]
        incr row
    }

    # ------------------------------------------------------------------------
    # Booster capacitors
    # ------------------------------------------------------------------------

    set cap_name kaptrim_ota_mim
    file delete -force $cap_name.mag
    load $cap_name -silent
    box values 0 0 0 0
    lassign $size(booster_cap) type w l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l]]
    property FIXED_BBOX ""
    lassign [ota_bbox] cx1 cy1 cx2 cy2
    lassign [ota_bbox via3] vx1 vy1 vx2 vy2
    save $cap_name
    load kaptrim_ota -silent
    set cap_y [expr {$y + 1.0 - $cy1}]
    set cap_centre [expr {$cap_y + ($cy1 + $cy2) / 2.0}]
    foreach side {-1 1} net {GNN GNP} {
        set x [expr {$side * ($inner + $cx2)}]
        place $cap_name $x $cap_y [expr {$side < 0 ? "" : "h"}]
        set top_plate [expr {$x - $side * ($cx1 + 1.0)}]
        set bottom_plate [expr {$x - $side * ($vx1 + $vx2) / 2.0}]
        set cap_side [expr {$side < 0 ? "L" : "R"}]
        lappend stubs [list $top_plate $cap_centre $net $row] \
            [list $bottom_plate $cap_centre VSS $row]
        lappend segments [list $net $cap_side $cap_centre $row] [list VSS $cap_side $cap_centre $row]
    }
    # The core wires to the top edge at this height
    set y_top [expr {max($cap_y + $cy2 + 1.0, 210.06)}]

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # Spines
    set spines {}
    set index 0
    foreach net $centre {
        lappend spines [list $net C [expr {($index - ([llength $centre] - 1) / 2.0) * 0.8}]]
        incr index
    }
    set index 0
    foreach pair $margins {
        set x [expr {$outer + 0.6 + 0.8 * $index}]
        if {[lindex $pair 0] ne "-"} {lappend spines [list [lindex $pair 0] L [expr {-$x}]]}
        if {[lindex $pair 1] ne "-"} {lappend spines [list [lindex $pair 1] R $x]}
        incr index
    }

    # Stubs up to their track in the channel of their own row
    foreach stub $stubs {
        lassign $stub x py net stub_row
        set side [expr {$x < 0 ? "L" : "R"}]
        set found -1
        set k 0
        foreach segment $segments {
            lassign $segment track_net track_side track_y track_row
            if {$track_row == $stub_row && $track_net eq $net && $track_side in [list F $side]} {
                set found $k
                break
            }
            incr k
        }
        if {$found < 0} {error "no track for $net in the channel of row $stub_row at x $x"}
        lappend reach($found) $x
        if {$py == $track_y} continue
        rect m3 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
    }

    # Tracks, with a via down to every spine of their net
    set k 0
    foreach segment $segments {
        lassign $segment net side track_y
        if {[info exists reach($k)]} {set xs $reach($k)} else {set xs {}}
        foreach spine $spines {
            lassign $spine spine_net spine_side x
            if {$spine_net eq $net && ($spine_side eq "C" || $side in [list F $spine_side])} {
                lappend xs $x
                lappend spine_ys($spine) $track_y
                rect via3 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
            }
        }
        if {[llength $xs] > 1} {
            rect m4 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y - 0.2}] \
                [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y + 0.2}]
        }
        incr k
    }

    foreach spine $spines {
        lassign $spine net side x
        if {[info exists spine_ys($spine)]} {set ys $spine_ys($spine)} else {set ys {}}
        if {![llength $ys] && $net ni $bottom && $net ni $top} continue
        set y1 [expr {[llength $ys] ? [::tcl::mathfunc::min {*}$ys] - 0.2 : $y_top}]
        set y2 [expr {[llength $ys] ? [::tcl::mathfunc::max {*}$ys] + 0.2 : 0.0}]
        if {$net in $bottom} {set y1 0.0}
        if {$net in $top} {set y2 $y_top}
        rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$net in $bottom} {
            rect m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
            label $net c m3
            port make
            lappend ota_ports(bottom,$net) $x
        }
        if {$net in $top} {
            rect m3 [expr {$x - 0.2}] [expr {$y_top - 0.4}] [expr {$x + 0.2}] $y_top
            label $net c m3
            port make
            lappend ota_ports(top,$net) $x
        }
    }
    set ota_ports(height) $y_top

    # One n-well over every pfet row
    set xs {}
    set ys {}
    foreach {x1 y1 x2 y2} $pfet_box {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    rect nwell [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::min {*}$ys] \
        [::tcl::mathfunc::max {*}$xs] [::tcl::mathfunc::max {*}$ys]
    select clear
    save kaptrim_ota
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Port label with a patch of its metal in the core itself, small enough to
# stay inside the wire it marks
proc core_pin {net layer x y {size 0.1}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $net $layer $x $y
}

# Third-metal run from a fourth-metal trunk at x_trunk to x, at y
proc tap_trunk {x_trunk x y} {
    via3 $x_trunk $y
    wire m3 0.34 $x_trunk $y $x $y
}

# y of a leaf's port in the core, for a leaf placed at y0
proc leaf_y {cell net y0} {
    global pin_at
    return [expr {$y0 + [lindex $pin_at($cell,$net) 2]}]
}

# Third-metal stub from an OTA port square into the core, at the edge y_edge
# (dir -1 below the cell, 1 above it)
proc ota_stub {x y_edge dir y} {
    wire m3 0.4 $x [expr {$y_edge - 0.2 * $dir}] $x $y
}

proc draw_core {} {
    global pseudores_pairs switch_width switch_left pin_at ota_ports
    start_cell kaptrim_core
    lassign [pseudores_well $pseudores_pairs] xb yb

    # placement, mirrored about x = 0 where a cell has a twin. The OTA is
    # flipped, so its inputs face the feedback capacitors and its outputs
    # face the CMFB and the demodulator.
    set y_rp 80.0
    set x_rp 123.6
    place kaptrim_pseudores [expr {-$x_rp}] $y_rp h
    place kaptrim_pseudores $x_rp $y_rp
    set y_out 58.0
    set y_in [expr {$y_out + $ota_ports(height)}]
    place kaptrim_ota 0 $y_in v
    set x_cf -20.65
    set y_cf [expr {$y_in + 13.0}]
    place kaptrim_feedback_caps $x_cf $y_cf
    set x_reset 40.0
    set y_reset [expr {$y_cf + 2.0}]
    place kaptrim_switch [expr {-$x_reset}] $y_reset
    place kaptrim_switch $x_reset $y_reset h
    set x_icm -21.95
    set y_icm [expr {$y_cf + 36.0}]
    place kaptrim_icmfb $x_icm $y_icm
    set x_cmfb -19.8
    set y_cmfb 20.0
    place kaptrim_cmfb $x_cmfb $y_cmfb
    set x_demod -75.0
    set y_demod 5.0
    place kaptrim_demod $x_demod $y_demod
    set x_drive 120.0
    set y_drive 5.0
    place kaptrim_drive $x_drive $y_drive

    # tracks
    set x_in        103.3
    set x_out        96.0
    set x_inner     102.3
    set x_outer     104.3
    set x_vcm       -84.0
    set x_vdd        84.0
    set y_vss         0.3
    set y_lower     [expr {$y_in + 2.8}]
    set y_input     [expr {$y_in + 3.6}]
    set y_upper     [expr {$y_in + 4.4}]
    set y_bias      [expr {$y_in + 5.4}]
    set y_amp_reset [expr {$y_cf + 24.5}]
    set y_vdd_line  [expr {$y_cf + 25.3}]
    set y_vcm_line  [expr {$y_cf + 26.1}]
    set y_bias_line [expr {$y_cf + 26.9}]
    set x_demod_left  [expr {$x_demod + $switch_left}]
    set x_demod_right [expr {$x_demod_left + 4 * $switch_width}]
    set x_cmfb_left   [expr {$x_cmfb + $switch_left}]
    set x_cmfb_right  [expr {$x_cmfb_left + 8 * $switch_width}]

    # inputs: trunks beside the OTA, INP on the left and INN on the right
    foreach side {-1 1} net {INP INN} {
        set xt [expr {$side * $x_in}]
        wire m4 0.4 $xt [expr {$y_rp + 0.9}] $xt [expr {$y_icm + ($side < 0 ? 32.0 : 45.8)}]

        # OTA input between the lower and upper shields
        set xp [lindex $ota_ports(bottom,$net) 0]
        ota_stub $xp $y_in 1 $y_input
        tap_trunk $xt $xp $y_input

        # pseudo-resistor's A
        set xa [expr {$side * $x_rp}]
        set ya [expr {$y_rp + 0.9}]
        via1 $xa $ya v v
        via2 $xa $ya v h
        tap_trunk $xt $xa $ya

        # reset switch's A
        set xsw [expr {$side * ($x_reset + 1.79)}]
        set ysw [expr {$y_reset + 2.0}]
        via2 $xsw $ysw v h
        tap_trunk $xt $xsw $ysw

        # feedback capacitors' top, on fourth metal into the array
        set xc [expr {$side * 23.675}]
        set yc [leaf_y kaptrim_feedback_caps $net $y_cf]
        tap_trunk $xt [expr {$side * 27.0}] $yc
        via3 [expr {$side * 27.0}] $yc
        wire m4 0.4 [expr {$side * 27.0}] $yc $xc $yc
    }

    # The hold is centred so that INP's two exits, from its pair's bus and
    # from the INJP ring, add up to the same length as INN's two. INJP
    # leaves its ring below the hold capacitors' bottom plate.
    set y_injp [expr {$y_icm + 32.0}]
    set y_injn [expr {$y_icm + 45.8}]
    # INP runs over the hold's bus channel on fourth metal, not beside its neighbours
    set y [leaf_y kaptrim_icmfb INP $y_icm]
    via3 [expr {$x_icm + 13.5}] $y
    wire m4 0.4 [expr {$x_icm + 13.5}] $y [expr {$x_icm - 1.0}] $y
    via3 [expr {$x_icm - 1.0}] $y
    tap_trunk [expr {-$x_in}] [expr {$x_icm - 1.0}] $y
    tap_trunk $x_in [expr {$x_icm + 42.8}] [leaf_y kaptrim_icmfb INN $y_icm]
    tap_trunk [expr {-$x_in}] [expr {$x_icm - 11.0}] $y_injp
    via3 [expr {$x_icm - 11.0}] $y_injp
    tap_trunk $x_in [expr {$x_icm + 42.5}] $y_injn
    via3 [expr {$x_icm + 42.5}] $y_injn

    # VSS shields: a line on each side of both input trunks, from the VSS
    # strap to the hold, and lines below and above the OTA inputs
    set vss_in [lsort -real $ota_ports(bottom,VSS)]
    foreach x $vss_in {
        ota_stub $x $y_in 1 [expr {$x == [lindex $vss_in 1] ? $y_upper : $y_lower}]
    }
    wire m3 0.34 [lindex $vss_in 0] $y_lower [expr {-$x_outer}] $y_lower
    wire m3 0.34 [lindex $vss_in 2] $y_lower $x_outer $y_lower
    wire m3 0.34 [expr {-$x_outer}] $y_upper $x_outer $y_upper
    set y_vss_out [expr {$y_out - 5.8}]
    set y_top [expr {$y_icm + 46.6}]
    foreach side {-1 1} {
        foreach x [list [expr {$side * $x_inner}] [expr {$side * $x_outer}]] {
            wire m4 0.4 $x $y_vss $x $y_top
            foreach y [list $y_vss $y_vss_out $y_lower $y_upper] {via3 $x $y}
        }
        wire m4 0.4 [expr {$side * $x_inner}] $y_top [expr {$side * $x_outer}] $y_top
    }

    # the hold's VSS to the left shields, under the INP trunk
    set x [expr {$x_icm - 13.0}]
    via3 $x $y_icm
    wire m3 0.34 $x $y_icm [expr {-$x_outer}] $y_icm
    foreach x [list [expr {-$x_inner}] [expr {-$x_outer}]] {via3 $x $y_icm}

    # OTA biases: VBNI, VBT and VBPC between the capacitors and the left reset
    # switch to the line under the hold, and up into its buses
    foreach net {VBNI VBT VBPC} k {0 1 2} x_rise {-30.0 -29.2 -28.4} x_lane {39.9 40.7 41.5} {
        set xp [lindex $ota_ports(bottom,$net) 0]
        set y_via [expr {$y_in + 0.45}]
        ota_stub $xp $y_in 1 [expr {$y_via + 0.1}]
        via3 $xp $y_via
        set y [expr {$y_bias + 0.8 * $k}]
        set y_line [expr {$y_bias_line + 0.8 * $k}]
        set xl [expr {$x_icm + $x_lane}]
        set y_bus [leaf_y kaptrim_icmfb $net $y_icm]
        route $xp $y_via $xp $y $x_rise $y $x_rise $y_line $xl $y_line $xl $y_bus
        via3 $xl $y_bus
        core_pin $net m3 [expr {$xp - 2.0}] $y
    }
    foreach net {VBNC VBP} {
        set xp [lindex $ota_ports(bottom,$net) 0]
        ota_stub $xp $y_in 1 [expr {$y_in + 0.5}]
        core_pin $net m3 $xp [expr {$y_in + 0.3}]
    }

    # OTA outputs down to the AOUTN and AOUTP trunks
    foreach net {OUTN OUTP} side {-1 1} {
        set xp [lindex $ota_ports(top,$net) 0]
        set y_via [expr {$y_out - 0.5}]
        ota_stub $xp $y_out -1 [expr {$y_via - 0.1}]
        via3 $xp $y_via
        route $xp $y_via $xp [expr {$y_out - 4.0}] [expr {$side * $x_out}] [expr {$y_out - 4.0}]
        via3 [expr {$side * $x_out}] [expr {$y_out - 4.0}]
    }

    # cascode gates tied to their boosters' outputs
    foreach {net gate drop} {GNN CGNN 1.5 GPN CGPN 2.3} {
        set x1 [lindex $ota_ports(top,$net) 0]
        set x2 [lindex $ota_ports(top,$gate) 0]
        set y [expr {$y_out - $drop}]
        ota_stub $x1 $y_out -1 $y
        ota_stub $x2 $y_out -1 $y
        wire m3 0.34 $x1 $y $x2 $y
    }

    # OTA supplies on the output side, VSS to the shields and VDD to its trunk
    set vss_out [lsort -real $ota_ports(top,VSS)]
    set y_join [expr {$y_out - 1.0}]
    foreach x $vss_out {ota_stub $x $y_out -1 $y_join}
    wire m3 0.4 [lindex $vss_out 0] $y_join [lindex $vss_out end] $y_join
    set x [lindex $vss_out 1]
    via3 $x $y_join
    wire m4 0.4 $x $y_join $x $y_vss_out
    via3 $x $y_vss_out
    wire m3 0.34 [expr {-$x_outer}] $y_vss_out $x_outer $y_vss_out
    set xp [lindex $ota_ports(top,VDD) 0]
    set y [expr {$y_out - 2.0}]
    ota_stub $xp $y_out -1 $y
    wire m3 0.34 $xp $y $x_vdd $y
    via3 $x_vdd $y

    # CMFB from the OTA round the right end of the CMFB's buses
    set xp [lindex $ota_ports(top,CMFB) 0]
    set y_via [expr {$y_out - 0.5}]
    ota_stub $xp $y_out -1 [expr {$y_via - 0.1}]
    via3 $xp $y_via
    set x_lane [expr {$x_cmfb_right + 2.0}]
    set y_bus [leaf_y kaptrim_cmfb CMFB $y_cmfb]
    route $xp $y_via $xp [expr {$y_out - 5.0}] $x_lane [expr {$y_out - 5.0}] $x_lane $y_bus
    wire m4 0.4 $x_cmfb_right $y_bus $x_lane $y_bus
    core_pin CMFB m4 $x_lane [expr {$y_bus + 8.0}]

    # amplifier outputs: AOUTN on the left, AOUTP on the right
    set y_demod_inn [leaf_y kaptrim_demod INN $y_demod]
    set y_demod_inp [leaf_y kaptrim_demod INP $y_demod]
    foreach side {-1 1} {
        set xt [expr {$side * $x_out}]
        set y_low [expr {$side < 0 ? $y_demod_inn : $y_demod_inp}]
        wire m4 0.6 $xt $y_low $xt [expr {$y_cf + 8.0}]

        # pseudo-resistor's B
        set xpb [expr {$side * ($x_rp + $xb)}]
        set ypb [expr {$y_rp + $yb + 0.9}]
        via1 $xpb $ypb v v
        via2 $xpb $ypb v h
        tap_trunk $xt $xpb $ypb

        # reset switch's B
        set xsw [expr {$side * ($x_reset - 1.75)}]
        set ysw [expr {$y_reset + 0.8}]
        via2 $xsw $ysw v h
        tap_trunk $xt $xsw $ysw

        # feedback capacitors' bottom, on second metal out of the array
        set xc [expr {$side * 24.275}]
        set yc [expr {$y_cf + ($side < 0 ? 8.0 : 7.4)}]
        wire m2 0.28 $xc $yc [expr {$side * 27.0}] $yc
        via2 [expr {$side * 27.0}] $yc v h
        tap_trunk $xt [expr {$side * 27.0}] $yc
    }

    # demodulator and CMFB inputs
    wire m4 0.4 [expr {-$x_out}] $y_demod_inn $x_demod_left $y_demod_inn
    set x [expr {$x_demod_right + 0.7}]
    wire m4 0.4 $x_demod_right $y_demod_inp $x $y_demod_inp
    via3 $x $y_demod_inp
    tap_trunk $x_out $x $y_demod_inp
    foreach net {OUTN OUTP} side {-1 1} {
        set y [leaf_y kaptrim_cmfb $net $y_cmfb]
        set x_end [expr {$side < 0 ? $x_cmfb_left : $x_cmfb_right}]
        set x [expr {$x_end + $side * 0.6}]
        wire m4 0.4 $x_end $y $x $y
        via3 $x $y
        tap_trunk [expr {$side * $x_out}] $x $y
    }

    # P1 and P2 from the demodulator's right end to the CMFB's left end
    foreach net {P1 P2} x_turn {52.2 53.0} y_run {12.8 12.0} x_rise {24.5 25.3} {
        set y1 [leaf_y kaptrim_demod $net $y_demod]
        set y2 [leaf_y kaptrim_cmfb $net $y_cmfb]
        wire m4 0.4 $x_demod_right $y1 [expr {-$x_turn}] $y1
        route [expr {-$x_turn}] $y1 [expr {-$x_turn}] $y_run [expr {-$x_rise}] $y_run [expr {-$x_rise}] $y2
        wire m4 0.4 [expr {-$x_rise}] $y2 $x_cmfb_left $y2
    }

    # VCM from the CMFB's left end up the left side to the hold's VCM bus
    set y [leaf_y kaptrim_cmfb VCM $y_cmfb]
    set x [expr {$x_cmfb_left - 1.1}]
    wire m4 0.4 $x_cmfb_left $y $x $y
    via3 $x $y
    set x_feed [expr {$x_icm + 39.1}]
    set y_bus [leaf_y kaptrim_icmfb VCM $y_icm]
    route $x $y $x_vcm $y $x_vcm $y_vcm_line $x_feed $y_vcm_line $x_feed $y_bus
    via3 $x_feed $y_bus
    core_pin VCM m4 $x_vcm [expr {$y + 10.0}]

    # AMP_RESET from the hold's reset bus to both reset switches
    set x [expr {$x_icm + 42.3}]
    set y [leaf_y kaptrim_icmfb RESET $y_icm]
    via3 $x $y
    set x_en [expr {$x_reset + 0.885}]
    set y_en [expr {$y_reset + 1.6}]
    route $x $y $x $y_amp_reset $x_en $y_amp_reset $x_en $y_en
    wire m3 0.34 [expr {-$x_en}] $y_amp_reset $x $y_amp_reset
    via3 [expr {-$x_en}] $y_amp_reset
    wire m4 0.4 [expr {-$x_en}] $y_amp_reset [expr {-$x_en}] $y_en
    foreach x [list [expr {-$x_en}] $x_en] {
        via3 $x $y_en
        via2 $x $y_en v h
        rect m3 [expr {$x - 0.21}] [expr {$y_en - 0.32}] [expr {$x + 0.21}] [expr {$y_en + 0.32}]
    }
    core_pin AMP_RESET m3 0.0 $y_amp_reset

    # VDD: a trunk on the right from the bottom row to the line under the
    # hold, which feeds the hold from its rail's right end and a riser to the
    # left reset switch
    set y_row 16.0
    wire m4 0.4 $x_vdd $y_row $x_vdd $y_vdd_line
    via3 $x_vdd $y_row
    via3 $x_vdd $y_vdd_line
    set x_riser -33.0
    wire m3 0.34 $x_riser $y_vdd_line $x_vdd $y_vdd_line
    via3 $x_riser $y_vdd_line
    wire m4 0.4 $x_riser [expr {$y_reset + 3.6}] $x_riser $y_vdd_line
    set x [expr {$x_icm + 38.3}]
    set y [leaf_y kaptrim_icmfb VDD $y_icm]
    via3 $x $y_vdd_line
    wire m4 0.4 $x $y_vdd_line $x $y
    rect m1 [expr {$x_icm + 28.0}] [expr {$y - 0.24}] [expr {$x + 0.3}] [expr {$y + 0.24}]
    stack $x $y
    core_pin VDD m4 $x_vdd [expr {$y_row + 14.0}]

    # bottom row VDD on third metal: demodulator, CMFB and drive
    set lx [expr {$x_drive + [lindex $pin_at(kaptrim_drive,VDD) 1] + 0.2}]
    wire m3 0.34 -60.0 $y_row $lx $y_row
    foreach x [list -60.0 $lx] y_rail [list [expr {$y_demod + 4.9}] [leaf_y kaptrim_drive VDD $y_drive]] {
        via1 $x $y_rail v v
        wire m2 0.26 $x $y_rail $x $y_row
        via2 $x $y_row v h
    }
    set y [expr {$y_cmfb + 4.9}]
    rect m1 $x_cmfb_right [expr {$y - 0.24}] [expr {$x_cmfb_right + 4.5}] [expr {$y + 0.24}]
    via1 [expr {$x_cmfb_right + 4.0}] $y v v
    via2 [expr {$x_cmfb_right + 4.0}] $y v h
    wire m3 0.34 [expr {$x_cmfb_right + 4.0}] $y $x_vdd $y
    via3 $x_vdd $y

    # VSS strap under the bottom row: shields, demodulator, drive and CMFB
    wire m3 0.6 [expr {-$x_outer}] $y_vss 140.5 $y_vss
    foreach x {-60.0 140.0} y_rail [list [expr {$y_demod - 1.9}] [expr {$y_drive - 1.9}]] {
        rect m1 [expr {$x - 0.15}] $y_vss [expr {$x + 0.15}] $y_rail
        via1 $x $y_vss v v
        via2 $x $y_vss v h
    }
    set y [expr {$y_cmfb - 1.9}]
    rect m1 [expr {$x_cmfb_left - 2.0}] [expr {$y - 0.24}] $x_cmfb_left [expr {$y + 0.24}]
    via1 [expr {$x_cmfb_left - 1.5}] $y v v
    via2 [expr {$x_cmfb_left - 1.5}] $y v h
    route [expr {$x_cmfb_left - 1.5}] $y -30.0 $y -30.0 $y_vss
    via3 -30.0 $y_vss
    core_pin VSS m3 0.0 $y_vss

    # reset switches: VSS down to the upper shield, VDD to the riser and the trunk
    foreach side {-1 1} x_vdd_tap [list $x_riser $x_vdd] x_vdd_edge [list [expr {-$x_reset + 3.3}] [expr {$x_reset + 2.2}]] {
        set x_edge [expr {$side * ($x_reset + 2.2)}]
        set y [expr {$y_reset - 1.9}]
        set x [expr {$side * ($x_reset + 4.3)}]
        wire m1 0.48 $x_edge $y $x $y
        stack $x $y
        wire m4 0.4 $x $y $x $y_upper
        via3 $x $y_upper
        set y [expr {$y_reset + 4.9}]
        wire m1 0.48 $x_vdd_edge $y $x_vdd_tap $y
        wire m1 0.3 $x_vdd_tap $y $x_vdd_tap [expr {$y - 1.3}]
        stack $x_vdd_tap [expr {$y - 1.3}]
    }

    # feedback capacitors' dummy ring to the upper shield, from its lower left corner
    set x [expr {$x_cf - 4.0}]
    set y [expr {$y_cf - 2.0}]
    rect m3 [expr {$x_cf - 4.4}] [expr {$y - 0.3}] [expr {$x_cf - 2.5}] [expr {$y + 0.3}]
    via3 $x $y
    wire m4 0.4 $x $y $x $y_upper
    via3 $x $y_upper

    # ports that end on a leaf
    foreach {net cell x0 y0} [list \
        VREF kaptrim_drive $x_drive $y_drive  PH kaptrim_drive $x_drive $y_drive \
        PHB kaptrim_drive $x_drive $y_drive  PLATE1 kaptrim_drive $x_drive $y_drive \
        PLATE2 kaptrim_drive $x_drive $y_drive \
        P1 kaptrim_demod $x_demod $y_demod  P2 kaptrim_demod $x_demod $y_demod \
        OUTP kaptrim_demod $x_demod $y_demod  OUTN kaptrim_demod $x_demod $y_demod \
        VBN kaptrim_cmfb $x_cmfb $y_cmfb] {
        lassign $pin_at($cell,$net) layer x y
        core_pin $net $layer [expr {$x0 + $x}] [expr {$y0 + $y}]
    }
    core_pin INP m4 [expr {-$x_in}] 140.0
    core_pin INN m4 $x_in 140.0
    core_pin AOUTN m4 [expr {-$x_out}] 60.0
    core_pin AOUTP m4 $x_out 60.0
    save kaptrim_core
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

draw_switch
draw_feedback_caps
draw_demod
draw_cmfb
draw_drive
draw_pseudores kaptrim_pseudores $pseudores_pairs
draw_pseudores kaptrim_pseudores_filter $filter_pairs 1
draw_icmfb
draw_ota
draw_core
gds write kaptrim_core.gds
quit -noprompt
