v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_feedback_caps.sch  two 200 fF feedback capacitors
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Cf pair, 4 x 47.9 fF a side; the drawn core adds about 10 fF of wiring and fringe between each input and its own output, so each side is 200 fF at tt; units are separate instances so that each gets its own mismatch draw} -400 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OUTN}
T {unit of CfA, top plate on the input, 4.73 um} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C3 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l5 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C4 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 230 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C5 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 700 230 0 1 {name=l10 sig_type=std_logic lab=OUTP}
T {unit of CfB, top plate on the input, 4.73 um} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C6 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C7 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 0 430 0 1 {name=l14 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C8 W=4.73 L=4.73 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 700 430 0 1 {name=l16 sig_type=std_logic lab=OUTP}

