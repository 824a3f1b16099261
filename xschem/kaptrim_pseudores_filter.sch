v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_pseudores_filter.sch  filter pseudo-resistor of the input CM hold
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
T {26 pairs at W/L 0.42/11, 10 GOhm at fs_hot, low-pass the hold's reference and servo with 2 pF; the operating points of the AC benches converge with this count at ss_cold. Every body is on B, the capacitor's side, in one well: with a well for each node, the wells' capacitance to the substrate held the inner nodes low after power-up and drained SERVO and QUIET for milliseconds at 85 C} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M5 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M6 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l21 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l23 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M8 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l29 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 720 370 0 1 {name=l31 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M9 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l33 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l35 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M10 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M11 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l41 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 570 0 1 {name=l43 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=M12 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l45 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l47 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M13 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M14 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l53 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 720 770 0 1 {name=l55 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=M15 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l57 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l59 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M16 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l61 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 20 970 0 1 {name=l63 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M17 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l65 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 720 970 0 1 {name=l67 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l68 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=M18 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l69 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l70 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l71 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M19 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l73 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l75 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=M20 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l77 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l79 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=M21 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l81 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l83 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M22 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l85 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l87 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=M23 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l89 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l90 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l91 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l92 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=M24 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l93 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l95 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l96 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M25 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l97 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=M26 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l101 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l102 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l103 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l104 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=M27 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l105 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l106 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l107 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l108 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M28 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l109 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l111 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1800 0 0 {name=M29 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l113 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l114 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l115 sig_type=std_logic lab=N14}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l116 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=M30 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l117 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l118 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l119 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l120 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M31 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l121 sig_type=std_logic lab=D16}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l123 sig_type=std_logic lab=N15}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l124 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2000 0 0 {name=M32 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l125 sig_type=std_logic lab=D16}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l126 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l127 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l128 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2000 0 0 {name=M33 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l129 sig_type=std_logic lab=D17}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l130 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l131 sig_type=std_logic lab=N16}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l132 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=M34 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l133 sig_type=std_logic lab=D17}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l134 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l135 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l136 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2200 0 0 {name=M35 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l137 sig_type=std_logic lab=D18}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l138 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l139 sig_type=std_logic lab=N17}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l140 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=M36 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l141 sig_type=std_logic lab=D18}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l142 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l143 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l144 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=M37 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l145 sig_type=std_logic lab=D19}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l146 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l147 sig_type=std_logic lab=N18}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l148 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2400 0 0 {name=M38 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l149 sig_type=std_logic lab=D19}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l150 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l151 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l152 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2400 0 0 {name=M39 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l153 sig_type=std_logic lab=D20}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l154 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l155 sig_type=std_logic lab=N19}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l156 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=M40 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l157 sig_type=std_logic lab=D20}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l158 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l159 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l160 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2600 0 0 {name=M41 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l161 sig_type=std_logic lab=D21}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l162 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l163 sig_type=std_logic lab=N20}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l164 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2600 0 0 {name=M42 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l165 sig_type=std_logic lab=D21}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l166 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l167 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l168 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=M43 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l169 sig_type=std_logic lab=D22}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l170 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l171 sig_type=std_logic lab=N21}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l172 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2800 0 0 {name=M44 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l173 sig_type=std_logic lab=D22}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l174 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l175 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l176 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2800 0 0 {name=M45 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l177 sig_type=std_logic lab=D23}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l178 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l179 sig_type=std_logic lab=N22}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l180 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=M46 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l181 sig_type=std_logic lab=D23}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l182 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l183 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l184 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3000 0 0 {name=M47 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l185 sig_type=std_logic lab=D24}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l186 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l187 sig_type=std_logic lab=N23}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l188 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3000 0 0 {name=M48 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l189 sig_type=std_logic lab=D24}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l190 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l191 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l192 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=M49 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l193 sig_type=std_logic lab=D25}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l194 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l195 sig_type=std_logic lab=N24}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l196 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3200 0 0 {name=M50 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3230 0 1 {name=l197 sig_type=std_logic lab=D25}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l198 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 720 3170 0 1 {name=l199 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 720 3200 0 1 {name=l200 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3200 0 0 {name=M51 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l201 sig_type=std_logic lab=D26}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l202 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l203 sig_type=std_logic lab=N25}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l204 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3400 0 0 {name=M52 W=0.42 L=11 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l205 sig_type=std_logic lab=D26}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l206 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l207 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l208 sig_type=std_logic lab=B}
