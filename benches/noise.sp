kaptrim noise: amplifier with sensor, DAC and dummy in one chopper phase
* ----------------------------------------------------------------------------
* noise.sp  output noise at the odd harmonics of the chopper
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

* Junction gmin of 10 pS: at the default 1 pS Newton fails at ss_cold with the
* 78-pair feedback chains and ngspice falls back to a transient operating
* point that has not settled.
.option gmin=1e-11

.include $ROOT/spice/kaptrim_amplifier.spice

* ----------------------------------------------------------------------------
* Supplies and static phase
* ----------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vref     vref_src 0  {vref}
Rref     vref_src vref 10
Vph      ph   0  {vdd}
Vphb     phb  0  0
Vp1      p1   0  {vdd}
Vp2      p2   0  0
Vreset   amp_reset 0  0
Vlow     low  0  0

* ----------------------------------------------------------------------------
* Sensor, DAC and dummy
* ----------------------------------------------------------------------------

Xdrive   ph phb vref plate1 plate2 vdd 0                               kaptrim_drive
Vinject  plate1 plate1_arm  DC 0 AC 1
C1       plate1_arm membrane  5p
C2       plate2     membrane  5p
Xdac     ph phb low low low low low low low membrane vref vdd 0        kaptrim_dac
Xdummy   dummy 0                                                       kaptrim_dummy
Xvcm     vref vcm 0                                                    kaptrim_vcm

* ----------------------------------------------------------------------------
* Amplifier, demodulator and loads
* ----------------------------------------------------------------------------

Xbias    vbp vbpc vbnc vbni vbn vbt vdd 0                              kaptrim_bias
Xamp     membrane dummy aoutp aoutn cmfb vbp vbpc vbnc vbni vbt amp_reset vcm vdd 0 kaptrim_amplifier
Xcmfb    aoutp aoutn vcm vbn cmfb p1 p2 vdd 0                          kaptrim_cmfb
Xdemod   aoutp aoutn outp outn p1 p2 vdd 0                             kaptrim_demod
Cload_p  outp 0 1p
Cload_n  outn 0 1p

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------

* The core's leaves carry no wire loads, because the extracted core will give
* them, so the estimates are placed here on the leaves' nodes.
Cw_foldn     xamp.xota.foldn   0  15f
Cw_foldp     xamp.xota.foldp   0  15f
Cw_aoutn     aoutn             0  20f
Cw_aoutp     aoutp             0  20f
Cw_cmfb      cmfb              0  5f
Cw_hold      xamp.xicm.hold    0  10f
Cw_outp      outp              0  15f
Cw_outn      outn              0  15f
Cw_enb_rp    xamp.xresp.enb    0  1f
Cw_enb_rn    xamp.xresn.enb    0  1f
Cw_enb_c1    xcmfb.x1.enb      0  1f
Cw_enb_c2    xcmfb.x2.enb      0  1f
Cw_enb_c3    xcmfb.x3.enb      0  1f
Cw_enb_c4    xcmfb.x4.enb      0  1f
Cw_enb_c5    xcmfb.x5.enb      0  1f
Cw_enb_c6    xcmfb.x6.enb      0  1f
Cw_enb_c7    xcmfb.x7.enb      0  1f
Cw_enb_c8    xcmfb.x8.enb      0  1f
Cw_enb_c9    xcmfb.x9.enb      0  1f
Cw_enb_c10   xcmfb.x10.enb     0  1f
Cw_enb_c11   xcmfb.x11.enb     0  1f
Cw_enb_c12   xcmfb.x12.enb     0  1f
Cw_enb_c13   xcmfb.x13.enb     0  1f
Cw_enb_c14   xcmfb.x14.enb     0  1f
Cw_enb_c15   xcmfb.x15.enb     0  1f
Cw_enb_c16   xcmfb.x16.enb     0  1f
Cw_enb_d1    xdemod.x1.enb     0  1f
Cw_enb_d2    xdemod.x2.enb     0  1f
Cw_enb_d3    xdemod.x3.enb     0  1f
Cw_enb_d4    xdemod.x4.enb     0  1f

* wiring across each Cf, taken from the extracted core
Cw_cf_p      membrane aoutn    18f
Cw_cf_n      dummy    aoutp    18f

* outside the core, as in the channel
Cw_membrane  membrane          0  60f
Cw_dummy     dummy             0  60f
Cw_plate1    plate1            0  150f
Cw_plate2    plate2            0  150f

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* The switched-capacitor CMFB and the pseudo-resistors leave no DC path, so
* noiseless bench elements set the operating point. Each is slower than 1 kHz
* and leaves the odd harmonics of 100 kHz untouched. The 1 GOhm resistors
* outweigh the default gmin of the junctions, which must stay at 1 pS: with a
* lower gmin the operating point failed at ss_cold and fell back to a
* transient one that was not the circuit's.
Rdc_p    membrane aoutn  1e9  noisy=0
Rdc_n    dummy    aoutp  1e9  noisy=0
Ecm      cm_servo 0  value = {v(vbn) + 10*((v(aoutp) + v(aoutn))/2 - v(vcm))}
Rcm      cm_servo cmfb  1e10  noisy=0
.nodeset v(membrane)=0.8 v(dummy)=0.8 v(aoutp)=0.8 v(aoutn)=0.8 v(vcm)=0.8
+        v(xamp.xicm.hold)=0.8 v(xamp.xicm.servo)=0.8

* The 100 points fall exactly on the odd harmonics 0.1, 0.3 ... 19.9 MHz.
.control
set num_threads=1
ac lin 1 100k 100k
let charge_gain = mag(v(outp, outn)) / 5p
wrdata noise_gain.dat charge_gain
noise v(outp, outn) Vinject lin 100 100k 19.9meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
