# ----------------------------------------------------------------------------
# kaptrim_feedback_caps.tcl  feedback capacitor pair
# ----------------------------------------------------------------------------

# Units in common centroid, A (INP over OUTN) and B (INN over OUTP), with a
# ring of dummies shorted to their own bottom plates. The dummy net is left
# for the parent to tie to VSS at its lower left corner. Tops join on fourth
# metal in the gaps between rows, bottoms on second metal under the rows. The
# middle gap is cf_spread taller than the others, for a line of each input.
# The unit is sized with the core's wiring, about 10 fF a side, included.
set cf_unit    4.73
set cf_pitch_x 7.9
set cf_pitch_y 6.4
set cf_spread  0.8
set cf_pattern {
    {D D D D D D}
    {D A B B A D}
    {D B A A B D}
    {D D D D D D}
}

# Each unit's top plate is contacted by one minimum strip down its middle
# instead of the generator's full square. Magic extracts fourth metal over
# the bottom plate as plain overlap on top of the MIM model, about 4 % of the
# unit, and that share does not follow the MIM corner.
proc feedback_unit {x y size} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $size l $size nx 1 ny 1 ccov 1]]
    place_generated sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters [expr {$x + 0.73}] $y
}

proc draw_feedback_caps {} {
    global cf_unit cf_pitch_x cf_pitch_y cf_spread cf_pattern
    start_cell kaptrim_feedback_caps
    set half [expr {$cf_unit / 2.0}]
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
            feedback_unit $x $y $cf_unit
            if {[lindex $cf_pattern $row $column] eq "D"} {
                rect m4 [expr {$x - 0.165}] [expr {$y - 1.0}] [expr {$x + $half + 1.2}] [expr {$y + 1.0}]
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
    set stub_half 0.17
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

