* chargeamp.sp  transient function of the charge amplifier
* ----------------------------------------------------------------------------
* chargeamp.sp  transient function of the charge amplifier
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2
.param period=10u half=5u

.include $ROOT/spice/kaptrim_chargeamp.spice

* supplies
Vdd    vdd    0    {vdd}
Vref   vrefs  0    {vref}
Rref   vrefs  vrefa 10
Vcm    vcms   0    {2*vref/3}
Rcm    vcms   vcm  130k
Xcmdec vcm    0    sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1 m=1

* clocks, P1 in the half period after a rising plate edge
Vp1    p1s    0    pulse(0 {vdd} 10n 10n 10n {half-30n} {period})
Rp1    p1s    p1   1k
Vp2    p2s    0    pulse(0 {vdd} {half+10n} 10n 10n {half-30n} {period})
Rp2    p2s    p2   1k
Vrst   rsts   0    pwl(0 {vdd} 44.97u {vdd} 44.98u 0)
Rrst   rsts   rst  1k

* sensor arms driven in antiphase through 200 Ohm
Bpl1   pl1s   0    v = v(vrefa) * (v(drive) > 0.5 ? 1 : 0)
Bpl2   pl2s   0    v = v(vrefa) * (v(drive) > 0.5 ? 0 : 1)
Vdrive drive  0    pulse(0 1 0 2n 2n {half-2n} {period})
Rpl1   pl1s   pl1  200
Rpl2   pl2s   pl2  200
C1     pl1    inp  {5p + 40f}
C2     pl2    inp  {5p - 40f}

* DAC at zero code and the dummy
Xdac   inp    0    sky130_fd_pr__cap_mim_m3_1 W=35.35 L=35.35 MF=1 m=1
Xrep   inn    0    sky130_fd_pr__cap_mim_m3_1 W=35.35 L=35.35 MF=1 m=1
Xdum   inn    0    sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1

* copy of the feedback capacitors, so that the step is judged against Cf at the corner
Xcfref pl1    cfq  pl1  cfq  kaptrim_feedback_caps
Vcfq   cfq    0    0

* amplifier and the demodulator and comparator load
Xamp   inp inn outp outn p1 p2 rst vcm vdd 0 kaptrim_chargeamp
Clp    outp   0    1.8p
Cln    outn   0    1.8p

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(Vdd) i(Vcfq) v(vdd) v(xamp.xicm.hold) v(vrefa)
tran 2n 76u 0 5n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2
let vic = (v(inp) + v(inn))/2

* settled levels at the ends of the half periods around the edges at 65 and 70 us
meas tran lvl_a find vod at=64.98u
meas tran lvl_b find vod at=69.98u
meas tran lvl_c find vod at=74.98u
meas tran vref_v avg v(vrefa) from=60u to=70u
let step_fall = lvl_a - lvl_b
let step_rise = lvl_c - lvl_b
meas tran qcf integ i(Vcfq) from=64.9u to=65.9u
let cf_f = abs(qcf) / vref_v / 2
let ideal = vref_v * 80f / cf_f
echo "cf_ff = $&cf_f"

let gain_error_pct = 100 * ((step_fall + step_rise)/2 / ideal - 1)
echo "step_v = $&step_fall"
echo "step_rise_v = $&step_rise"
echo "ideal_step_v = $&ideal"
echo "gain_error_pct = $&gain_error_pct"

* settling 2.5 us after the edges
meas tran set_fall find vod at=67.5u
meas tran set_rise find vod at=72.5u
let settle_fall_pct = 100 * abs(set_fall - lvl_b) / step_fall
let settle_rise_pct = 100 * abs(set_rise - lvl_c) / step_rise
let settle_pct = max(settle_fall_pct, settle_rise_pct)
echo "settle_error_pct = $&settle_pct"

* common modes and supply
meas tran out_cm_v avg voc from=60u to=70u
meas tran in_cm_pp_v pp vic from=60u to=70u
meas tran hold_v avg v(xamp.xicm.hold) from=60u to=70u
let pdd = -i(Vdd) * v(vdd)
meas tran idd_a avg i(Vdd) from=60u to=70u
meas tran pdd_w avg pdd from=60u to=70u
let idd_ua = -idd_a * 1e6
let power_mw = pdd_w * 1e3
echo "idd_ua = $&idd_ua"
echo "amp_power_mw = $&power_mw"
.endc
.end
