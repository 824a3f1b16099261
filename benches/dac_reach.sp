kaptrim DAC reach at code 63
* ----------------------------------------------------------------------
* dac_reach.sp  charge of the full-code DAC at a drive edge
* ----------------------------------------------------------------------

.param vdd=1.8 vref=1.2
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

* plate drivers as the other load on PH, PHB and VREF
Xdrive ph phb vref_pin plate1 plate2 supply 0 kaptrim_drive
Carm1  plate1 membrane 5p
Carm2  plate2 membrane 5p
Vmem   membrane 0 0.8

* code 63 from the logic, SIGN low on one DAC and high on the other
Vhigh  high   0 {vdd}
Rcode  high   code 1k
Rsign1 high   sign1 1k
Rsign0 0      sign0 1k
Xdac0  ph phb sign0 code code code code code code top0 vref_pin supply 0 kaptrim_dac
Xdac1  ph phb sign1 code code code code code code top1 vref_pin supply 0 kaptrim_dac

* TOP held at 0.8 V through ammeters
Vtop   top_src 0 0.8
Vam0   top_src top0 0
Vam1   top_src top1 0

.save v(ph) i(Vam0) i(Vam1)

.control
tran 0.1n 14u 0 1n

* PH rises near 11.06 us
meas tran q0 integ i(Vam0) from=10.9u to=13.9u
meas tran q1 integ i(Vam1) from=10.9u to=13.9u
let reach0 = abs(q0) / vref * 1e12
let reach1 = abs(q1) / vref * 1e12
let dac_reach_pf = min(reach0, reach1)
echo "dac_reach_sign0_pf = $&reach0"
echo "dac_reach_sign1_pf = $&reach1"
echo "dac_reach_pf = $&dac_reach_pf"
.endc
.end
