kaptrim comparator decisions and delay
* ----------------------------------------------------------------------
* comparator.sp  decisions, speed and kickback of the comparator
* ----------------------------------------------------------------------

.param vdd=1.8 vref=1.2
.csparam vdd={vdd}

* supply
Vdd    supply 0 {vdd}

* strobe from the clock generator, CLK through 1 kOhm at 500 kHz rather than
* the product's 100 kHz: the generator's delays are tens of ns, and the
* 0.5 ns step then covers a fifth of the run
Vclk   clks   0 PULSE(0 {vdd} 1u 10n 10n 0.99u 2u)
Rclk   clks   clk 1k
Xclock clk strobe trim_clk ph phb p1 p2 supply 0 kaptrim_clockgen
Ctrim  trim_clk 0 5f

* one case per clock period, changed 0.6 us before the rising edge
* cases: 0.8 V -5 mV, 0.8 V +5 mV, 0.8 V -5 mV, 0.45 V +5 mV, 0.45 V -5 mV, 1.15 V +5 mV, 1.15 V -5 mV, 0.8 V +2 mV, 0.8 V -2 mV, 0.45 V +2 mV, 0.45 V -2 mV, 1.15 V +2 mV, 1.15 V -2 mV, 0.8 V +1000 mV, 0.8 V -1000 mV
Vinp   inp_s  0 PWL(0 0.7975
+                   2.4u 0.7975 2.41u 0.8025
+                   4.4u 0.8025 4.41u 0.7975
+                   6.4u 0.7975 6.41u 0.4525
+                   8.4u 0.4525 8.41u 0.4475
+                   10.4u 0.4475 10.41u 1.1525
+                   12.4u 1.1525 12.41u 1.1475
+                   14.4u 1.1475 14.41u 0.8010
+                   16.4u 0.8010 16.41u 0.7990
+                   18.4u 0.7990 18.41u 0.4510
+                   20.4u 0.4510 20.41u 0.4490
+                   22.4u 0.4490 22.41u 1.1510
+                   24.4u 1.1510 24.41u 1.1490
+                   26.4u 1.1490 26.41u 1.3000
+                   28.4u 1.3000 28.41u 0.3000)
Vinn   inn_s  0 PWL(0 0.8025
+                   2.4u 0.8025 2.41u 0.7975
+                   4.4u 0.7975 4.41u 0.8025
+                   6.4u 0.8025 6.41u 0.4475
+                   8.4u 0.4475 8.41u 0.4525
+                   10.4u 0.4525 10.41u 1.1475
+                   12.4u 1.1475 12.41u 1.1525
+                   14.4u 1.1525 14.41u 0.7990
+                   16.4u 0.7990 16.41u 0.8010
+                   18.4u 0.8010 18.41u 0.4490
+                   20.4u 0.4490 20.41u 0.4510
+                   22.4u 0.4510 22.41u 1.1490
+                   24.4u 1.1490 24.41u 1.1510
+                   26.4u 1.1510 26.41u 0.3000
+                   28.4u 0.3000 28.41u 1.3000)

* demodulator outputs, 2 kOhm switches into 1 pF
Rinp   inp_s  inp 2k
Rinn   inn_s  inn 2k
Cinp   inp    0 1p
Cinn   inn    0 1p

Xcmp   inp inn strobe decide supply 0 kaptrim_comparator
Cbridge decide 0 5f

.save v(strobe) v(decide) v(inp) v(inn)

.control
* a 2 ns step lets Newton throw the settled latch into its other state at ff_hot
tran 0.1n 31u 0 0.5n
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose cm     values 0.8 0.8 0.8 0.45 0.45 1.15 1.15 0.8 0.8 0.45 0.45 1.15 1.15 0.8 0.8
let half = 0.5 * vdd
let high = 0.9 * vdd
let low  = 0.1 * vdd
let wrong = 0
let decision = 0
let cm_low = 10
let cm_high = 0
let count = length(expect)

* the first edge only sets the latch
let k = 1
while k < count
  let start = 2u * k + 0.5u
  let read1 = 2u * k + 1.9u
  let read2 = 2u * k + 2.9u
  meas tran early find v(decide) at=$&read1
  meas tran late find v(decide) at=$&read2
  let got = early gt half
  let kept = late gt half
  if (got eq expect[k]) and (kept eq expect[k])
    let cm_low = min(cm_low, cm[k])
    let cm_high = max(cm_high, cm[k])
  else
    let wrong = wrong + 1
  end
  if k < 7
    if expect[k] eq 1
      meas tran tdec trig v(strobe) val=$&half rise=1 td=$&start targ v(decide) val=$&high rise=1 td=$&start
    else
      meas tran tdec trig v(strobe) val=$&half rise=1 td=$&start targ v(decide) val=$&low fall=1 td=$&start
    end
    let decision = max(decision, tdec)
  end
  let k = k + 1
end

* kickback at the +5 mV decision
let diffin = v(inp) - v(inn)
meas tran base find diffin at=2.9u
meas tran kick_hi max diffin from=3u to=3.2u
meas tran kick_lo min diffin from=3u to=3.2u
let kickback_mv = max(kick_hi - base, base - kick_lo) * 1e3

let decision_ns = decision * 1e9
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"
echo "cm_low_v = $&cm_low"
echo "cm_high_v = $&cm_high"
echo "kickback_mv = $&kickback_mv"
.endc
.end
