# ----------------------------------------------------------------------------
# kaptrim_drive.tcl  plate drive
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

