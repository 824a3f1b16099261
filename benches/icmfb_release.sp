kaptrim input CM hold late release
* ----------------------------------------------------------------------------
* icmfb_release.sp  delay from the reset release to the hold's shorts
* ----------------------------------------------------------------------------
*
* Plain ngspice deck, not a signoff bench. Run it from the top of the clone
* after make netlists, beside a corner.spice with the corner's .lib includes,
* .temp and .param vdd, as in a channel run folder's run.sp:
*   SPICE_USERINIT_DIR=$PWD ngspice -b benches/icmfb_release.sp

.include corner.spice
.include build/xschem/kaptrim_bias.spice
.include build/xschem/kaptrim_pseudores_filter.spice
.include build/xschem/kaptrim_icmfb.spice

* supplies, inputs held at VCM, reset released at 5 us
Vdd     vdd    0  {vdd}
Vcm     vcm    0  0.8
Vin     in     0  0.8
Vrst    reset  0  PWL(0 {vdd} 5u {vdd} 5.002u 0)

Xbias   vbp vbpc vbnc vbni vbn vbt vdd 0            kaptrim_bias
Xicm    in in in in vcm vbt vbni vbpc reset vdd 0   kaptrim_icmfb

.tran 5n 15u
.meas tran t_release when v(reset)='vdd/2' fall=1
.meas tran t_shortb  when v(xicm.shortb)='vdd/2' rise=1
.meas tran t_short   when v(xicm.short)='vdd/2' fall=1
.meas tran release_delay_us param='1e6*(t_shortb - t_release)'
.meas tran short_skew_ns    param='1e9*(t_short - t_shortb)'
.end
