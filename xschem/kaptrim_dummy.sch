v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_dummy.sch  matched dummy capacitance on the amplifier's input -
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {sensor stand-in, 4 x 2.5 pF, matches C1 + C2 at typical} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CS2 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CS3 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CS4 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l7 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CU1 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l9 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {replica of the 63 DAC units, same size and edge} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CU2 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CU3 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 430 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CU4 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 430 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CU5 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l17 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CU6 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l19 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CU7 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l21 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 630 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CU8 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l23 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CU9 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l25 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 830 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CU10 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l27 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 830 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CU11 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l29 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CU12 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l31 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CU13 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=l33 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CU14 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l35 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CU15 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l37 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=CU16 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l39 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=CU17 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l41 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CU18 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l43 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1400 0 0 {name=CU19 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1370 0 1 {name=l45 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=CU20 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l47 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CU21 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l49 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=CU22 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l51 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CU23 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l53 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CU24 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l55 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1800 0 0 {name=CU25 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l57 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1800 0 0 {name=CU26 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l59 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CU27 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l61 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2000 0 0 {name=CU28 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l63 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 2030 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=CU29 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1970 0 1 {name=l65 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 2030 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CU30 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l67 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2200 0 0 {name=CU31 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2170 0 1 {name=l69 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 2230 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2200 0 0 {name=CU32 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l71 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CU33 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l73 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=CU34 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l75 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 2430 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2400 0 0 {name=CU35 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 1 {name=l77 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 2430 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CU36 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l79 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2600 0 0 {name=CU37 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2570 0 1 {name=l81 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 2630 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CU38 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2570 0 1 {name=l83 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 2630 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CU39 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l85 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2800 0 0 {name=CU40 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l87 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2800 0 0 {name=CU41 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2770 0 1 {name=l89 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 2830 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CU42 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l91 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3000 0 0 {name=CU43 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2970 0 1 {name=l93 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 3030 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3000 0 0 {name=CU44 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2970 0 1 {name=l95 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 3030 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CU45 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l97 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3200 0 0 {name=CU46 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3170 0 1 {name=l99 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 3230 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3200 0 0 {name=CU47 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3170 0 1 {name=l101 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 3230 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3400 0 0 {name=CU48 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l103 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3400 0 0 {name=CU49 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3370 0 1 {name=l105 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 3430 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3400 0 0 {name=CU50 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3370 0 1 {name=l107 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 3430 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CU51 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l109 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3600 0 0 {name=CU52 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3570 0 1 {name=l111 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 3630 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3600 0 0 {name=CU53 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3570 0 1 {name=l113 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 3630 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=CU54 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3770 0 1 {name=l115 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 3830 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3800 0 0 {name=CU55 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3770 0 1 {name=l117 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 3830 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3800 0 0 {name=CU56 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3770 0 1 {name=l119 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 3830 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4000 0 0 {name=CU57 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l121 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4000 0 0 {name=CU58 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3970 0 1 {name=l123 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 4030 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4000 0 0 {name=CU59 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3970 0 1 {name=l125 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 4030 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4200 0 0 {name=CU60 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4170 0 1 {name=l127 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 4230 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4200 0 0 {name=CU61 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4170 0 1 {name=l129 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 4230 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4200 0 0 {name=CU62 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 4170 0 1 {name=l131 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 4230 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4400 0 0 {name=CU63 W=4.33 L=4.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4370 0 1 {name=l133 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 4430 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 4400 0 0 {name=C1 value=50f m=1}
C {devices/lab_pin.sym} 700 4370 0 1 {name=l135 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 4430 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {wire load, estimated, as on the membrane} 790 4380 0 0 0.2 0.2 {}
