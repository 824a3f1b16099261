kaptrim OTA DC gain over the output swing
* ----------------------------------------------------------------------------
* ota_gain.sp  open-loop DC gain of kaptrim_ota over the settled swing
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

* ----------------------------------------------------------------------------
* OTA with its bias, output CM held by a bench servo
* ----------------------------------------------------------------------------

Vdd      vdd 0  {vdd}
Xbias    vbp vbpc vbnc vbni vbn vbt vdd 0                    kaptrim_bias
Xota     inp inn outp outn cmfb vbp vbpc vbnc vbni vbt gpn gpn gnn gnn vdd 0 kaptrim_ota
Ecm      cmfb 0  value = {v(vbn) + 20*((v(outp) + v(outn))/2 - 2*vref/3)}
Cload_p  outp 0  1.8p
Cload_n  outn 0  1.8p

* wire loads, estimated; the OTA leaf carries none, because the extracted
* core will give them
Cw_foldn xota.foldn 0  15f
Cw_foldp xota.foldp 0  15f
Cw_outn  outn       0  20f
Cw_outp  outp       0  20f

* differential input about the 0.8 V common mode, set by a servo that holds
* the output at the swept target; with over 100 dB of gain an open sweep of
* the input leaves only a few points in the linear range
Vtarget  target 0  0
Eservo   vid 0  value = {1e3*(v(target) - v(outp) + v(outn))}
Einp     inp 0  value = {2*vref/3 + v(vid)/2}
Einn     inn 0  value = {2*vref/3 - v(vid)/2}

* ----------------------------------------------------------------------------
* Gain at the centre and at the edges of the settled swing
* ----------------------------------------------------------------------------

* The swing is 0.40 V a side: 0.33 V of settled full scale (+-160 fF at
* cap_low, the trim residual's centre offset included) and 0.07 V of output
* CM offset. The output CM sits up to 53 mV above VCM in one phase at fs_hot
* in the channel, with 15 mV added for the corners not run there.
.control
set num_threads=1

* three short sweeps about the points read, each wide enough that deriv's
* fit is centred on its point
dc Vtarget -0.02 0.02 0.005
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod) / deriv(v(vid)))
meas dc gain_centre_db  find gain_db when vod=0
set gain_centre = "$&gain_centre_db"

dc Vtarget 0.78 0.82 0.005
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod) / deriv(v(vid)))
meas dc gain_high_db    find gain_db when vod=0.8
set gain_high = "$&gain_high_db"

dc Vtarget -0.82 -0.78 0.005
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod) / deriv(v(vid)))
meas dc gain_low_db     find gain_db when vod=-0.8

let ota_gain_min_db = min($gain_centre, min($gain_high, gain_low_db))
echo "ota_gain_min_db = $&ota_gain_min_db"
.endc
.end
