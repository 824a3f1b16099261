* ----------------------------------------------------------------------------
* bench_parts.spice  sensor model and Cf reference of the channel benches
* ----------------------------------------------------------------------------

* Each arm is a fixed capacitor plus its change dC(t) in charge form,
* I = d(dC*V)/dt, so a change of pressure moves its charge as it happens.
* The products are built from the currents of two isolated 1 pF replicas
* and a 1 nF rate capacitor, because ngspice's ddt() in a B source stalls
* the solver at the plate edges. v(SIG) is the signal in fF.
.subckt kaptrim_bench_sensor PLATE1 PLATE2 MEMBRANE SIG baseline=0
C1       PLATE1 MEMBRANE  {5p + baseline/2}
C2       PLATE2 MEMBRANE  {5p - baseline/2}
Esense1  sense1 0  PLATE1 MEMBRANE 1
Csense1  sense1 sense1_i  1p
Vsense1  sense1_i 0  0
Esense2  sense2 0  PLATE2 MEMBRANE 1
Csense2  sense2 sense2_i  1p
Vsense2  sense2_i 0  0
Crate    SIG sig_i  1n
Vrate    sig_i 0  0
Barm1    PLATE1 MEMBRANE  I = v(SIG)*0.5f*i(Vsense1)/1p + v(PLATE1,MEMBRANE)*0.5f*i(Vrate)/1n
Barm2    PLATE2 MEMBRANE  I = -v(SIG)*0.5f*i(Vsense2)/1p - v(PLATE2,MEMBRANE)*0.5f*i(Vrate)/1n
.ends kaptrim_bench_sensor

* Cf's design value at the corner's MIM density, from four 50 fF reference
* units that the bench drives with a ramp. They stand apart from the drawn
* pair, whose 45.5 fF units make 200 fF only with the core's wiring, so a
* wrongly sized or drawn pair shows as a gain error.
.subckt kaptrim_bench_cf_reference DRIVE
Xunit1   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit2   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit3   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit4   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends kaptrim_bench_cf_reference
