# ----------------------------------------------------------------------------
# kaptrim_pseudores.tcl  pseudo-resistor chains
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

