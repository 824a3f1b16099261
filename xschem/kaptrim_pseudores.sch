v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_pseudores.sch  pseudo-resistor of back-to-back pfet pairs
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=A}
T {14 pairs at W/L 0.42/20 give 27 GOhm at ff_hot, the longest lvt bin} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M6 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l21 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l23 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l29 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 720 370 0 1 {name=l31 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=N4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l33 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l35 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=N4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=N5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l41 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 570 0 1 {name=l43 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 600 0 1 {name=l44 sig_type=std_logic lab=N5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l45 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l47 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 sig_type=std_logic lab=N6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=N6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l53 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 720 770 0 1 {name=l55 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=N7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l57 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l59 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=N7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l61 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 20 970 0 1 {name=l63 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=N8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l65 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l66 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 720 970 0 1 {name=l67 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l68 sig_type=std_logic lab=N8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l69 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l70 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l71 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=N9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l73 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l75 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=N9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l77 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l79 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=N10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l81 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l83 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=N10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l85 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l87 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=N11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l89 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l90 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l91 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l92 sig_type=std_logic lab=N11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l93 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l95 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l96 sig_type=std_logic lab=N12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l97 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=N12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l101 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l102 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l103 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l104 sig_type=std_logic lab=N13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=M27 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l105 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l106 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l107 sig_type=std_logic lab=N13}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l108 sig_type=std_logic lab=N13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l109 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l111 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=B}
