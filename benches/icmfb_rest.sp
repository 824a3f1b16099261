kaptrim input CM hold rest point
* ----------------------------------------------------------------------------
* icmfb_rest.sp  rest point of the input CM hold, clocks stopped
* ----------------------------------------------------------------------------
*
* Plain ngspice deck, not a signoff bench. It runs in a copy of a channel run
* folder, whose cells.spice holds the extracted core, beside a corner.spice
* with that run's corner lines (.lib includes, .temp and .param vdd):
*   SPICE_USERINIT_DIR=$PWD ngspice -b icmfb_rest.sp
* The reset is released and the phases are static, so the operating point is
* where the hold and the inputs come to rest once every edge has settled and
* the servo has caught up. The switched-capacitor CMFB has no DC path in a
* static phase, so an ideal CM loop holds the outputs' CM at VCM, as in the
* loop bench.

.include corner.spice
.include cells.spice
.param vref=1.2
* Junction gmin of 10 fS: the loop bench's 10 pS drains the teraohm filter
* nodes and the inputs and moves them by hundreds of mV. Check the log for a
* transient operating point, which is no answer. Started instead from a
* 1 ms pseudo-transient (optran 0 0 0 100n 1m 0 before op), with the reset
* released through the supply ramp, it finds the hold latched low.
.option gmin=1e-14

* supplies, static phases, reset released
Vdd      vdd   0  {vdd}
Vref     vref  0  {vref}
Vph      ph    0  {vdd}
Vphb     phb   0  0
Vp1      p1    0  {vdd}
Vp2      p2    0  0
Vrst     amp_reset 0 0
Vsign    sign  0  0
Vcode0   code0 0  0
Vcode1   code1 0  0
Vcode2   code2 0  {vdd}
Vcode3   code3 0  0
Vcode4   code4 0  {vdd}
Vcode5   code5 0  {vdd}

* channel around the core, as in the channel bench
Xdac    ph phb sign code0 code1 code2 code3 code4 code5 inp vref vdd 0 kaptrim_dac
Xdummy  inn 0                                                  kaptrim_dummy
Xvcm    vref vcm 0                                             kaptrim_vcm
Xbias   vbp vbpc vbnc vbni vbn vbt vdd 0                       kaptrim_bias
Xcore   vdd 0 vref ph phb p1 p2 amp_reset vcm vbp vbpc vbnc vbni vbn vbt
+       inp inn aoutp aoutn cmfb outp outn plate1 plate2       kaptrim_core
C1       plate1 inp  5p
C2       plate2 inp  5p

* ideal output CM loop for the operating point
Ecm      cmref 0 value = {v(vbn) + 1000*((v(aoutp)+v(aoutn))/2 - v(vcm))}
Rcmdc    cmref cmfb 1e10

.nodeset v(inp)=0.8 v(inn)=0.8 v(aoutp)=0.8 v(aoutn)=0.8 v(vcm)=0.8
+        v(xcore.xamp_xicm_hold)=0.8 v(xcore.xamp_xicm_servo)=0.8 v(xcore.xamp_xicm_quiet)=0.8

.control
set num_threads=1
op
let in_cm = (v(inp)+v(inn))/2
let out_cm = (v(aoutp)+v(aoutn))/2
let hold = v(xcore.xamp_xicm_hold)
let servo = v(xcore.xamp_xicm_servo)
let quiet = v(xcore.xamp_xicm_quiet)
let vcm_v = v(vcm)
let shortb = v(xcore.xamp_xicm_shortb)
* headroom of the hold's cascodes at HOLD
let n_vds = v(xcore.xamp_xicm_hold) - v(xcore.xamp_xicm_sense)
let p_vsd = v(xcore.xamp_xicm_holdtop) - v(xcore.xamp_xicm_hold)
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&vcm_v"
echo "hold_v = $&hold"
echo "servo_v = $&servo"
echo "quiet_v = $&quiet"
echo "shortb_v = $&shortb"
echo "hold_n_cascode_vds_v = $&n_vds"
echo "hold_p_cascode_vsd_v = $&p_vsd"
.endc
.end
