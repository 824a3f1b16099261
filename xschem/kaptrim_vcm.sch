v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_vcm.sch  common-mode reference from a poly divider
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VCM noise reaches the output as common mode, and the MIM corner of the dummy turns it into a differential error} -400 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VCM}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=270 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {one of three equal legs, 250 kOhm, 1.6 uA from VREF} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2 W=0.35 L=270 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l4 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l5 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {equal legs so that VCM is 2/3 VREF over corners} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R3 W=0.35 L=270 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l8 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R4 W=0.35 L=540 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 0 170 0 1 {name=l11 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {500 kOhm filter, pole at 24 kHz with C1 to C4} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C1 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l13 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 700 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {4 x 2.5 pF, keeps divider noise off the odd harmonics of 100 kHz} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C2 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C3 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C4 W=35.21 L=35.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 700 430 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 400 0 0 {name=C5 value=20f m=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l21 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {wire load, estimated} 1490 380 0 0 0.2 0.2 {}
