kaptrim release: stored code released with pressure applied
* ----------------------------------------------------------------------------
* release.sp  first periods after a reset release under signal
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2 signal=160f

.include $ROOT/spice/kaptrim_channel.spice
.include $ROOT/benches/bench_parts.spice

* ----------------------------------------------------------------------------
* Supplies, clock and static trim inputs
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
* Sensor with the signal already applied, channel and loads
* ----------------------------------------------------------------------------

C1       plate1 membrane  {5p + signal/2}
C2       plate2 membrane  {5p - signal/2}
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

* The output is read at the ends of the second period after the release,
* 100 ns ahead of the CLK edges; two periods later it reads up to 0.12
* points of gain error better at the hot corners (design note 38).
.save v(outp) v(outn) v(xchan.aoutp) v(xchan.aoutn) v(xchan.vcm) i(Vcf)
* KLU and a charge tolerance of 0.1 fC (design notes 28 and 29); steps of
* up to 100 ns, integrated by Gear, which does not ring from step to step
* at the longer steps as the trapezoidal rule does (design note 38)
.options klu chgtol=1e-13 method=gear
.tran 20n 60.5u 0 100n uic
.meas tran cf_current  find i(Vcf) at=1.5u
.meas tran outp_a      find v(outp) at=54.9u
.meas tran outn_a      find v(outn) at=54.9u
.meas tran outp_b      find v(outp) at=59.9u
.meas tran outn_b      find v(outn) at=59.9u
.meas tran high_p      max v(xchan.aoutp) from=40.1u to=60u
.meas tran low_p       min v(xchan.aoutp) from=40.1u to=60u
.meas tran high_n      max v(xchan.aoutn) from=40.1u to=60u
.meas tran low_n       min v(xchan.aoutn) from=40.1u to=60u
.meas tran vcm_level   find v(xchan.vcm) at=59.9u
.meas tran release_out_v      param='(outp_a - outn_a + outp_b - outn_b) / 2'
.meas tran release_error_pct  param='((outp_a - outn_a + outp_b - outn_b) / 2 / (vref * signal / (2 * abs(cf_current) * 1e-6)) - 1) * 100'
.meas tran release_excursion_v param='max(max(high_p - vcm_level, vcm_level - low_p), max(high_n - vcm_level, vcm_level - low_n))'
.end
