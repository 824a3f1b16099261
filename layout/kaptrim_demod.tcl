# ----------------------------------------------------------------------------
# kaptrim_demod.tcl  demodulation chopper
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

