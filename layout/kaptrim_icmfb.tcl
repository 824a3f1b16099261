# ----------------------------------------------------------------------------
# kaptrim_icmfb.tcl  input common-mode hold
# ----------------------------------------------------------------------------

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

# Late release of the hold's shorts, east of the lanes on the rows of the
# pair stage. RESETB starts a current-starved inverter whose pull-down is a
# long nfet on VBT and whose output SLOW carries a MOS capacitor, so SLOW
# falls 0.5 to 1.2 us after the amplifier's reset switches open. Its pull-up
# is long too, because a short lvt pfet leaks more than the starved current
# at fs_hot. Two inverters square it into SHORTB for both pfet shorts and
# SHORT for the nfet short. The buses of VBT, RESETB, HOLD and SERVO run on
# from the pair stage, the last two from the upper channel, which keeps them
# clear of the INN run.
proc draw_release {lower upper lanes y_vss y_p y_vdd y_shortb} {
    set x_end 74.0
    set buses [dict create \
        VBT [dict get $lower VBT]  RESETB [dict get $lower RESETB] \
        STARVE 15.4  SLOW 16.1  SHORT 16.8 \
        HOLD [dict get $upper HOLD]  SERVO [dict get $upper SERVO]  SHORTB $y_shortb]

    # nfet row
    routed_device n 51.0 0 0.42 0.15 1 {SLOW STARVE} {RESETB} $buses VSS $y_vss
    routed_device n 54.0 0 0.42 2 1 {STARVE VSS} {VBT} $buses VSS $y_vss
    routed_device n 59.5 0 6 4 1 {VSS VSS} {SLOW} $buses VSS $y_vss
    routed_device n 65.0 0 0.42 0.15 1 {SHORTB VSS} {SLOW} $buses VSS $y_vss
    routed_device n 67.0 0 0.42 0.15 1 {SHORT VSS} {SHORTB} $buses VSS $y_vss
    routed_device n 70.0 0 1 0.35 1 {SERVO HOLD} {SHORT} $buses VSS $y_vss
    tap p 48.5 [expr {$y_vss - 0.205}] $x_end [expr {$y_vss + 0.205}]
    rect m1 37.5 [expr {$y_vss - 0.24}] $x_end [expr {$y_vss + 0.24}]

    # pfet row in a well of its own on VDD
    routed_device p 50.28 $y_p 0.42 1 1 {SLOW VDD} {RESETB} $buses VDD $y_vdd
    routed_device p 54.0 $y_p 1 0.35 1 {SHORTB VDD} {SLOW} $buses VDD $y_vdd
    routed_device p 57.0 $y_p 1 0.35 1 {SHORT VDD} {SHORTB} $buses VDD $y_vdd
    rect nwell 48.6 [expr {$y_p - 0.9}] 59.0 [expr {$y_vdd + 0.4}]
    tap n 49.2 [expr {$y_vdd - 0.205}] 58.8 [expr {$y_vdd + 0.205}]
    rect m1 28.8 [expr {$y_vdd - 0.24}] 58.8 [expr {$y_vdd + 0.24}]

    # buses: the pair stage's run on from their lanes or ends, the rest are local
    foreach net {SERVO HOLD RESETB} {
        wire m3 0.34 [dict get $lanes $net] [dict get $buses $net] $x_end [dict get $buses $net]
    }
    wire m3 0.34 42.8 [dict get $buses VBT] $x_end [dict get $buses VBT]
    wire m3 0.34 30.5 $y_shortb $x_end $y_shortb
    foreach net {STARVE SLOW SHORT} {
        wire m3 0.34 49.0 [dict get $buses $net] $x_end [dict get $buses $net]
    }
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
    # INP and INN sit between bias buses (VBT, VBNI, QUIET), so that their
    # neighbours are quiet and alike, and below every net with a lane, so
    # that no lane crosses INN on its way out.
    set lower [bus_stack {VBT INP VBNI INN QUIET SENSE REFERENCE SERVO TAILI HOLD MIRROR RESETB RESET} 6.0]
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

    # reset pfets in wells at their body nets: M25 on HOLD, M28 on QUIET,
    # gated by SHORTB on a line of its own under the pfet row
    set y_shortb 22.4
    set upper_shorts [dict merge $upper [dict create SHORTB $y_shortb]]
    foreach x {31.5 36.0} w {1 0.42} nets {{SERVO HOLD} {QUIET VCM}} body {1 0} {
        set device [routed_device p $x $y_p $w 0.35 1 $nets {SHORTB} $upper_shorts NONE 0]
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

    draw_release $lower $upper $lanes $y_vss $y_p $y_vdd $y_shortb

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
    # The plate is split under the INJN strap and joined at its left end,
    # so the strap sees two plate edges as the INJP ring does.
    rect m3 -10.7 33.8 41.16 45.2
    rect m3 -10.7 46.4 41.16 57.8
    rect m3 -10.7 45.2 -7.7 46.4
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

    # C1 and C10, bottoms to VSS over the top. C1 has three more units in a
    # row above, their tops joined by a third-metal line under the row.
    set y_row [expr {$y_caps + 42.0}]
    set y_join [expr {$y_filter + 94.5}]
    set y_top [expr {$y_row + 24.0}]
    foreach x [list $x_c1 $x_c10] {
        mim $x $y_caps 31.5
        set x_strip [expr {$x + 15.75 + 1.4}]
        wire m4 0.48 $x_strip [expr {$y_caps + 10.0}] $x_strip $y_top
    }
    set x_row [list [expr {$x_c1 - 37.0}] $x_c1 $x_c10]
    foreach x $x_row {
        mim $x $y_row 31.5
        set x_strip [expr {$x + 15.75 + 1.4}]
        wire m4 0.48 $x_strip [expr {$y_row + 10.0}] $x_strip $y_top
        via3 $x $y_join
        wire m4 0.4 $x $y_join $x [expr {$y_row - 10.0}]
    }
    wire m3 0.34 [lindex $x_row 0] $y_join [lindex $x_row end] $y_join
    wire m4 0.4 $x_c1 [expr {$y_filter + 90.5}] $x_c1 $y_join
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

