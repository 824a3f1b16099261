# ----------------------------------------------------------------------------
# draw.tcl  drawing helpers of the core's cells
# ----------------------------------------------------------------------------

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


# Via stack from first to fourth metal at (x, y)
proc stack {x y} {
    via1 $x $y v v
    via2 $x $y v h
    via3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

