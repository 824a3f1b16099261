kaptrim amplifier loop gains and phase margins
* ----------------------------------------------------------------------------
* loop.sp  phase margins of the charge amplifier loops
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

* Junction gmin of 10 pS: at the default 1 pS Newton fails at ss_cold with the
* 78-pair feedback chains and ngspice falls back to a transient operating
* point that has not settled.
.option gmin=1e-11

* supplies and static phase
Vdd    vdd   0 {vdd}
Vref   plate 0 {vref}
Vcm    vcms  0 {2*vref/3}
Rcm    vcms  vcm 130k
Ccm    vcm   0 4p
Vp1    p1    0 {vdd}
Vp2    p2    0 0
Vrst   rst   0 0

* sensor and DAC units on INP, the dummy on INN, so that the MIM corner
* leaves the inputs as unequal as in the channel
Cs1    inp   plate 5p
Cs2    inp   0     5p
Xu1    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu2    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu3    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu4    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu5    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu6    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu7    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu8    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu9    inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu10   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu11   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu12   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu13   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu14   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu15   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu16   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu17   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu18   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu19   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu20   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu21   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu22   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu23   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu24   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu25   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu26   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu27   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu28   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu29   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu30   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu31   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu32   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu33   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu34   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu35   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu36   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu37   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu38   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu39   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu40   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu41   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu42   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu43   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu44   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu45   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu46   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu47   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu48   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu49   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu50   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu51   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu52   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu53   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu54   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu55   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu56   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu57   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu58   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu59   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu60   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu61   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu62   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xu63   inp   0     sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1 m=1
Xdummy inn   0     kaptrim_dummy
Cwmem  inp   0     60f
Cwdum  inn   0     60f
* wiring across each Cf, taken from the extracted core
Cwcfp  inp   outn  18f
Cwcfn  inn   outp  18f
Clp    outp  0 1.8p
Cln    outn  0 1.8p

* wire loads of the core's leaves, estimated; the leaves carry none, because
* the extracted core will give them
Cwfn   xota.foldn  0 15f
Cwfp   xota.foldp  0 15f
Cwon   outna       0 20f
Cwop   outpa       0 20f
Cwcm   cmfb        0 5f
Cwhold xicm.hold   0 10f
Cwe1   xresp.enb   0 1f
Cwe2   xresn.enb   0 1f
Cwe3   xcmfb.x1.enb 0 1f
Cwe4   xcmfb.x2.enb 0 1f
Cwe5   xcmfb.x3.enb 0 1f
Cwe6   xcmfb.x4.enb 0 1f
Cwe7   xcmfb.x5.enb 0 1f
Cwe8   xcmfb.x6.enb 0 1f
Cwe9   xcmfb.x7.enb 0 1f
Cwe10  xcmfb.x8.enb 0 1f
Cwe11  xcmfb.x9.enb 0 1f
Cwe12  xcmfb.x10.enb 0 1f
Cwe13  xcmfb.x11.enb 0 1f
Cwe14  xcmfb.x12.enb 0 1f
Cwe15  xcmfb.x13.enb 0 1f
Cwe16  xcmfb.x14.enb 0 1f
Cwe17  xcmfb.x15.enb 0 1f
Cwe18  xcmfb.x16.enb 0 1f

* charge amplifier, opened at the OTA outputs, at the hold's sense gates and
* at one booster of each kind
Xbias  vbp vbpc vbnc vbni vbn vbt vdd 0                  kaptrim_bias
Xota   inp inn outpa outna cmfb vbp vbpc vbnc vbni vbt gpn cgpn gnn cgnn vdd 0 kaptrim_ota
Xcf    inp outn inn outp                                 kaptrim_feedback_caps
Xrp    inp outn                                          kaptrim_pseudores
Xrn    inn outp                                          kaptrim_pseudores
Xresp  inp outn rst vdd 0                                kaptrim_switch
Xresn  inn outp rst vdd 0                                kaptrim_switch
Xcmfb  outp outn vcm vbn cmfb p1 p2 vdd 0                kaptrim_cmfb
Xicm   senp senn inp inn vcm vbt vbni vbpc rst vdd 0 kaptrim_icmfb

* probes, voltage in series and current into the far side
Vbp    outpa outp dc 0 ac 0
Vbn    outna outn dc 0 ac 0
Ibp    0 outp dc 0 ac 0
Ibn    0 outn dc 0 ac 0
Vsp    inp   senp dc 0 ac 0
Vsn    inn   senn dc 0 ac 0
Isp    0 senp dc 0 ac 0
Isn    0 senn dc 0 ac 0
Vgp    gpn   cgpn dc 0 ac 0
Vgn    gnn   cgnn dc 0 ac 0
Igp    0 cgpn dc 0 ac 0
Ign    0 cgnn dc 0 ac 0

* DC operating point only: the switched-capacitor CMFB and the pseudo-resistors leave
* these nodes without a DC path, so weak bench elements set them and fall out above 1 Hz
Rdcp   inp outn 1e9
Rdcn   inn outp 1e9
Ecm    cmref 0 value = {v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcm))}
Rcmdc  cmref cmfb 1e10

* Start from the noise bench's guess. Without it the operating point at
* ss_cold fell back to a transient one for some OTA sizes, because Newton
* does not settle the pseudo-resistor chains.
.nodeset v(inp)=0.8 v(inn)=0.8 v(outp)=0.8 v(outn)=0.8 v(vcm)=0.8
+        v(xicm.hold)=0.8 v(xicm.servo)=0.8

.control
set num_threads=1
save all
op
let vout_cm = (v(outp)+v(outn))/2
let vin_cm = (v(inp)+v(inn))/2
let hold_v = v(xicm.hold)
echo "out_cm_v = $&vout_cm"
echo "in_cm_v = $&vin_cm"
echo "hold_v = $&hold_v"

* differential mode
alter @Vbp[acmag] = 1
alter @Vbn[acmag] = -1
ac dec 20 100 1g
alter @Vbp[acmag] = 0
alter @Vbn[acmag] = 0
alter @Ibp[acmag] = 1
alter @Ibn[acmag] = -1
ac dec 20 100 1g
alter @Ibp[acmag] = 0
alter @Ibn[acmag] = 0

* output common mode
alter @Vbp[acmag] = 1
alter @Vbn[acmag] = 1
ac dec 20 100 1g
alter @Vbp[acmag] = 0
alter @Vbn[acmag] = 0
alter @Ibp[acmag] = 1
alter @Ibn[acmag] = 1
ac dec 20 100 1g
alter @Ibp[acmag] = 0
alter @Ibn[acmag] = 0

* input common mode
alter @Vsp[acmag] = 1
alter @Vsn[acmag] = 1
ac dec 20 100 1g
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0
alter @Isp[acmag] = 1
alter @Isn[acmag] = 1
ac dec 20 100 1g
alter @Isp[acmag] = 0
alter @Isn[acmag] = 0

* cascode boosters, PMOS and NMOS side
alter @Vgp[acmag] = 1
ac dec 20 100 1g
alter @Vgp[acmag] = 0
alter @Igp[acmag] = 1
ac dec 20 100 1g
alter @Igp[acmag] = 0
alter @Vgn[acmag] = 1
ac dec 20 100 1g
alter @Vgn[acmag] = 0
alter @Ign[acmag] = 1
ac dec 20 100 1g
alter @Ign[acmag] = 0

* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2), with Ti = -Id/(Id + k) from the
* current Id that the injection of k units drives back into the loop
define middlebrook(tv, ti) (tv*ti - 1) / (tv + ti + 2)
define current_ratio(id, k) -id / (id + k)
define margin(t) 180 + 180/pi*cph(t)
let tdiff = middlebrook(-(ac1.v(outpa) - ac1.v(outna)) / (ac1.v(outp) - ac1.v(outn)), current_ratio(ac2.i(Vbp) - ac2.i(Vbn), 2))
let tocm = middlebrook(-(ac3.v(outpa) + ac3.v(outna)) / (ac3.v(outp) + ac3.v(outn)), current_ratio(ac4.i(Vbp) + ac4.i(Vbn), 2))
let ticm = middlebrook(-(ac5.v(inp) + ac5.v(inn)) / (ac5.v(senp) + ac5.v(senn)), current_ratio(ac6.i(Vsp) + ac6.i(Vsn), 2))
let tbp = middlebrook(-ac7.v(gpn) / ac7.v(cgpn), current_ratio(ac8.i(Vgp), 1))
let tbn = middlebrook(-ac9.v(gnn) / ac9.v(cgnn), current_ratio(ac10.i(Vgn), 1))

let mag_diff = mag(tdiff)
let mag_ocm = mag(tocm)
let mag_icm = mag(ticm)
let mag_bp = mag(tbp)
let mag_bn = mag(tbn)
let ph_diff = margin(tdiff)
let ph_ocm = margin(tocm)
let ph_icm = margin(ticm)
let ph_bp = margin(tbp)
let ph_bn = margin(tbn)
let lf_icm = mag_icm[20]
let icm_10k = mag_icm[40]
let lf_diff = db(mag_diff[20])

meas ac ugf_diff_hz when mag_diff=1 fall=last
meas ac ugf_ocm_hz when mag_ocm=1 fall=last
meas ac ugf_icm_hz when mag_icm=1 fall=last
meas ac pm_diff_deg find ph_diff at=ugf_diff_hz
meas ac pm_ocm_deg find ph_ocm at=ugf_ocm_hz
meas ac pm_icm_deg find ph_icm at=ugf_icm_hz
meas ac ugf_boost_p_hz when mag_bp=1 fall=last
meas ac ugf_boost_n_hz when mag_bn=1 fall=last
meas ac pm_boost_p_deg find ph_bp at=ugf_boost_p_hz
meas ac pm_boost_n_deg find ph_bn at=ugf_boost_n_hz
let pm = min(min(min(pm_diff_deg, pm_ocm_deg), pm_icm_deg), min(pm_boost_p_deg, pm_boost_n_deg))
echo "pm_deg = $&pm"
echo "icm_loop_gain_1k = $&lf_icm"
echo "icm_loop_gain_10k = $&icm_10k"
echo "diff_loop_gain_1k_db = $&lf_diff"
.endc
.end
