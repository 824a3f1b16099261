v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_bias.sch  constant-gm bias of the charge amplifier
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=VBP}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VBPC}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VBNC}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBNI}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VBT}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=30 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit of the OTA current sources, 10 uA, 30/4 as in M22} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=30 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {diode, VBP feeds the OTA directly} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {copy of one input pair instance, so gm tracks 1/R} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4 against M3} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M5 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M6 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R1 W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 370 0 1 {name=l30 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 680 400 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {sets 10 uA in the core at tt} 790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l32 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 1490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M9 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l36 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} -20 600 0 0 {name=l37 sig_type=std_logic lab=NCORE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {holds SU low once the core runs} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l40 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 600 0 0 {name=l41 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 720 630 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 600 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {pulls VBP down while the core is off} 790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=M11 W=30 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l44 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {10 uA} 1490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M12 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l48 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l49 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 830 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {unit of the tails, 1 uA/um} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M13 W=39 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 770 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {13 uA, 1.3 units: the OTA sinks carry 20 to 40 % more than two units, and switch charge adds to it} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M14 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l56 sig_type=std_logic lab=VBNX}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {one finger of an OTA sink, 4/2} 1490 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M21 W=20 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l60 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l61 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l62 sig_type=std_logic lab=VBNX}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {cascode, so the replica sees the sink's own drain voltage} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M15 W=15 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l64 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 970 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {5 uA} 790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=M16 W=0.42 L=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l68 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l69 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {weak diode, leaves about 0.2 V on the sinks} 1490 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M19 W=15 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l72 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {5 uA} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M20 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l76 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l77 sig_type=std_logic lab=VBNI}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {about 1 V, leaves 0.15 V on the input pair} 790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=M17 W=5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l80 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l81 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {5 uA} 1490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=M18 W=0.6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l84 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l85 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {weak diode, leaves about 0.3 V on the sources} 90 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 300 0 0 {name=Cw1 value=20f m=1}
C {devices/lab_pin.sym} -1000 270 0 1 {name=lw1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1000 330 0 1 {name=lw2 sig_type=std_logic lab=VSS}
T {wire load, estimated, bias line to the OTA} -910 280 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 600 0 0 {name=Cw2 value=20f m=1}
C {devices/lab_pin.sym} -1000 570 0 1 {name=lw3 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -1000 630 0 1 {name=lw4 sig_type=std_logic lab=VSS}
T {wire load, estimated, bias line to the OTA} -910 580 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 900 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} -1000 870 0 1 {name=lw5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -1000 930 0 1 {name=lw6 sig_type=std_logic lab=VSS}
T {wire load, estimated, reference to the CMFB} -910 880 0 0 0.2 0.2 {}
