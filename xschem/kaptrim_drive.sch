v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_drive.sch  antiphase sensor plate drivers from VREF
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {the plate driver PMOS sits at VREF and stays off with its gate at VDD, so no level shifter is needed} -400 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PH}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=PHB}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=PLATE1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=PLATE2}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PHN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {predriver, fanout 5 into the plate driver} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=PHN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP2 W=90 L=0.35 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=PHN}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VREF}
T {about 80 Ohm from VREF, own well on VREF} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN2 W=12 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=PHN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {under 200 Ohm to VSS at ss_cold, no stronger than the PMOS so the plate edges cross at mid-swing} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MP3 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=PHBN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MN3 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 sig_type=std_logic lab=PHBN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP4 W=90 L=0.35 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=PHBN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MN4 W=12 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=PHBN}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
