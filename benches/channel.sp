kaptrim channel: power-up, trim, then 0 and +-80 fF
* ----------------------------------------------------------------------------
* channel.sp  whole channel with the trim logic in d_cosim
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2 baseline=0.9p
.param step=80

.include $ROOT/spice/kaptrim_channel.spice
.include $ROOT/benches/bench_parts.spice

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

* v(sig) is the signal in fF, stepped mid-phase over 0.5 us. Each signal
* plateau holds three drive edges: the two after the step are judged for
* settling and the last two half periods give its level, which the first
* full period after the step already holds within 0.1 mV (design note 38).
Vsig     sig 0  PWL(0 0 172.5u 0 173u {step} 187.5u {step} 188u {-step})
Xsensor  plate1 plate2 membrane sig  kaptrim_bench_sensor baseline={baseline}

* ----------------------------------------------------------------------------
* Channel and its loads
* ----------------------------------------------------------------------------

Xchan    vdd 0 vref clk plate1 plate2 membrane outp outn
+        sign code0 code1 code2 code3 code4 code5 amp_reset trim_clk decide  kaptrim_channel
Cload_p  outp 0 1p
Cload_n  outn 0 1p

* Cf's design value at this corner, from the reference driven by a 1 V/us ramp
Vcf      cf_drive 0  PWL(0 0 1u 0 2u 1)
Xcfref   cf_drive  kaptrim_bench_cf_reference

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

.save v(plate1) v(outp) v(outn) v(xchan.aoutp) v(xchan.aoutn) v(xchan.vcm) v(sig) v(membrane) v(xchan.dummy)
+     v(vdd) v(vref_src) i(Vdd) i(Vref) i(Vcf) v(cf_drive) v(done) v(oor) v(sign)
+     v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* KLU, with steps of up to 200 ns between the edges, and a charge tolerance
* of 0.1 fC, which lets the steps grow through the drive edges, where the
* extracted nodes' tiny charges held them to picoseconds (design notes 28
* and 29). ngspice cuts the truncation tolerance trtol from 7 to 1 in any
* circuit with an XSPICE device, and d_cosim is one; xtrtol puts back the
* default that the fixed-code decks run with. At trtol 7 the trapezoidal
* rule rings from step to step on the settled output, so the run is
* integrated by Gear (design note 38).
.options klu chgtol=1e-13 method=gear
.control
set xtrtol=7
tran 20n 201u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(plate1) v(outp) v(outn) v(xchan.aoutp) v(xchan.aoutn) v(xchan.vcm) v(sig) v(membrane) v(xchan.dummy) v(vdd) v(vref_src) i(Vdd) i(Vref) i(Vcf) v(cf_drive) v(done) v(oor) v(sign) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
