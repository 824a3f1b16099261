# ----------------------------------------------------------------------------
# kaptrim_cmfb.tcl  double-bank switched-capacitor output CMFB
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

# Switches in the row, two banks of four a side
set cmfb_switches 16

proc draw_cmfb {} {
    global switch_width switch_left switch_rail_vdd switch_rail_vss cmfb_switches
    start_cell kaptrim_cmfb
    # CMFB and the top plates stay well away from the phases. With P1 beside
    # CMFB the extraction gave 11 fF from P1 against 1.3 fF from P2, worth
    # 45 mV of output CM between the phases. OUTP and OUTN flank the phases,
    # so each edge kicks the driven outputs in opposite directions.
    set nets {OUTP P1 P2 OUTN BOT1P BOT2P BOT1N BOT2N VCM VBN CMFB TOP1P TOP2P TOP1N TOP2N}
    set buses [bus_stack $nets -1.9]
    set x1 $switch_left
    set x2 [expr {$switch_left + $cmfb_switches * $switch_width}]

    # bank 1 is refreshed in P1 and bank 2 in P2
    switch_row 0 0 {
        {BOT1P VCM P1} {TOP1P VBN P1} {BOT1P OUTP P2} {TOP1P CMFB P2}
        {BOT2P VCM P2} {TOP2P VBN P2} {BOT2P OUTP P1} {TOP2P CMFB P1}
        {BOT1N VCM P1} {TOP1N VBN P1} {BOT1N OUTN P2} {TOP1N CMFB P2}
        {BOT2N VCM P2} {TOP2N VBN P2} {BOT2N OUTN P1} {TOP2N CMFB P1}
    } $buses $x1 $x2

    # capacitors, two switch slots to a column, raised clear of the buses;
    # the two middle slots stay empty
    set y_caps 13.3
    foreach {column count top bottom} {
        0 3 TOP1P BOT1P  1 3 TOP2P BOT2P  2 2 CMFB OUTP
        5 2 CMFB OUTN    6 3 TOP1N BOT1N  7 3 TOP2N BOT2N
    } {
        set x [expr {$column * 2 * $switch_width + 2.73}]
        cap_column $x $y_caps $count 4.85 5.8 $x [expr {$x + 3.2}] [expr {$y_caps - 4.6}] \
            [dict get $buses $top] [dict get $buses $bottom]
    }

    foreach net {OUTP OUTN VCM VBN CMFB P1 P2} {
        pin $net m4 [expr {$x1 + 0.2}] [dict get $buses $net]
    }
    rails $x1 $x2 $switch_rail_vdd $switch_rail_vss
    save kaptrim_cmfb
}
