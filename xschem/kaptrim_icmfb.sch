v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_icmfb.sch  input common-mode hold by charge injection
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=INJP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=INJN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBT}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBNI}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBPC}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=RESET}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sense units} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {servo, as wide as the sense units so that it spans 25 mV} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l33 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l35 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reference units} 1490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l41 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 720 630 0 1 {name=l43 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l45 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l47 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M13 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=M14 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l53 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M16 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=M17 W=30 L=1 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l65 sig_type=std_logic lab=TAILI}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {three bias units, 30 uA, for settling at ss_cold} 790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M18 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l69 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l70 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l71 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M20 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=REFERENCE}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=M21 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l77 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l79 sig_type=std_logic lab=MIRRORTOP}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=M22 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l81 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l83 sig_type=std_logic lab=HOLDTOP}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M23 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l85 sig_type=std_logic lab=MIRRORTOP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {wide-swing mirror, wide enough to stay saturated under the VBPC cascodes} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=M24 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l89 sig_type=std_logic lab=HOLDTOP}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l90 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {xschem/kaptrim_pseudores_filter.sym} 1400 1400 0 0 {name=X1}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l93 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1480 1400 0 1 {name=l94 sig_type=std_logic lab=SERVO}
T {ties the servo gate to HOLD at low frequency, so HOLD rests near VCM} 1490 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M25 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l95 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l96 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l98 sig_type=std_logic lab=HOLD}
T {recentres HOLD during reset, body on HOLD so that no junction leaks SERVO to a rail; opens with SHORTB, after the reset switches} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=M26 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l99 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l100 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l103 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l104 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C1 W=31.5 L=31.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l107 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {8 pF in four units, so SERVO barely follows the HOLD step of the final release} 90 1780 0 0 0.2 0.2 {}
C {xschem/kaptrim_pseudores_filter.sym} 700 1800 0 0 {name=X2}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l109 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l110 sig_type=std_logic lab=QUIET}
T {filters VCM for the reference gates, because its clock kicks would reach the inputs as common mode} 790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1800 0 0 {name=C10 W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l111 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {2 pF} 1490 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M28 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l113 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l114 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l116 sig_type=std_logic lab=QUIET}
T {charges QUIET during reset, opens late with M25; smallest size, because its kick on QUIET moves the inputs' CM by twice as much; QUIET and VCM stay near 0.8 V, where this pfet conducts at every corner, so it has no nfet beside it: an nfet junction on QUIET drains it through the filter in the operating points at ss_cold} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2000 0 0 {name=C2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l117 sig_type=std_logic lab=INJP}
C {devices/lab_pin.sym} 700 2030 0 1 {name=l118 sig_type=std_logic lab=HOLD}
T {Cinj, 4 x 250 fF a side from the one HOLD node} 790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=C3 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1970 0 1 {name=l119 sig_type=std_logic lab=INJP}
C {devices/lab_pin.sym} 1400 2030 0 1 {name=l120 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C4 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l121 sig_type=std_logic lab=INJP}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l122 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2200 0 0 {name=C5 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2170 0 1 {name=l123 sig_type=std_logic lab=INJP}
C {devices/lab_pin.sym} 700 2230 0 1 {name=l124 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2200 0 0 {name=C6 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l125 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l126 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C7 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l127 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l128 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=C8 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l129 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 700 2430 0 1 {name=l130 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2400 0 0 {name=C9 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 1 {name=l131 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 2430 0 1 {name=l132 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=M29 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l201 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l202 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {presets SLOW when reset is asserted; long, because at fs_hot a short lvt pfet leaks more than M31 sinks} 90 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2600 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l204 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l205 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l206 sig_type=std_logic lab=STARVE}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2600 0 0 {name=M31 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l208 sig_type=std_logic lab=STARVE}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l209 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {starved pull-down, about 0.2 uA from the tail bias, sets the release delay with M32} 1490 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=M32 W=6 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l213 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {MOS capacitor of 0.2 pF, inverted while SLOW falls from VDD to the next threshold; 0.5 to 1.2 us over the corners, so the shorts' kick has settled 2.5 us after the first edge at ss_cold} 90 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2800 0 0 {name=M33 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l217 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l218 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {squares SLOW} 790 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2800 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l220 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l221 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=M35 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l225 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l226 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3000 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l228 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l229 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3000 0 0 {name=M37 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l232 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l233 sig_type=std_logic lab=SHORT}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l234 sig_type=std_logic lab=SERVO}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {beside M25, so HOLD and SERVO meet at any level} 1490 2980 0 0 0.2 0.2 {}
