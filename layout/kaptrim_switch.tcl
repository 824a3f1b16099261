# ----------------------------------------------------------------------------
# kaptrim_switch.tcl  transmission gate with its own inverter
# ----------------------------------------------------------------------------

# Ports: A, B and EN on second metal (A on the left spine, B on the right
# one, EN on a pad left of the nfet), VDD and VSS as first-metal rails.
set switch_rail_vdd  4.9
set switch_rail_vss -1.9
set switch_left     -2.2
set switch_right     3.3

proc draw_switch {} {
    global switch_rail_vdd switch_rail_vss switch_left switch_right
    start_cell kaptrim_switch
    set yp 2.9

    # devices
    set nmain [mos n 0 0 2 0.15 2]
    set pmain [mos p 0 $yp 2 0.35 4 1 0]
    set ninv  [mos n 2.42 0 0.42 0.15 1 1 0]
    set pinv  [mos p 2.52 $yp 1 0.35 1 0 1]

    # wells and rails
    rect nwell $switch_left 1.6 $switch_right 5.3
    tap n [expr {$switch_left + 0.2}] [expr {$switch_rail_vdd - 0.205}] [expr {$switch_right - 0.2}] [expr {$switch_rail_vdd + 0.205}]
    tap p $switch_left [expr {$switch_rail_vss - 0.205}] $switch_right [expr {$switch_rail_vss + 0.205}]
    rect m1 $switch_left [expr {$switch_rail_vdd - 0.24}] $switch_right [expr {$switch_rail_vdd + 0.24}]
    rect m1 $switch_left [expr {$switch_rail_vss - 0.24}] $switch_right [expr {$switch_rail_vss + 0.24}]

    # A and B combs
    set ya_p [expr {$yp + 0.5}]
    set yb_p [expr {$yp - 0.5}]
    set ya_n -0.5
    set yb_n 0.5
    foreach j {0 2 4} {via1 [sd_x $pmain $j] $ya_p v h}
    foreach j {1 3}   {via1 [sd_x $pmain $j] $yb_p v h}
    foreach j {0 2}   {via1 [sd_x $nmain $j] $ya_n v h}
    via1 [sd_x $nmain 1] $yb_n v h
    set xa -1.79
    set xb 1.75
    wire m2 0.26 $xa $ya_p [expr {[sd_x $pmain 4] + 0.05}] $ya_p
    wire m2 0.26 $xa $ya_n [expr {[sd_x $nmain 2] + 0.05}] $ya_n
    wire m2 0.26 $xa $ya_n $xa $ya_p
    wire m2 0.26 [expr {[sd_x $pmain 1] - 0.05}] $yb_p $xb $yb_p
    wire m2 0.26 [expr {[sd_x $nmain 1] - 0.05}] $yb_n $xb $yb_n
    wire m2 0.26 $xb $yb_n $xb $yb_p

    # EN to both gate rows of the nfet and to the inverter
    set xen -0.885
    set ytop [gate_bus $nmain t $xen 2.565]
    set ybot [gate_bus $nmain b $xen $xen]
    rect m1 [expr {$xen - 0.13}] [expr {$ybot - 0.115}] [expr {$xen + 0.13}] [expr {$ytop + 0.115}]
    rect m1 2.365 [expr {[dict get $ninv gate_top] - 0.115}] 2.565 [expr {[dict get $pinv gate_bottom] + 0.115}]
    via1 $xen 0.85 v v
    rect m2 [expr {$xen - 0.13}] 0.67 [expr {$xen + 0.13}] 1.9

    # ENB from the inverter to the pfet gates
    set xd [sd_x $ninv 0]
    via1 $xd 0 h v
    via1 $xd $yp v v
    wire m2 0.26 $xd 0 $xd $yp
    set yg [gate_bus $pmain t [sd_x $pmain 0] [expr {$xd + 0.115}]]
    rect m1 [expr {$xd - 0.115}] [dict get $pinv top] [expr {$xd + 0.115}] [expr {$yg + 0.115}]

    # inverter supplies
    set xs [sd_x $ninv 1]
    rect m1 [expr {$xs - 0.115}] $switch_rail_vss [expr {$xs + 0.115}] [dict get $ninv top]
    set xs [sd_x $pinv 1]
    rect m1 [expr {$xs - 0.115}] [dict get $pinv bottom] [expr {$xs + 0.115}] $switch_rail_vdd

    pin A   m2 $xa [expr {($ya_n + $ya_p) / 2.0}]
    pin B   m2 $xb [expr {($yb_n + $yb_p) / 2.0}]
    pin EN  m2 $xen 0.95
    pin VDD m1 [expr {$switch_left + 0.05}] $switch_rail_vdd
    pin VSS m1 [expr {$switch_left + 0.05}] $switch_rail_vss
    save kaptrim_switch
}

# Where a parent lands on the switch's ports with a second via
set switch_width 5.5
set switch_ports {A {-1.79 1.5} B {1.75 1.5} EN {-0.885 1.6}}
