kaptrim offset: equal arms, DAC at code zero
* ----------------------------------------------------------------------------
* offset.sp  input-referred offset after demodulation
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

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

* released as the logic would, 20 ns after a falling CLK edge; with equal
* arms the feedback pseudo-resistors carry no signal, so two periods of
* reset after power-up move the offset by less than 0.001 fF against four
* (design note 38)
Vreset   amp_reset 0  PWL(0 0 0.5u {vdd} 20.02u {vdd} 20.03u 0)

* ----------------------------------------------------------------------------
* Sensor with equal arms, channel and loads
* ----------------------------------------------------------------------------

C1       plate1 membrane  5p
C2       plate2 membrane  5p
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

* Samples sit 100 ns ahead of the CLK edges, before the strobe and the drive
* edge, a period and a half after the release; two periods later the
* offset reads less than 0.007 fF apart, against a limit of 2 fF (note 38).
.save v(outp) v(outn) i(Vcf)
* KLU and a charge tolerance of 0.1 fC (design notes 28 and 29); steps of
* up to 100 ns, integrated by Gear, which does not ring from step to step
* at the longer steps as the trapezoidal rule does (design note 38)
.options klu chgtol=1e-13 method=gear
.tran 20n 40.5u 0 100n uic
.meas tran cf_current find i(Vcf) at=1.5u
.meas tran outp_a     find v(outp) at=34.9u
.meas tran outn_a     find v(outn) at=34.9u
.meas tran outp_b     find v(outp) at=39.9u
.meas tran outn_b     find v(outn) at=39.9u
.meas tran offset_mv  param='(outp_a - outn_a + outp_b - outn_b) / 2 * 1000'
.meas tran offset_ff  param='(outp_a - outn_a + outp_b - outn_b) / 2 * 2 * abs(cf_current) * 1e-6 / vref * 1e15'
.end
