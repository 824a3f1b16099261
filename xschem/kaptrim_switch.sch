v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_switch.sch  transmission gate of lvt devices
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {under 5 kOhm over 0.3 to 1.3 V with the pfet at ss_cold} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=8 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {carries the upper half, 0.9 to 1.3 V} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {local inverter, gate edges of the pair within 1 ns} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt so that it drives at 1.7 V} 90 180 0 0 0.2 0.2 {}
