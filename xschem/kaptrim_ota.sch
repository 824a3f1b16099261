v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_ota.sch  gain-boosted folded-cascode fully differential OTA
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {GPN and GNN leave the cell and come back as CGPN and CGNN, so that a loop bench can open one booster of each kind; the level above ties each pair} -400 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBNC}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VBNI}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=VBT}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=GPN}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=CGPN}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=GNN}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=CGNN}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {20 x 12/0.5 a side with M80-M99, 200 uA; the pair gives most of the noise, so its current is doubled} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M5 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M6 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M8 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M9 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l33 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M10 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M11 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l41 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 630 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M12 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l45 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M13 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=M14 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l53 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M15 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M16 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=M17 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l65 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l67 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M18 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l69 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l70 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M19 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M20 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l77 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l79 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=M21 W=400 L=1 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {40 bias units, 400 uA} 1490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=M30 W=100 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {hides the short input pair from the fold node} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1400 0 0 {name=M31 W=100 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l89 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l90 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l91 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=M22 W=660 L=4 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l93 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {22 bias units, 220 uA; long for a low gds, W/L 7.5 for a low gm and less noise} 1490 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M23 W=660 L=4 nf=22 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l97 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=M24 W=120 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l101 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l102 sig_type=std_logic lab=CGPN}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l103 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {20 uA branch, gate driven by a booster} 790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=M25 W=120 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l106 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l107 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M26 W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l109 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=CGNN}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l111 sig_type=std_logic lab=SINKN}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {gate driven by a booster} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1800 0 0 {name=M27 W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l114 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l115 sig_type=std_logic lab=SINKP}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1800 0 0 {name=M28 W=8 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l117 sig_type=std_logic lab=SINKN}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l118 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {two VBN replica fingers, 4/2 for a lower gm and flicker than at 4/1} 1490 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=M29 W=8 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l121 sig_type=std_logic lab=SINKP}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2000 0 0 {name=M32 W=3 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l125 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l126 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {1 uA} 790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2000 0 0 {name=M33 W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l130 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l131 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {M24 density, so REFP sits where VBPC put the fold nodes} 1490 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M34 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l134 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l135 sig_type=std_logic lab=SHPR}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {level shift, so the booster pair keeps headroom} 90 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2200 0 0 {name=M35 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l137 sig_type=std_logic lab=SHPR}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l138 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2200 0 0 {name=M40 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l142 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l143 sig_type=std_logic lab=SHPN}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {same level shift as M34} 1490 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=M41 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l145 sig_type=std_logic lab=SHPN}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l146 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {about 1 uA, long for low noise} 90 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=M42 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l149 sig_type=std_logic lab=MBPN}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l150 sig_type=std_logic lab=SHPR}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l151 sig_type=std_logic lab=TBPN}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {booster pair, about 30 dB with the mirror} 790 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=M43 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l153 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l154 sig_type=std_logic lab=SHPN}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l155 sig_type=std_logic lab=TBPN}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=M44 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l157 sig_type=std_logic lab=TBPN}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l158 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {4 uA} 90 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2600 0 0 {name=M45 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l161 sig_type=std_logic lab=MBPN}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l162 sig_type=std_logic lab=MBPN}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2600 0 0 {name=M46 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l165 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l166 sig_type=std_logic lab=MBPN}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=M47 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l170 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l171 sig_type=std_logic lab=SHPP}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2800 0 0 {name=M48 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l173 sig_type=std_logic lab=SHPP}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l174 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {about 1 uA, long for low noise} 790 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2800 0 0 {name=M49 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l177 sig_type=std_logic lab=MBPP}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l178 sig_type=std_logic lab=SHPR}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l179 sig_type=std_logic lab=TBPP}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=M50 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l181 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l182 sig_type=std_logic lab=SHPP}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l183 sig_type=std_logic lab=TBPP}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3000 0 0 {name=M51 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l185 sig_type=std_logic lab=TBPP}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l186 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3000 0 0 {name=M52 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l189 sig_type=std_logic lab=MBPP}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l190 sig_type=std_logic lab=MBPP}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=M53 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l193 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l194 sig_type=std_logic lab=MBPP}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3200 0 0 {name=M36 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l198 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 720 3230 0 1 {name=l199 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 720 3200 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {M26 density, so REFN sits where VBNC put the sink nodes} 790 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3200 0 0 {name=M37 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l201 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l202 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {1 uA} 1490 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3400 0 0 {name=M38 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l206 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l207 sig_type=std_logic lab=SHNR}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {level shift up} 90 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3400 0 0 {name=M39 W=3 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3430 0 1 {name=l209 sig_type=std_logic lab=SHNR}
C {devices/lab_pin.sym} 680 3400 0 0 {name=l210 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 3370 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3400 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {1 uA} 790 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3400 0 0 {name=M60 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3430 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 3400 0 0 {name=l214 sig_type=std_logic lab=SINKN}
C {devices/lab_pin.sym} 1420 3370 0 1 {name=l215 sig_type=std_logic lab=SHNN}
C {devices/lab_pin.sym} 1420 3400 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {same level shift as M38} 1490 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=M61 W=3 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l217 sig_type=std_logic lab=SHNN}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l218 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {1 uA} 90 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3600 0 0 {name=M62 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 0 1 {name=l221 sig_type=std_logic lab=MBNN}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l222 sig_type=std_logic lab=SHNR}
C {devices/lab_pin.sym} 720 3630 0 1 {name=l223 sig_type=std_logic lab=TBNN}
C {devices/lab_pin.sym} 720 3600 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {booster pair, about 30 dB with the mirror} 790 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3600 0 0 {name=M63 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3570 0 1 {name=l225 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l226 sig_type=std_logic lab=SHNN}
C {devices/lab_pin.sym} 1420 3630 0 1 {name=l227 sig_type=std_logic lab=TBNN}
C {devices/lab_pin.sym} 1420 3600 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3800 0 0 {name=M64 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l229 sig_type=std_logic lab=TBNN}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l230 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {2 uA} 90 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3800 0 0 {name=M65 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3830 0 1 {name=l233 sig_type=std_logic lab=MBNN}
C {devices/lab_pin.sym} 680 3800 0 0 {name=l234 sig_type=std_logic lab=MBNN}
C {devices/lab_pin.sym} 720 3770 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3800 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3800 0 0 {name=M66 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3830 0 1 {name=l237 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 1380 3800 0 0 {name=l238 sig_type=std_logic lab=MBNN}
C {devices/lab_pin.sym} 1420 3770 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 3800 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4000 0 0 {name=M67 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l242 sig_type=std_logic lab=SINKP}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l243 sig_type=std_logic lab=SHNP}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4000 0 0 {name=M68 W=3 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4030 0 1 {name=l245 sig_type=std_logic lab=SHNP}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l246 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 3970 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4000 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {1 uA} 790 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4000 0 0 {name=M69 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3970 0 1 {name=l249 sig_type=std_logic lab=MBNP}
C {devices/lab_pin.sym} 1380 4000 0 0 {name=l250 sig_type=std_logic lab=SHNR}
C {devices/lab_pin.sym} 1420 4030 0 1 {name=l251 sig_type=std_logic lab=TBNP}
C {devices/lab_pin.sym} 1420 4000 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=M70 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l253 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l254 sig_type=std_logic lab=SHNP}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l255 sig_type=std_logic lab=TBNP}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4200 0 0 {name=M71 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4170 0 1 {name=l257 sig_type=std_logic lab=TBNP}
C {devices/lab_pin.sym} 680 4200 0 0 {name=l258 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 4230 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 4200 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4200 0 0 {name=M72 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 4230 0 1 {name=l261 sig_type=std_logic lab=MBNP}
C {devices/lab_pin.sym} 1380 4200 0 0 {name=l262 sig_type=std_logic lab=MBNP}
C {devices/lab_pin.sym} 1420 4170 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 4200 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4400 0 0 {name=M73 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l265 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l266 sig_type=std_logic lab=MBNP}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4400 0 0 {name=C5 W=6.9 L=6.9 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 700 4370 0 1 {name=l269 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 700 4430 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {100 fF, keeps the sink booster below its mirror pole} 790 4380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4400 0 0 {name=C6 W=6.9 L=6.9 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1400 4370 0 1 {name=l271 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1400 4430 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M80 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lx800 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=lx801 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=lx802 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 0 0 1 {name=lx803 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M81 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=lx810 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lx811 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2820 30 0 1 {name=lx812 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 0 0 1 {name=lx813 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M82 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=lx820 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2080 200 0 0 {name=lx821 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 230 0 1 {name=lx822 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 200 0 1 {name=lx823 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=M83 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=lx830 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2780 200 0 0 {name=lx831 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2820 230 0 1 {name=lx832 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 200 0 1 {name=lx833 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M84 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=lx840 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2080 400 0 0 {name=lx841 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 430 0 1 {name=lx842 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 400 0 1 {name=lx843 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=M85 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=lx850 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2780 400 0 0 {name=lx851 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2820 430 0 1 {name=lx852 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 400 0 1 {name=lx853 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=M86 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=lx860 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2080 600 0 0 {name=lx861 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 630 0 1 {name=lx862 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 600 0 1 {name=lx863 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=M87 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=lx870 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2780 600 0 0 {name=lx871 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2820 630 0 1 {name=lx872 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 600 0 1 {name=lx873 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=M88 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=lx880 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2080 800 0 0 {name=lx881 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 830 0 1 {name=lx882 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 800 0 1 {name=lx883 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 800 0 0 {name=M89 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=lx890 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 2780 800 0 0 {name=lx891 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2820 830 0 1 {name=lx892 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 800 0 1 {name=lx893 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1000 0 0 {name=M90 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=lx900 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=lx901 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=lx902 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=lx903 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1000 0 0 {name=M91 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=lx910 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=lx911 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=lx912 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=lx913 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=M92 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=lx920 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=lx921 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=lx922 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=lx923 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1200 0 0 {name=M93 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=lx930 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=lx931 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=lx932 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=lx933 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1400 0 0 {name=M94 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=lx940 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=lx941 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=lx942 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=lx943 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1400 0 0 {name=M95 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=lx950 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=lx951 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=lx952 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=lx953 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1600 0 0 {name=M96 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=lx960 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=lx961 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=lx962 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=lx963 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1600 0 0 {name=M97 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=lx970 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=lx971 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=lx972 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=lx973 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=M98 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=lx980 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=lx981 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=lx982 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=lx983 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1800 0 0 {name=M99 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=lx990 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=lx991 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=lx992 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=lx993 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4600 0 0 {name=M74 W=80 L=0.5 nf=20 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l302 sig_type=std_logic lab=CGPN}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l303 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {overload clamp, off in the linear range, where OUTN stays well below CGPN plus an hvt threshold; when an overload drives CGPN to its floor it sinks the whole fold current, so OUTN stops near 1.45 V at fs_hot and the reset switch pfet, gate at VDD, does not leak into INP; 80/0.5 for 200 uA there, hvt for under 1 nA at the edge of the swing at ss_hot} 90 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 4600 0 0 {name=M75 W=80 L=0.5 nf=20 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4630 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 4600 0 0 {name=l306 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} 720 4570 0 1 {name=l307 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 4600 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {same as M74 for OUTP} 790 4580 0 0 0.2 0.2 {}
