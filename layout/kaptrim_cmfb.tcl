# ----------------------------------------------------------------------------
# kaptrim_cmfb.tcl  switched-capacitor output CMFB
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

