kaptrim bias start-up after a 1 ms supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias start-up after a 1 ms supply ramp
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=1.2

* copy powered by a ramp from 0 V
Vramp  vdda  0 pwl(0 0 1m {vdd})
Xramp  vbpa vbpca vbnca vbnia vbna vbta vdda 0 kaptrim_bias
Xloada sinka vbta 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
Vsnka  vdda sinka 0

* copy powered from the start and steered into its on state
Vhold  vddb  0 {vdd}
Xhold  vbpb vbpcb vbncb vbnib vbnb vbtb vddb 0 kaptrim_bias
Xloadb sinkb vbtb 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
Vsnkb  vddb sinkb 0
.nodeset v(vbpb)=1.0 v(vbtb)=0.55 v(xhold.ncore)=0.53

.control
set num_threads=1
save i(Vsnka) i(Vsnkb) v(vdda)
tran 2u 1.5m 0 10u
meas tran iramp find i(Vsnka) at=1.5m
meas tran ihold find i(Vsnkb) at=1.5m
let ratio = iramp/ihold
echo "bias_ratio = $&ratio"
.endc
.end
