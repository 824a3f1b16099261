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
Vreset   amp_reset 0  PWL(0 0 0.5u {vdd} 30.02u {vdd} 30.03u 0)

* ----------------------------------------------------------------------------
* Sensor at zero baseline with the overload, then +80 fF
* ----------------------------------------------------------------------------

* v(sig) in fF: zero, the overload for three periods, zero, then the step,
* each change made mid-phase over 0.5 us
Vsig     sig 0  PWL(0 0 52.5u 0 53u {overload*1e15} 82.5u {overload*1e15} 83u 0 102.5u 0 103u {step})
Xsensor  plate1 plate2 membrane sig  kaptrim_bench_sensor baseline=0

Xchan    vdd 0 vref clk plate1 plate2 membrane outp outn
+        low low low low low low low amp_reset trim_clk decide  kaptrim_channel
Cload_p  outp 0 1p
Cload_n  outn 0 1p
Ctrim    trim_clk 0 5f

* Cf's design value at this corner, from the reference driven by a 1 V/us ramp
Vcf      cf_drive 0  PWL(0 0 1u 0 2u 1)
Xcfref   cf_drive  kaptrim_bench_cf_reference

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Samples sit 100 ns ahead of the CLK edges: before the overload, after it
* at zero, and with the step two periods after it was applied.
.save v(outp) v(outn) i(Vcf)
* KLU and a charge tolerance of 0.1 fC (design notes 28 and 29)
.options klu chgtol=1e-13
.tran 20n 120.5u 0 100n uic
.meas tran cf_charge  integ i(Vcf) from=0.9u to=2.1u
.meas tran before_a   find v(outp,outn) at=44.9u
.meas tran before_b   find v(outp,outn) at=49.9u
.meas tran after_a    find v(outp,outn) at=94.9u
.meas tran after_b    find v(outp,outn) at=99.9u
.meas tran step_a     find v(outp,outn) at=114.9u
.meas tran step_b     find v(outp,outn) at=119.9u
.meas tran overload_error_pct  param='((step_a + step_b - before_a - before_b) / 2 / (vref * step * 1e-15 / (2 * abs(cf_charge))) - 1) * 100'
.meas tran overload_shift_ff   param='(after_a + after_b - before_a - before_b) / 2 * 2 * abs(cf_charge) / vref * 1e15'
.end
