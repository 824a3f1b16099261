v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* kaptrim_demod.sch  chopper demodulator of four switches
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=P2}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {xschem/kaptrim_switch.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l3 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 40 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {straight path during P1} 90 -20 0 0 0.2 0.2 {}
C {xschem/kaptrim_switch.sym} 700 0 0 0 {name=X2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 780 0 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l8 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 40 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {xschem/kaptrim_switch.sym} 1400 0 0 0 {name=X3}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l13 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {crossed path during P2} 1490 -20 0 0 0.2 0.2 {}
C {xschem/kaptrim_switch.sym} 0 200 0 0 {name=X4}
C {devices/lab_pin.sym} -80 200 0 0 {name=l16 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 200 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -40 160 0 0 {name=l18 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 240 0 0 {name=l20 sig_type=std_logic lab=VSS}
