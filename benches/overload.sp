kaptrim overload: +80 fF read after a step far beyond full scale
* ----------------------------------------------------------------------------
* overload.sp  recovery of the channel from an overload after release
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2 overload=2p
.param step=80

.include $ROOT/spice/kaptrim_channel.spice
.include $ROOT/benches/bench_parts.spice

* ----------------------------------------------------------------------------
* Supplies, clock and a fixed code
* ----------------------------------------------------------------------------

Vdd      vdd      0  PWL(0 0 2u {vdd})
Vref     vref_src 0  PWL(0 0 2u {vref})
Rref     vref_src vref 10
Vclk     clk_src  0  PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk     clk_src  clk 1k
Vlow     low      0  0

* released as the logic would, 20 ns after a falling CLK edge
Vreset   amp_reset 0  PWL(0 0 0.5u {vdd} 40.02u {vdd} 40.03u 0)

* ----------------------------------------------------------------------------
* Sensor at zero baseline with the overload, then +80 fF
* ----------------------------------------------------------------------------

* v(sig) in fF: zero, the overload for three periods, zero, then the step,
* each change made mid-phase over 0.5 us
Vsig     sig 0  PWL(0 0 62.5u 0 63u {overload*1e15} 92.5u {overload*1e15} 93u 0 112.5u 0 113u {step})
Xsensor  plate1 plate2 membrane sig  kaptrim_bench_sensor baseline=0

Xchan    vdd 0 vref clk plate1 plate2 membrane outp outn
+        low low low low low low low amp_reset trim_clk decide  kaptrim_channel
Cload_p  outp 0 1p
Cload_n  outn 0 1p
Ctrim    trim_clk 0 5f

* Cf's design value at this corner, from the reference driven by a 1 V/us
* ramp, as its current in the middle of the ramp times 1 us
Vcf      cf_drive 0  PWL(0 0 1u 0 2u 1)
Xcfref   cf_drive  kaptrim_bench_cf_reference

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Samples sit 100 ns ahead of the CLK edges: before the overload, after it
* at zero, and with the step a period after it was applied.
.save v(outp) v(outn) i(Vcf)
* KLU and a charge tolerance of 0.1 fC (design notes 28 and 29), with steps
* of up to 200 ns, which read within 0.02 points of 100 ns (note 38)
.options klu chgtol=1e-13
.tran 20n 130.5u 0 200n uic
.meas tran cf_current  find i(Vcf) at=1.5u
.meas tran before_a_p  find v(outp) at=54.9u
.meas tran before_a_n  find v(outn) at=54.9u
.meas tran before_b_p  find v(outp) at=59.9u
.meas tran before_b_n  find v(outn) at=59.9u
.meas tran after_a_p   find v(outp) at=104.9u
.meas tran after_a_n   find v(outn) at=104.9u
.meas tran after_b_p   find v(outp) at=109.9u
.meas tran after_b_n   find v(outn) at=109.9u
.meas tran step_a_p    find v(outp) at=124.9u
.meas tran step_a_n    find v(outn) at=124.9u
.meas tran step_b_p    find v(outp) at=129.9u
.meas tran step_b_n    find v(outn) at=129.9u
.meas tran overload_error_pct  param='((step_a_p - step_a_n + step_b_p - step_b_n - before_a_p + before_a_n - before_b_p + before_b_n) / 2 / (vref * step * 1e-15 / (2 * abs(cf_current) * 1e-6)) - 1) * 100'
.meas tran overload_shift_ff   param='(after_a_p - after_a_n + after_b_p - after_b_n - before_a_p + before_a_n - before_b_p + before_b_n) / 2 * 2 * abs(cf_current) * 1e-6 / vref * 1e15'
.end
