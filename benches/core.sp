kaptrim core: feedback capacitance from a differential charge step
* ----------------------------------------------------------------------------
* core.sp  closed-loop charge gain of the drawn core
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

.include $ROOT/build/xschem/kaptrim_bias.spice
.include $ROOT/build/xschem/kaptrim_vcm.spice

* ----------------------------------------------------------------------------
* Supplies, references and phases
* ----------------------------------------------------------------------------

Vdd      vdd      0  PWL(0 0 2u {vdd})
Vref     vref_src 0  PWL(0 0 2u {vref})
Rref     vref_src vref 10
Xbias    vbp vbpc vbnc vbni vbn vbt vdd 0      kaptrim_bias
Xvcm     vref vcm 0                            kaptrim_vcm

* P1 and P2 run as the clock generator gives them, 40 ns apart; the plates stay still
Vp1      p1_src 0  PULSE(0 {vdd} 5.04u 5n 5n 4.91u 10u)
Rp1      p1_src p1 1k
Vp2      p2_src 0  PULSE(0 {vdd} 10.04u 5n 5n 4.91u 10u)
Rp2      p2_src p2 1k
Vph      ph_src 0  0
Rph      ph_src ph 1k
Vphb     phb_src 0  PWL(0 0 2u {vdd})
Rphb     phb_src phb 1k
Vreset   reset_src 0  PWL(0 0 0.5u {vdd} 20.06u {vdd} 20.07u 0)
Rreset   reset_src amp_reset 1k

* ----------------------------------------------------------------------------
* Input capacitances and the charge step
* ----------------------------------------------------------------------------

* Each input carries the sensor's and the DAC's 12.5 pF. The step moves
* 200 fF x 0.5 V into INP and out of INN in the middle of a phase.
Cin_p    inp 0  12.5p
Cin_n    inn 0  12.5p
Vstep_p  step_p 0  PWL(0 0 41u 0 41.02u 0.5)
Vstep_n  step_n 0  PWL(0 0 41u 0 41.02u -0.5)
Ctest_p  step_p inp  200f
Ctest_n  step_n inn  200f

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------

Xcore    vdd 0 vref ph phb p1 p2 amp_reset vcm vbp vbpc vbnc vbni vbn vbt
+        inp inn aoutp aoutn cmfb outp outn plate1 plate2  kaptrim_core
Cplate1  plate1 0  5p
Cplate2  plate2 0  5p
Cload_p  outp 0 1p
Cload_n  outn 0 1p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(aoutp) v(aoutn)
* KLU solves the extracted core in about 30 % less time than the
* default Sparse 1.3; this deck runs no .noise, which KLU breaks
.options klu
.control
tran 5n 46u uic
let vout = v(aoutp) - v(aoutn)

* levels before the step, 2.5 us after it and at the end of its phase
meas tran before find vout at=40.9u
meas tran after  find vout at=43.5u
meas tran late   find vout at=44.9u
let cf = 2 * 200f * 0.5 / (after - before)
let cf_ff = cf / 1f
echo "cf_ff = $&cf_ff"
let settle = 100 * abs(after - late) / abs(late - before)
echo "late_drift_pct = $&settle"
.endc
.end
