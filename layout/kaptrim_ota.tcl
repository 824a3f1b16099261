# ----------------------------------------------------------------------------
# kaptrim_ota.tcl  folded-cascode OTA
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
    lassign [dict get {
        nfet     {n nfet_01v8_lvt}
        pfet     {p pfet_01v8_lvt}
        pfet_hvt {h pfet_01v8_hvt}
    } $type] prefix model
    set name [string map {. p} [format kaptrim_ota_%s_%g_%g_%d $prefix $w $l $nf]]
    if {[info exists ota_pins($name)]} {return $name}
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
    set device sky130::sky130_fd_pr__$model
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
    #   role             type      W     L    nf  count
    set sizes {
        input            nfet      12    0.5  2   20
        tail             nfet      400   1    40  1
        input_cascode    nfet      100   0.5  10  1
        fold_source      pfet      660   4    22  1
        cascode_p        pfet      120   2    12  1
        cascode_n        nfet      40    1    4   1
        sink             nfet      8     2    2   1
        pb_ref_source    pfet      3     4    1   1
        pb_ref_cascode   pfet      6     2    1   1
        pb_shift         nfet      8     1    1   1
        pb_shift_source  nfet      4     4    1   1
        pb_pair          nfet      4     1    1   1
        pb_tail          nfet      4     1    1   1
        pb_load          pfet      4     2    1   1
        nb_ref_source    nfet      2     1    1   1
        nb_ref_tail      nfet      1     1    1   1
        nb_shift         pfet      2     1    1   1
        nb_shift_source  pfet      3     4    1   1
        nb_pair          nfet      4     1    1   1
        nb_tail          nfet      2     1    1   1
        nb_load          pfet      4     2    1   1
        overload_clamp   pfet_hvt  80    0.5  20  1
        booster_cap      mim       6.9   6.9  1   1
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
        M74   overload_clamp   VSS     CGPN   OUTN    VDD
        M75   overload_clamp   VSS     GPP    OUTP    VDD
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
        {pfet {M60 M61 M38 M32 M74} {M67 M68 M39 M33 M75}
            {{VSS} {SINKN SINKP} {SHNN SHNP} {SHNR} {REFN} {REFP} {VBPC} {VBP}
             {OUTN OUTP} {CGPN GPP} {VDD}}} \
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

