* ----------------------------------------------------------------------------
* bench_parts.spice  sensor model and Cf reference of the channel benches
* ----------------------------------------------------------------------------

* Each arm is a fixed capacitor plus its change dC(t) in charge form, so a
* change of pressure moves its charge as it happens. The change is a 1 pF
* capacitor to a node that a B source holds at the membrane plus
* (plate - membrane)*dC/1p, which puts dC*(plate - membrane) on it. A
* current B source built on ddt(), or on replicas' currents, stalls the
* solver at the plate edges. v(SIG) is the signal in fF.
.subckt kaptrim_bench_sensor PLATE1 PLATE2 MEMBRANE SIG baseline=0
C1       PLATE1 MEMBRANE  {5p + baseline/2}
C2       PLATE2 MEMBRANE  {5p - baseline/2}
Bshift1  shift1 0  V = v(MEMBRANE) + v(PLATE1,MEMBRANE)*v(SIG)*0.5e-3
Cchange1 shift1 MEMBRANE  1p
Bshift2  shift2 0  V = v(MEMBRANE) - v(PLATE2,MEMBRANE)*v(SIG)*0.5e-3
Cchange2 shift2 MEMBRANE  1p
.ends kaptrim_bench_sensor

* Cf's design value at the corner's MIM density, from four 50 fF reference
* units that the bench drives with a ramp. They stand apart from the drawn
* pair, whose 47.9 fF units make 200 fF only with the core's wiring, so a
* wrongly sized or drawn pair shows as a gain error.
.subckt kaptrim_bench_cf_reference DRIVE
Xunit1   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit2   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit3   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xunit4   DRIVE 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends kaptrim_bench_cf_reference
