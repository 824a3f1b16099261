kaptrim clock generator event order
* ----------------------------------------------------------------------
* clockgen.sp  event order of the clock generator under load
* ----------------------------------------------------------------------

.param vdd=1.8 vref=1.2
.csparam vdd={vdd}
.csparam vref={vref}

* supplies, the clock generator on its own source
Vddc   vddc   0 {vdd}
Vddl   vddl   0 {vdd}
Vrefs  vrefs  0 {vref}
Rref   vrefs  vref_pin 10

* 100 kHz clock through 1 kOhm with 10 ns edges
Vclk   clks   0 PULSE(0 {vdd} 1u 10n 10n 4.99u 10u)
Rclk   clks   clk 1k

Xclock clk strobe trim_clk ph phb p1 p2 vddc 0 kaptrim_clockgen

* comparator clock
Vcmp   cmp_in 0 0.8
Xcmp   cmp_in cmp_in strobe decide vddl 0 kaptrim_comparator

* trim logic bridge
Ctrim  trim_clk 0 5f

* plate drivers into the sensor arms
Xdrive ph phb vref_pin plate1 plate2 vddl 0 kaptrim_drive
Carm1  plate1 membrane 5p
Carm2  plate2 membrane 5p
Vmem   membrane 0 0.8

* DAC at full code, following PHB
Vsign  sign   0 0
Vcode  code   0 {vdd}
Xdac   ph phb sign code code code code code code membrane vref_pin vddl 0 kaptrim_dac

* demodulator and CMFB switches
Vdin   din    0 0.8
Xdemod din din dout1 dout2 p1 p2 vddl 0 kaptrim_demod
Cdout1 dout1  0 1p
Cdout2 dout2  0 1p
Xcm1   din cm1 p1 vddl 0 kaptrim_switch
Xcm2   din cm2 p1 vddl 0 kaptrim_switch
Xcm3   din cm1 p2 vddl 0 kaptrim_switch
Xcm4   din cm2 p2 vddl 0 kaptrim_switch
Ccm1   cm1 0 100f
Ccm2   cm2 0 100f

.save v(clk) v(strobe) v(trim_clk) v(ph) v(phb) v(p1) v(p2) v(plate1) v(plate2) v(xdac.bottom5) i(Vddc)

.control
tran 0.2n 32u 0 2n
let half  = 0.5 * vdd
let low   = 0.1 * vdd
let plate = 0.5 * vref

* rising edge at 11 us, falling edge at 16 us
meas tran clk_r    when v(clk)=half      rise=1 td=10u
meas tran clk_f    when v(clk)=half      fall=1 td=15u
meas tran strobe_r when v(strobe)=half   rise=1 td=10u
meas tran trim_r   when v(trim_clk)=half rise=1 td=10u
meas tran trim_f   when v(trim_clk)=half fall=1 td=15u
meas tran ph_r     when v(ph)=half       rise=1 td=10u
meas tran ph_f     when v(ph)=half       fall=1 td=15u
meas tran phb_f    when v(phb)=half      fall=1 td=10u
meas tran phb_r    when v(phb)=half      rise=1 td=15u
meas tran p2_off   when v(p2)=low        fall=1 td=10u
meas tran p1_on    when v(p1)=low        rise=1 td=10u
meas tran p1_off   when v(p1)=low        fall=1 td=15u
meas tran p2_on    when v(p2)=low        rise=1 td=15u
meas tran pl1_r    when v(plate1)=plate  rise=1 td=10u
meas tran pl2_f    when v(plate2)=plate  fall=1 td=10u
meas tran pl1_f    when v(plate1)=plate  fall=1 td=15u
meas tran pl2_r    when v(plate2)=plate  rise=1 td=15u
meas tran bot_r    when v(xdac.bottom5)=plate rise=1 td=15u
meas tran bot_f    when v(xdac.bottom5)=plate fall=1 td=10u
meas tran iavg     avg i(Vddc) from=10u to=30u
meas tran istat    avg i(Vddc) from=12u to=15u

let strobe_delay_ns    = (strobe_r - clk_r) * 1e9
let trim_delay_rise_ns = (trim_r - clk_r) * 1e9
let trim_delay_fall_ns = (trim_f - clk_f) * 1e9
let drive_delay_rise_ns = (ph_r - clk_r) * 1e9
let drive_delay_fall_ns = (ph_f - clk_f) * 1e9
let trim_to_drive_ns   = min(ph_r - trim_r, ph_f - trim_f) * 1e9
let ph_skew_ns         = max(abs(ph_r - phb_f), abs(ph_f - phb_r)) * 1e9
let nonoverlap_ns      = min(p1_on - p2_off, p2_on - p1_off) * 1e9
let p_inside_ph_ns     = min(min(p1_on - ph_r, ph_f - p1_off), min(p2_on - phb_r, phb_f - p2_off)) * 1e9
let plate_skew_ns      = max(abs(pl1_r - pl2_f), abs(pl1_f - pl2_r)) * 1e9
let dac_plate_skew_ns  = max(abs(bot_f - pl2_f), abs(bot_r - pl2_r)) * 1e9
let clockgen_current_ua = -iavg * 1e6
let clockgen_static_ua = -istat * 1e6

echo "strobe_delay_ns = $&strobe_delay_ns"
echo "trim_delay_rise_ns = $&trim_delay_rise_ns"
echo "trim_delay_fall_ns = $&trim_delay_fall_ns"
echo "drive_delay_rise_ns = $&drive_delay_rise_ns"
echo "drive_delay_fall_ns = $&drive_delay_fall_ns"
echo "trim_to_drive_ns = $&trim_to_drive_ns"
echo "ph_skew_ns = $&ph_skew_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p_inside_ph_ns = $&p_inside_ph_ns"
echo "plate_skew_ns = $&plate_skew_ns"
echo "dac_plate_skew_ns = $&dac_plate_skew_ns"
echo "clockgen_current_ua = $&clockgen_current_ua"
echo "clockgen_static_ua = $&clockgen_static_ua"
.endc
.end
