v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_comparator.sch  StrongARM comparator with SR latch
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=DECIDE}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {local clock inverter, tail on while CLK is high} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {weak on purpose, the reset starts well after CLK has closed the SR gates} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP3 W=24 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail switch, small drop at 1.15 V input CM} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP4 W=16 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=DIFFP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS pair reaches down to 0.45 V CM, 8 um2 for offset} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MP5 W=16 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=DIFFN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MP6 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l21 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l23 sig_type=std_logic lab=DIFFP}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS, sized for offset} 1490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP7 W=4 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=DIFFN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MN8 W=2 L=0.3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, sized for offset} 790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MN9 W=2 L=0.3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l33 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=DIFFP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low, DIFF nodes first} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l41 sig_type=std_logic lab=DIFFN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 720 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l45 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MN14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l53 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=SET_B_S}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {gated by CLK, the losing node can glitch high when the reset starts} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 sig_type=std_logic lab=SET_B_S}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MP16 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l61 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} 20 970 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=MP17 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l65 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 970 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l69 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l70 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l71 sig_type=std_logic lab=RESET_B_S}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {gates also hide the SR state from the latch, else it shows as hysteresis} 1490 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=RESET_B_S}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MP20 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l77 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MP21 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l81 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MN22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=DECIDE_Q_S}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NAND latch, set by LATCHP and reset by LATCHN} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1400 0 0 {name=MN23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l89 sig_type=std_logic lab=DECIDE_Q_S}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l90 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=MP24 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l93 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MP25 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l97 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=MN26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l101 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l102 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l103 sig_type=std_logic lab=DECIDE_B_S}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=MN27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l105 sig_type=std_logic lab=DECIDE_B_S}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l106 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MP28 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l109 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1800 0 0 {name=MP29 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l113 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l114 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1800 0 0 {name=MN30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l117 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l118 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {output buffer} 1490 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MP31 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l121 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=DECIDE_B}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2000 0 0 {name=MN32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l125 sig_type=std_logic lab=DECIDE_DUMMY}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l126 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {dummy load, keeps the latch symmetric} 790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2000 0 0 {name=MP33 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l129 sig_type=std_logic lab=DECIDE_DUMMY}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l130 sig_type=std_logic lab=DECIDE_Q}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/capa.sym} -1000 300 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} -1000 270 0 1 {name=lw1 sig_type=std_logic lab=DIFFP}
C {devices/lab_pin.sym} -1000 330 0 1 {name=lw2 sig_type=std_logic lab=VSS}
T {wire load, estimated} -910 280 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 600 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} -1000 570 0 1 {name=lw3 sig_type=std_logic lab=DIFFN}
C {devices/lab_pin.sym} -1000 630 0 1 {name=lw4 sig_type=std_logic lab=VSS}
T {wire load, estimated} -910 580 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 900 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} -1000 870 0 1 {name=lw5 sig_type=std_logic lab=LATCHP}
C {devices/lab_pin.sym} -1000 930 0 1 {name=lw6 sig_type=std_logic lab=VSS}
T {wire load, estimated} -910 880 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 1200 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} -1000 1170 0 1 {name=lw7 sig_type=std_logic lab=LATCHN}
C {devices/lab_pin.sym} -1000 1230 0 1 {name=lw8 sig_type=std_logic lab=VSS}
T {wire load, estimated} -910 1180 0 0 0.2 0.2 {}
