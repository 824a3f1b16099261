v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_clockgen.sch  strobe, trim clock and drive phases
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=STROBE}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=TRIM_CLK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=PH}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=PHB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=P2}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input buffer, sharpens the 10 ns CLK edge} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP2 W=3 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {comparator clock, evaluates while high} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP4 W=6 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 230 0 1 {name=l17 sig_type=std_logic lab=TRIM_RC}
C {devices/lab_pin.sym} 700 170 0 1 {name=l18 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {150 kOhm and 0.2 pF, 22 ns to the trim clock} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l20 sig_type=std_logic lab=TRIM_RC}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 sig_type=std_logic lab=TRIM_D}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=TRIM_RC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {long channel to limit crowbar current on the slow edge} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MP6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l26 sig_type=std_logic lab=TRIM_D}
C {devices/lab_pin.sym} 680 400 0 0 {name=l27 sig_type=std_logic lab=TRIM_RC}
C {devices/lab_pin.sym} 720 370 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l30 sig_type=std_logic lab=TRIM_DB}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l31 sig_type=std_logic lab=TRIM_D}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP8 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l34 sig_type=std_logic lab=TRIM_DB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=TRIM_D}
C {devices/lab_pin.sym} 20 570 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l38 sig_type=std_logic lab=TRIM_CLK}
C {devices/lab_pin.sym} 680 600 0 0 {name=l39 sig_type=std_logic lab=TRIM_DB}
C {devices/lab_pin.sym} 720 630 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MP10 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l42 sig_type=std_logic lab=TRIM_CLK}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=TRIM_DB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l46 sig_type=std_logic lab=DRIVE_RC}
C {devices/lab_pin.sym} 0 770 0 1 {name=l47 sig_type=std_logic lab=TRIM_DB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {150 kOhm and 0.3 pF, drive edge about 37 ns after the trim clock} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=C2 W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l49 sig_type=std_logic lab=DRIVE_RC}
C {devices/lab_pin.sym} 700 830 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MN11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l51 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l52 sig_type=std_logic lab=DRIVE_RC}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MP12 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l55 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l56 sig_type=std_logic lab=DRIVE_RC}
C {devices/lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l59 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l60 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {fast edge into the splitter and the P1 gate} 790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MP14 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l63 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l64 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l68 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {PH path, five inverters} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MP16 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l71 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l72 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l75 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l77 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {always-on gate, matches the inverter delay of the PH path} 1490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MP18 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l79 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l81 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1400 0 0 {name=MN19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l83 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l84 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {weak cross-coupled pairs pull the two paths into line} 790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=MP20 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l87 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l88 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MN21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l91 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l92 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=MP22 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l95 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l96 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=MN23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l99 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l100 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MP24 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l103 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l104 sig_type=std_logic lab=PH_A}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1800 0 0 {name=MN25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l107 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l108 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=MP26 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l111 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l112 sig_type=std_logic lab=PHB_A}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MN27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l115 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l116 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2000 0 0 {name=MP28 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l119 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l120 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2000 0 0 {name=MN29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l123 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l124 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MP30 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l127 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l128 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2200 0 0 {name=MN31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l131 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l132 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {two extra stages hold PH back behind P1 and P2} 790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=MP32 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l135 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l136 sig_type=std_logic lab=PHB_B}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MN33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l139 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l140 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2400 0 0 {name=MP34 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l143 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l144 sig_type=std_logic lab=PH_B}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MN35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l147 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l148 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MP36 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l151 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l152 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2600 0 0 {name=MN37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l155 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l156 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2600 0 0 {name=MP38 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l159 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l160 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=MN39 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l163 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l164 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2800 0 0 {name=MP40 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l167 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l168 sig_type=std_logic lab=PH_C}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2800 0 0 {name=MN41 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l171 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l172 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MP42 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l175 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l176 sig_type=std_logic lab=PHB_C}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3000 0 0 {name=MN43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l179 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l180 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3000 0 0 {name=MP44 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l183 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l184 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MN45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l187 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l188 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3200 0 0 {name=MP46 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3230 0 1 {name=l191 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l192 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 720 3170 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3200 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3200 0 0 {name=MN47 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l195 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l196 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {drives the plate predrivers and the DAC gates} 1490 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3400 0 0 {name=MP48 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l199 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l200 sig_type=std_logic lab=PHB_D}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3400 0 0 {name=MN49 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3370 0 1 {name=l203 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 680 3400 0 0 {name=l204 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 720 3430 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 3400 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3400 0 0 {name=MP50 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3430 0 1 {name=l207 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1380 3400 0 0 {name=l208 sig_type=std_logic lab=PH_D}
C {devices/lab_pin.sym} 1420 3370 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 3400 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MN51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l211 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l212 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3600 0 0 {name=MP52 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3630 0 1 {name=l215 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l216 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 720 3570 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3600 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3600 0 0 {name=MN53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3570 0 1 {name=l219 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l220 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1420 3630 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3600 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3800 0 0 {name=MP54 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l223 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l224 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3800 0 0 {name=MN55 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3770 0 1 {name=l227 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 3800 0 0 {name=l228 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 720 3830 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 3800 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {taken ahead of the PH buffers so P1 ends before PH} 790 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3800 0 0 {name=MN56 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3770 0 1 {name=l231 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1380 3800 0 0 {name=l232 sig_type=std_logic lab=P2_D}
C {devices/lab_pin.sym} 1420 3830 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3800 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4000 0 0 {name=MP57 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l235 sig_type=std_logic lab=P1_S}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l236 sig_type=std_logic lab=P2_D}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4000 0 0 {name=MP58 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4030 0 1 {name=l239 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l240 sig_type=std_logic lab=DRIVE_DB}
C {devices/lab_pin.sym} 720 3970 0 1 {name=l241 sig_type=std_logic lab=P1_S}
C {devices/lab_pin.sym} 720 4000 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4000 0 0 {name=MN59 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3970 0 1 {name=l243 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 4000 0 0 {name=l244 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} 1420 4030 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 4000 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=MN60 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l247 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l248 sig_type=std_logic lab=P1_D}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4200 0 0 {name=MP61 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4230 0 1 {name=l251 sig_type=std_logic lab=P2_S}
C {devices/lab_pin.sym} 680 4200 0 0 {name=l252 sig_type=std_logic lab=P1_D}
C {devices/lab_pin.sym} 720 4170 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4200 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4200 0 0 {name=MP62 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 4230 0 1 {name=l255 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 4200 0 0 {name=l256 sig_type=std_logic lab=DRIVE_D}
C {devices/lab_pin.sym} 1420 4170 0 1 {name=l257 sig_type=std_logic lab=P2_S}
C {devices/lab_pin.sym} 1420 4200 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4400 0 0 {name=MN63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l259 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l260 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4400 0 0 {name=MP64 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4430 0 1 {name=l263 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l264 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 720 4370 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4400 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1400 4400 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 4430 0 1 {name=l267 sig_type=std_logic lab=P1_RC}
C {devices/lab_pin.sym} 1400 4370 0 1 {name=l268 sig_type=std_logic lab=P1_N}
C {devices/lab_pin.sym} 1380 4400 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {50 kOhm and 0.1 pF, about 5 ns gap} 1490 4380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4600 0 0 {name=C3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4570 0 1 {name=l270 sig_type=std_logic lab=P1_RC}
C {devices/lab_pin.sym} 0 4630 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4600 0 0 {name=MN65 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4570 0 1 {name=l272 sig_type=std_logic lab=P1_D}
C {devices/lab_pin.sym} 680 4600 0 0 {name=l273 sig_type=std_logic lab=P1_RC}
C {devices/lab_pin.sym} 720 4630 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 4600 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4600 0 0 {name=MP66 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 4630 0 1 {name=l276 sig_type=std_logic lab=P1_D}
C {devices/lab_pin.sym} 1380 4600 0 0 {name=l277 sig_type=std_logic lab=P1_RC}
C {devices/lab_pin.sym} 1420 4570 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 4600 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4800 0 0 {name=MN67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l280 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l281 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4800 0 0 {name=MP68 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4830 0 1 {name=l284 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 680 4800 0 0 {name=l285 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 720 4770 0 1 {name=l286 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4800 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1400 4800 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 4830 0 1 {name=l288 sig_type=std_logic lab=P2_RC}
C {devices/lab_pin.sym} 1400 4770 0 1 {name=l289 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 1380 4800 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=C4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l291 sig_type=std_logic lab=P2_RC}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 5000 0 0 {name=MN69 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4970 0 1 {name=l293 sig_type=std_logic lab=P2_D}
C {devices/lab_pin.sym} 680 5000 0 0 {name=l294 sig_type=std_logic lab=P2_RC}
C {devices/lab_pin.sym} 720 5030 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 5000 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 5000 0 0 {name=MP70 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 5030 0 1 {name=l297 sig_type=std_logic lab=P2_D}
C {devices/lab_pin.sym} 1380 5000 0 0 {name=l298 sig_type=std_logic lab=P2_RC}
C {devices/lab_pin.sym} 1420 4970 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 5000 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 0 5200 0 0 {name=C5 value=20f m=1}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l301 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {wire load, estimated} 90 5180 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 5200 0 0 {name=C6 value=20f m=1}
C {devices/lab_pin.sym} 700 5170 0 1 {name=l303 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 700 5230 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 5200 0 0 {name=C7 value=10f m=1}
C {devices/lab_pin.sym} 1400 5170 0 1 {name=l305 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1400 5230 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 5400 0 0 {name=C8 value=10f m=1}
C {devices/lab_pin.sym} 0 5370 0 1 {name=l307 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 0 5430 0 1 {name=l308 sig_type=std_logic lab=VSS}
