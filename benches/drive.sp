kaptrim plate drivers into the sensor arms
* ----------------------------------------------------------------------
* drive.sp  plate driver settling and output resistance
* ----------------------------------------------------------------------

.param vdd=1.8 vref=1.2
.csparam vdd={vdd}
.csparam vref={vref}

* supplies
Vdd    supply 0 {vdd}
Vrefs  vrefs  0 {vref}
Rref   vrefs  vref_pin 10

* phases from the clock generator, 100 kHz CLK through 1 kOhm
Vclk   clks   0 PULSE(0 {vdd} 1u 10n 10n 4.99u 10u)
Rclk   clks   clk 1k
Xclock clk strobe trim_clk ph phb p1 p2 supply 0 kaptrim_clockgen
Ctrim  trim_clk 0 5f

* plates into the two 5 pF arms
Xdrive ph phb vref_pin plate1 plate2 supply 0 kaptrim_drive
Carm1  plate1 membrane 5p
Carm2  plate2 membrane 5p
Vmem   membrane 0 0.8

* static copy for output resistance, 100 uA out of the high plate and into the low plate
Vrefq  vrefq  0 {vref}
Vhi    qhi    0 {vdd}
Xq     qhi 0 vrefq qplate1 qplate2 supply 0 kaptrim_drive
Iout1  qplate1 0 100u
Iout2  0 qplate2 100u

.save v(clk) v(ph) v(phb) v(plate1) v(plate2) v(vref_pin) v(qplate1) v(qplate2)

.control
tran 0.1n 22u 0 1n
let half = 0.5 * vdd
let band = 1e-3 * vref
let top  = vref - band

* PH rises at 11 us and falls at 16 us
meas tran ph_r   when v(ph)=half rise=1 td=10u
meas tran ph_f   when v(ph)=half fall=1 td=15u
meas tran p1_hi  when v(plate1)=top  cross=last from=10u to=15u
meas tran p2_lo  when v(plate2)=band cross=last from=10u to=15u
meas tran vr_hi  when v(vref_pin)=top    cross=last from=10u to=15u
meas tran p1_lo  when v(plate1)=band cross=last from=15u to=20u
meas tran p2_hi  when v(plate2)=top  cross=last from=15u to=20u
meas tran vr_hi2 when v(vref_pin)=top    cross=last from=15u to=20u
let settle_r = max(max(p1_hi, p2_lo), vr_hi) - ph_r
let settle_f = max(max(p1_lo, p2_hi), vr_hi2) - ph_f
let plate_settle_ns = max(settle_r, settle_f) * 1e9

meas tran q1 find v(qplate1) at=21u
meas tran q2 find v(qplate2) at=21u
let rout_p = (vref - q1) / 100u
let rout_n = q2 / 100u
let drive_rout_ohm = max(rout_p, rout_n)

echo "plate_settle_ns = $&plate_settle_ns"
echo "drive_rout_pmos_ohm = $&rout_p"
echo "drive_rout_nmos_ohm = $&rout_n"
echo "drive_rout_ohm = $&drive_rout_ohm"
.endc
.end
