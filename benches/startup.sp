kaptrim bias start-up after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias start-up after a supply ramp
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2 ramp=1m
.param settle=0.5m stop={ramp + settle}

* copy powered by a ramp from 0 V
Vramp  vdda  0 pwl(0 0 {ramp} {vdd})
Xramp  vbpa vbpca vbnca vbnia vbna vbta vdda 0 kaptrim_bias
Xloada sinka vbta 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
Vsnka  vdda sinka 0

* copy powered from the start and steered into its on state
Vhold  vddb  0 {vdd}
Xhold  vbpb vbpcb vbncb vbnib vbnb vbtb vddb 0 kaptrim_bias
Xloadb sinkb vbtb 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
Vsnkb  vddb sinkb 0
.nodeset v(vbpb)=1.0 v(vbtb)=0.55 v(xhold.ncore)=0.53

.tran {ramp/500} {stop} 0 {min(ramp/100, 10u)}

.control
save i(Vsnka) i(Vsnkb) v(vdda)
run

* currents at the end of the run
let last = length(time) - 1
let ratio = i(Vsnka)[last] / i(Vsnkb)[last]
echo "bias_ratio = $&ratio"
.endc
.end
