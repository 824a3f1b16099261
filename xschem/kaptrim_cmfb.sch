v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_cmfb.sch  double-bank switched-capacitor output CMFB
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=P2}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OUTP}
T {Cc, 2 x 50 fF a side, bottom plates on the low-impedance outputs} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C3 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l5 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C4 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l7 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C5 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=TOP1P}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=BOT1P}
T {Cs, 3 x 50 fF a bank and side, 1.5 Cc: each phase leaves 40 % of the CM error} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C6 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l11 sig_type=std_logic lab=TOP1P}
C {devices/lab_pin.sym} 700 230 0 1 {name=l12 sig_type=std_logic lab=BOT1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C7 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l13 sig_type=std_logic lab=TOP1P}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l14 sig_type=std_logic lab=BOT1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=C8 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l15 sig_type=std_logic lab=TOP1N}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l16 sig_type=std_logic lab=BOT1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C9 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 sig_type=std_logic lab=TOP1N}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 sig_type=std_logic lab=BOT1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C10 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l19 sig_type=std_logic lab=TOP1N}
C {devices/lab_pin.sym} 700 430 0 1 {name=l20 sig_type=std_logic lab=BOT1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C11 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l21 sig_type=std_logic lab=TOP2P}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l22 sig_type=std_logic lab=BOT2P}
T {second bank, so both phases load each output alike with Cc + Cs = 250 fF} 1490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=C12 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l23 sig_type=std_logic lab=TOP2P}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l24 sig_type=std_logic lab=BOT2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C13 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=TOP2P}
C {devices/lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=BOT2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C14 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l27 sig_type=std_logic lab=TOP2N}
C {devices/lab_pin.sym} 700 630 0 1 {name=l28 sig_type=std_logic lab=BOT2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C15 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l29 sig_type=std_logic lab=TOP2N}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l30 sig_type=std_logic lab=BOT2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C16 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l31 sig_type=std_logic lab=TOP2N}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l32 sig_type=std_logic lab=BOT2N}
C {xschem/kaptrim_switch.sym} 0 1000 0 0 {name=X1}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l33 sig_type=std_logic lab=BOT1P}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -40 960 0 0 {name=l35 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {bank 1 takes VCM - VBN in P1 and sits across Cc in P2} 90 980 0 0 0.2 0.2 {}
C {xschem/kaptrim_switch.sym} 700 1000 0 0 {name=X2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l38 sig_type=std_logic lab=TOP1P}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 960 0 0 {name=l40 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 960 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {shared switch, under 5 kOhm at ss_cold, so 250 fF settles in about 1.3 ns} 790 980 0 0 0.2 0.2 {}
C {xschem/kaptrim_switch.sym} 1400 1000 0 0 {name=X3}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l43 sig_type=std_logic lab=BOT1P}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l44 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l45 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 2100 1000 0 0 {name=X4}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l48 sig_type=std_logic lab=TOP1P}
C {devices/lab_pin.sym} 2180 1000 0 1 {name=l49 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 2060 960 0 0 {name=l50 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 0 1200 0 0 {name=X5}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l53 sig_type=std_logic lab=BOT1N}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l54 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -40 1160 0 0 {name=l55 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1240 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 700 1200 0 0 {name=X6}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l58 sig_type=std_logic lab=TOP1N}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 1160 0 0 {name=l60 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1240 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 1400 1200 0 0 {name=X7}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l63 sig_type=std_logic lab=BOT1N}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l64 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1360 1160 0 0 {name=l65 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 2100 1200 0 0 {name=X8}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l68 sig_type=std_logic lab=TOP1N}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l69 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 2060 1160 0 0 {name=l70 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2080 1160 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1240 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 0 1400 0 0 {name=X9}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l73 sig_type=std_logic lab=BOT2P}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l74 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -40 1360 0 0 {name=l75 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1440 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {bank 2 the reverse, so every edge swaps the banks on CMFB} 90 1380 0 0 0.2 0.2 {}
C {xschem/kaptrim_switch.sym} 700 1400 0 0 {name=X10}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l78 sig_type=std_logic lab=TOP2P}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l79 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 1360 0 0 {name=l80 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 1400 1400 0 0 {name=X11}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l83 sig_type=std_logic lab=BOT2P}
C {devices/lab_pin.sym} 1480 1400 0 1 {name=l84 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 1360 0 0 {name=l85 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 2100 1400 0 0 {name=X12}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l88 sig_type=std_logic lab=TOP2P}
C {devices/lab_pin.sym} 2180 1400 0 1 {name=l89 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 2060 1360 0 0 {name=l90 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1440 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 0 1600 0 0 {name=X13}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l93 sig_type=std_logic lab=BOT2N}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l94 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -40 1560 0 0 {name=l95 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1640 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 700 1600 0 0 {name=X14}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l98 sig_type=std_logic lab=TOP2N}
C {devices/lab_pin.sym} 780 1600 0 1 {name=l99 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l100 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 680 1560 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 1400 1600 0 0 {name=X15}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l103 sig_type=std_logic lab=BOT2N}
C {devices/lab_pin.sym} 1480 1600 0 1 {name=l104 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l105 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 2100 1600 0 0 {name=X16}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l108 sig_type=std_logic lab=TOP2N}
C {devices/lab_pin.sym} 2180 1600 0 1 {name=l109 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 2060 1560 0 0 {name=l110 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1640 0 0 {name=l112 sig_type=std_logic lab=VSS}
