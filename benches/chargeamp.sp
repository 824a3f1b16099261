kaptrim charge amplifier step, gain and settling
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

* DAC at zero code, unit by unit, and the dummy, so that the MIM corner
* leaves the inputs as unequal as in the channel
Xu1    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu2    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu3    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu4    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu5    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu6    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu7    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu8    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu9    inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu10   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu11   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu12   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu13   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu14   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu15   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu16   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu17   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu18   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu19   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu20   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu21   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu22   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu23   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu24   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu25   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu26   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu27   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu28   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu29   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu30   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu31   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu32   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu33   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu34   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu35   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu36   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu37   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu38   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu39   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu40   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu41   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu42   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu43   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu44   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu45   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu46   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu47   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu48   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu49   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu50   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu51   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu52   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu53   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu54   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu55   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu56   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu57   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu58   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu59   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu60   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu61   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu62   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu63   inp    0    sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xdummy inn    0    kaptrim_dummy
Cwmem  inp    0    60f
Cwdum  inn    0    60f

* copy of the feedback capacitors, so that the step is judged against Cf at the corner
Xcfref pl1    cfq  pl1  cfq  kaptrim_feedback_caps
Vcfq   cfq    0    0

* amplifier and the demodulator and comparator load
Xamp   inp inn outp outn p1 p2 rst vcm vdd 0 kaptrim_chargeamp
Clp    outp   0    1.8p
Cln    outn   0    1.8p

.control
set num_threads=1
save v(vcm) v(outp) v(outn) v(inp) v(inn) i(Vdd) i(Vcfq) v(vdd) v(xamp.xcore.xicm.hold) v(vrefa)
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
meas tran set1_fall find vod at=66.5u
meas tran set1_rise find vod at=71.5u
let settle_1us_pct = 100 * max(abs(set1_fall - lvl_b) / step_fall, abs(set1_rise - lvl_c) / step_rise)
echo "settle_1us_pct = $&settle_1us_pct"

* input common mode after the edge at 70 us, against its end
meas tran vic_end find vic at=74.98u
meas tran vic_05 find vic at=70.5u
meas tran vic_10 find vic at=71u
meas tran vic_25 find vic at=72.5u
meas tran vic_pk max vic from=70u to=70.5u
let icm_05_mv = 1e3 * (vic_05 - vic_end)
let icm_10_mv = 1e3 * (vic_10 - vic_end)
let icm_25_mv = 1e3 * (vic_25 - vic_end)
let icm_pk_mv = 1e3 * (vic_pk - vic_end)
echo "icm_peak_mv = $&icm_pk_mv"
echo "icm_05us_mv = $&icm_05_mv"
echo "icm_1us_mv = $&icm_10_mv"
echo "icm_25us_mv = $&icm_25_mv"

* common modes and supply
meas tran out_cm_v avg voc from=60u to=70u
meas tran in_cm_pp_v pp vic from=60u to=70u
meas tran hold_v avg v(xamp.xcore.xicm.hold) from=60u to=70u
let pdd = -i(Vdd) * v(vdd)
meas tran idd_a avg i(Vdd) from=60u to=70u
meas tran pdd_w avg pdd from=60u to=70u
let idd_ua = -idd_a * 1e6
let power_mw = pdd_w * 1e3
echo "idd_ua = $&idd_ua"
echo "amp_power_mw = $&power_mw"
.endc
.end
