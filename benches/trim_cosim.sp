kaptrim trim logic in d_cosim
* ----------------------------------------------------------------------------
* trim_cosim.sp  trim logic co-simulated at a +0.9 pF baseline
* ----------------------------------------------------------------------------

.param vdd=1.8
.param period=10u

* ----------------------------------------------------------------------------
* Clocks and reset
* ----------------------------------------------------------------------------

Vclk      clk      0 pulse(0 {vdd} 0     1n 1n {period/2-1n} {period})
Vtrim     trim_clk 0 pulse(0 {vdd} 20n   1n 1n {period/2-1n} {period})
Vdrive    drive    0 pulse(0 {vdd} 40n   1n 1n {period/2-1n} {period})
Vrst      rst_n    0 pwl(0 0 3u 0 3.001u {vdd})
Vhalf     half     0 {vdd/2}

* Decisions of a +0.9 pF baseline with a 40 fF LSB, each 8 ns after its strobe.
* The sign trial is strobed at 50 us and bits 5 to 0 from 60 to 110 us, which
* gives code 22. The values before 50 us fall in the settling time and must be
* ignored by the logic.
Vdecide   decide   0 pwl(
+ 0        0       20.008u  0       20.009u  {vdd}
+ 30.008u  {vdd}   30.009u  0       40.008u  0       40.009u  {vdd}
+ 50.008u  {vdd}   60.008u  {vdd}   60.009u  0
+ 70.008u  0       70.009u  {vdd}   80.008u  {vdd}   80.009u  0
+ 90.008u  0       90.009u  {vdd}   110.008u {vdd}   110.009u 0)

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

* d_cosim gives the first node of each list the highest bit of the vector.
Atrim_in  [trim_clk rst_n decide] [trim_clk_d rst_n_d decide_d] trim_adc
Atrim     [trim_clk_d rst_n_d decide_d]
+         [sign_d code5_d code4_d code3_d code2_d code1_d code0_d amp_reset_d done_d out_of_range_d]
+         null trim_logic
Atrim_out [sign_d code5_d code4_d code3_d code2_d code1_d code0_d amp_reset_d done_d out_of_range_d]
+         [sign code5 code4 code3 code2 code1 code0 amp_reset done out_of_range] trim_dac

.model trim_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaptrim_trim.vvp"]
.model trim_dac   dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
save v(half) v(sign) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(out_of_range)
tran 10n 130u

let last = length(time) - 1
let threshold = v(half)[last]
let trim_code = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold) + 8 * (v(code3)[last] gt threshold)
let trim_code = trim_code + 4 * (v(code2)[last] gt threshold) + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
let trim_done = v(done)[last] gt threshold
let trim_sign = v(sign)[last] gt threshold
let trim_range = v(out_of_range)[last] gt threshold
echo "code = $&trim_code"
echo "done = $&trim_done"
echo "sign = $&trim_sign"
echo "out_of_range = $&trim_range"
.endc

.end
