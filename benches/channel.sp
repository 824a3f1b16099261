kaptrim channel: power-up, trim, then 0 and +-80 fF
* ----------------------------------------------------------------------------
* channel.sp  whole channel with the trim logic in d_cosim
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2 baseline=0.9p
.param step=80

.include $ROOT/spice/kaptrim_channel.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

Vdd      vdd      0  PWL(0 0 2u {vdd})
Vref     vref_src 0  PWL(0 0 2u {vref})
Rref     vref_src vref 10
Vclk     clk_src  0  PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk     clk_src  clk 1k

* ----------------------------------------------------------------------------
* Sensor in charge form
* ----------------------------------------------------------------------------

* Each arm is a fixed capacitor plus its change dC(t) in charge form,
* I = d(dC*V)/dt, so a change of pressure moves its charge as it happens.
* The products are built from the currents of two isolated 1 pF replicas
* and a 1 nF rate capacitor, because ngspice's ddt() in a B source stalls
* the solver at the plate edges.  v(sig) is the signal in fF, stepped
* mid-phase over 0.5 us.
Vsig     sig 0  PWL(0 0 172.5u 0 173u {step} 197.5u {step} 198u {-step})
C1       plate1 membrane  {5p + baseline/2}
C2       plate2 membrane  {5p - baseline/2}
Esense1  sense1 0  plate1 membrane 1
Csense1  sense1 sense1_i  1p
Vsense1  sense1_i 0  0
Esense2  sense2 0  plate2 membrane 1
Csense2  sense2 sense2_i  1p
Vsense2  sense2_i 0  0
Crate    sig sig_i  1n
Vrate    sig_i 0  0
Barm1    plate1 membrane  I = v(sig)*0.5f*i(Vsense1)/1p + v(plate1,membrane)*0.5f*i(Vrate)/1n
Barm2    plate2 membrane  I = -v(sig)*0.5f*i(Vsense2)/1p - v(plate2,membrane)*0.5f*i(Vrate)/1n

* ----------------------------------------------------------------------------
* Channel and its loads
* ----------------------------------------------------------------------------

Xchan    vdd 0 vref clk plate1 plate2 membrane outp outn
+        sign code0 code1 code2 code3 code4 code5 amp_reset trim_clk decide  kaptrim_channel
Cload_p  outp 0 1p
Cload_n  outn 0 1p

* Cf's design value at this corner's MIM density, from four 50 fF reference
* units driven by a 1 V/us ramp. They stand apart from the drawn pair, whose
* 45.5 fF units make 200 fF only with the core's wiring, so a wrongly sized
* or drawn pair shows as a gain error.
Vcf      cf_drive 0  PWL(0 0 1u 0 2u 1)
Xcfref1  cf_drive 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xcfref2  cf_drive 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xcfref3  cf_drive 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xcfref4  cf_drive 0  sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

Vrst     rst_src 0  PWL(0 0 12u 0 12.01u {vdd})

* d_cosim gives the first node of each list the highest bit of the vector.
Aadc     [trim_clk rst_src decide] [trim_clk_d rst_n_d decide_d]  to_digital
Atrim    [trim_clk_d rst_n_d decide_d]
+        [sign_d code5_d code4_d code3_d code2_d code1_d code0_d amp_reset_d done_d oor_d]  null  trimlogic
Adac     [sign_d code5_d code4_d code3_d code2_d code1_d code0_d amp_reset_d done_d oor_d]
+        [sign code5 code4 code3 code2 code1 code0 amp_reset done oor]  to_analog

.model to_digital  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model to_analog   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.model trimlogic   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaptrim_trim.vvp"]

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(plate1) v(outp) v(outn) v(xchan.aoutp) v(xchan.aoutn) v(xchan.vcm) v(sig)
+     v(vdd) v(vref_src) i(Vdd) i(Vref) i(Vcf) v(cf_drive) v(done) v(oor) v(sign)
+     v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* KLU, with steps of up to 100 ns between the edges: without a maximum
* step ngspice holds every step to the 20 ns print step, and with that cap
* KLU stopped one run at fs_hot and +0.9 pF (design note 28)
.options klu
.control
tran 20n 226u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(plate1) v(outp) v(outn) v(xchan.aoutp) v(xchan.aoutn) v(xchan.vcm) v(sig) v(vdd) v(vref_src) i(Vdd) i(Vref) i(Vcf) v(cf_drive) v(done) v(oor) v(sign) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
