# ----------------------------------------------------------------------------
# kaptrim_core.tcl  drawn core of the kaptrim channel
# ----------------------------------------------------------------------------

set pseudores_pairs 78
set filter_pairs    26

# cells, each in a file of its own beside this one
set layout_dir [file dirname [file normalize [info script]]]
foreach part {draw kaptrim_switch kaptrim_demod kaptrim_cmfb kaptrim_drive kaptrim_pseudores
              kaptrim_icmfb kaptrim_feedback_caps kaptrim_ota} {
    source [file join $layout_dir $part.tcl]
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
    set x_cmfb_right  [expr {$x_cmfb_left + $::cmfb_switches * $switch_width}]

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
        set xc [expr {$x_cf + [lindex $pin_at(kaptrim_feedback_caps,$net) 1]}]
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
        set pin [expr {$side < 0 ? "OUTN" : "OUTP"}]
        set xc [expr {$x_cf + [lindex $pin_at(kaptrim_feedback_caps,$pin) 1]}]
        set yc [expr {$y_cf + ($side < 0 ? 8.0 : 7.4)}]
        wire m2 0.28 $xc $yc [expr {$side * 27.0}] $yc
        via2 [expr {$side * 27.0}] $yc v h
        tap_trunk $xt [expr {$side * 27.0}] $yc

        # VSS line from the inner shield between the capacitors' two taps.
        # Without it the taps couple about 3 fF input to output over their
        # 70 um run, which the extraction keeps fixed over the MIM corners.
        set y_cap_top [leaf_y kaptrim_feedback_caps [expr {$side < 0 ? "INP" : "INN"}] $y_cf]
        set y_shield [expr {($yc + $y_cap_top) / 2.0}]
        tap_trunk [expr {$side * $x_inner}] [expr {$side * 27.5}] $y_shield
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
