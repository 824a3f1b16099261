.. --------------------------------------------------------------------------
.. design_notes.rst  design failures met and how they were mended
.. --------------------------------------------------------------------------

=====================
kaptrim design notes
=====================

Each note gives a failure met while the channel was built, its cause and
its fix.

1 Sensor arms with ddt() stall the solver
=========================================

The first channel bench modelled each sensor arm as a B source with
I = ddt(C(t)·V). The transient run stopped within the first nanosecond with
"timestep too small" on the plate node, with and without an operating point.
The same bench with plain capacitors ran. ngspice's ddt() in a B source
gives the solver no capacitive stamp, so the plate driver's edge meets a
branch whose current depends on a numerical derivative alone.

Each arm is now a fixed capacitor with its change dC(t) in charge form,
I = dC·dV/dt + V·d(dC)/dt. The two products take dV/dt from the current of
an isolated 1 pF replica driven by a unity VCVS, and d(dC)/dt from the
current of a 1 nF capacitor on the signal node, so the B source is
algebraic.

2 Baselines on the LSB grid
===========================

The baselines -1.8, -0.6 and +1.8 pF are exact multiples of the 40 fF unit,
so a trial can see a charge of exactly zero. The trim testbench's first
channel stand-in read an exact zero as negative and ended +1.8 pF at code 44
with a residual of exactly one LSB, outside [0, 1 LSB). The stand-in now
reads an exact zero with the baseline's sign. On transistors the code at
these baselines is set by the comparator's offset, and either outcome lies
within the residual row's +-60 fF.

3 Comparisons in ngspice control blocks
=======================================

In a .control block, ``let x = a > b`` is read as an output redirection, and
a run wrote two stray files instead of comparing. The decks use ``gt`` and
``lt``.

4 Reset test at gate level
==========================

The trim logic's reset test checks every output 1 ps after RST_N falls,
which the zero-delay RTL meets. With cell delays the outputs become known
one or two cells later, because the clear passes through the ``run``
register. A reset test on the routed netlist must check a few ns after
RST_N falls.

5 Comparator held the previous decision
=======================================

The first comparator fed the StrongARM outputs straight into a NOR SR latch.
The latch's stored state loaded the two outputs unequally and gave more than
5 mV of hysteresis. NAND gates now sit between the StrongARM and the SR
latch and hide the stored state from it.

6 Comparator lost its decision at the falling clock edge
=========================================================

At ff_hot the losing node glitched high through the cross-coupled PMOS when
the reset began, and the SR latch flipped. The SR inputs are now gated by
CLK, the local CLKB rises more slowly, and the resets of the DIFF nodes are
stronger.

7 False latch flips in the solver
=================================

With a 2 ns maximum step the solver moved a settled latch into its other
state in one step at ff_hot while the strobe was still high. The comparator
bench runs with a 0.5 ns maximum step. The channel bench uses the solver's
own step control, and its trim codes at every corner match the expected
search, so no flip was seen there.

8 Clock generator leakage
=========================

The lvt PMOS at L = 0.35 um leaks 0.40 uA/um at ff_hot, against 65 nA/um at
L = 0.5 um, and the clock generator drew 10 uA at rest. Every PMOS of the
clock generator and the DAC's static gates now has L = 0.5 um, which cut the
idle current to 1.75 uA.

9 Plate edges apart
===================

The VREF-side PMOS of the first plate driver was much weaker than its NMOS,
and the two plates switched 0.6 ns apart, which dumps a transient charge of
VREF·5 pF into the membrane. The PMOS is now 90 um and the NMOS 12 um, and
the edges lie within 0.12 ns.

10 Comparator offset
====================

The first sizing gave 7.5 mV of offset sigma. A 16/0.5 input pair and larger
latch devices brought it to 3.7 mV over 16 fixed-seed samples at tt.

11 Low OTA gain
===============

The first folded cascode gave 58 dB. The short input pair and the top PMOS
near triode loaded the fold node and left about 0.35 MOhm on the PMOS side.
Cascodes on the input pair and a 720/4 top device raised the gain to about
80 dB at the centre. The gain at +-0.35 V a side is still under 80 dB at
the ss corners (row ota_dc_gain).

12 Output CMFB slow and off target
==================================

A large sink gate load on the CMFB node cut the coupling of the sense
capacitors to about 0.2, and the diode replica ran at another drain voltage
than the sinks, which put the output CM 48 mV high. Short sinks, Cs = 2 Cc
and a cascoded replica fixed both.

13 Input CM hold ran into a rail
================================

With a small servo share, the hold amplifier absorbed only about 8 mV of
input CM offset before its output saturated. The servo device is now as wide
as the sense devices, and the servo is reset while AMP_RESET is high. A
kaptrim_switch first used as that reset put the default 1 pS gmin of its
junctions against the 7 TOhm pseudo-resistor and pulled the servo off. A
single PMOS with its body on HOLD replaced it.

14 Hold mirror in triode
========================

The PMOS mirror of the hold (8/2 at 10 uA) had 0.18 V left under its
cascodes against a Vdsat of 0.27 V, so the HOLD node's output resistance
was only about 2 MOhm. At 32/2 the loop gain at 1 kHz rose from 22 to 39 at
ss_cold.

15 Settling tail at the ss corners
==================================

The channel's settling error 2.5 us after an edge was 0.27 to 0.29 % at
ss_cold and ss_hot. The switched capacitors of the output CMFB kick VCM at
every edge, and the hold's reference transistors sat on VCM. The split sense
side makes the input CM follow VCM at about twice its step, and at cap_high
the dummy is larger than the fixed sensor, so the CM step became a
differential error that decayed with VCM's own recovery. The reference gates
now sit on a node fed from VCM through a pseudo-resistor with 2 pF to VSS,
precharged to VCM while AMP_RESET is high. The error fell to under 0.001 %
at both ss corners.

16 VCM noise at ss_hot
======================

The first resolution estimate at ss_hot was 12.1 aF. The divider resistors
of kaptrim_vcm gave 42 % of the output noise power, again as common mode
turned differential by the dummy's corner. A 500 kOhm filter with 10 pF on
VCM, and later the filtered reference of the hold, brought it to 9.6 aF.

17 Noise operating point at ss_cold
===================================

The noise bench first lowered gmin to 1e-15. At ss_cold the operating point
then failed, ngspice fell back to a transient operating point, and .noise
ran on a state with both outputs near the rails and read 41 aF. The bench
keeps the default gmin, and its script fails a run whose log shows the
fallback.

18 OTA gain at the swing edge
=============================

At ss_hot, 1.7 V and an output at 1.15 V, the PMOS output cascode had
0.17 V across it against a Vdsat of 0.14 V, and its gds rose fifteenfold,
so the gain over +-0.35 V a side fell to 70 dB. Shifting the cascode bias
lines gained at most 3 dB. Each output cascode now has a gain-boosting
amplifier, which raised the least gain over the swing above 100 dB at every
corner for about 20 uA. The boosters' input pairs sit behind source
followers, because at 1.7 V an lvt pair's source would otherwise sit above
the cascode gate that it drives.

19 Booster stability and noise
==============================

The first NMOS-side booster had 52.6 degrees of phase margin at 25 MHz, set
by its mirror pole. A 100 fF MIM on each booster output brought it to 65
degrees at ff_hot. Noise at the fold nodes reaches the input through the
fold-node capacitance, and a smaller booster current made the resolution
worse, so the PMOS-side boosters run 4 uA with wide followers over long
sinks. The OTA brings one booster of each kind out through a pair of ports
(GPN to CGPN, GNN to CGNN), which the charge amplifier ties, so that the loop
bench can open them and hold them to the phase-margin row.

20 OTA gain bench with an open input sweep
==========================================

The first OTA gain bench swept the input over +-4 mV in 2 uV steps. Past
100 dB the whole output swing lies within a few microvolts, so only a few
points fell in the linear range and the gain read low, and the sweep took
minutes at ss_hot. A servo now holds the output at each swept target and the
gain is taken from the input it needs, in about 10 s.

21 Pseudo-resistors stall Newton at ff_hot
==========================================

At ff_hot one channel run took 4 to 5 CPU minutes against 40 s at the other
corners, over the 4 CPU minutes planned, and CI on a two-core machine failed
its spec check after 42 minutes (the failing line was not in the part of its
output kept; a run over its 30-minute time-out is the likely cause, and a
two-core run here passed in 26 minutes). A release run at 85 C with ff
devices rejected one step in four, each after the 100 Newton iterations that
ngspice allows; at 27 C or with ss devices it did not. Taking blocks out of
the run pointed at the input CM hold and its pseudo-resistors, and a lone
0.42/20 lvt pair chain driven near 0 V into 2 pF showed it alone: at 85 C
with fast PMOS its internal nodes never met the voltage tolerance, while
chains of L 10, or of standard-Vt devices, converged in one or two
iterations a step (L 12 stalled now and then). Tolerances (abstol, gmin,
method=gear, itl4) did not change it; vntol of 0.1 mV did, which would blur
the whole run. Such nodes sit near 0 V while VCM comes up after power-up, so
most of the cost fell before the first release.

The pseudo-resistor is now 26 pairs at W/L 0.42/11: about the same gate area, 27
GOhm at ff_hot with 0.5 V across it (the budget is 25 GOhm), and a channel
run of about 50 s at ff_hot. 28 pairs at L 10 also converged in transient,
but the noise bench's operating point failed at ss_cold with it, so the
count and length were taken where both converge.

22 Pseudo-resistors leak at fs and 85 C
=======================================

With fs devices at 1.9 V and 85 C and low passives, at a +1.8 pF baseline,
the settling figure read 0.110 % on the signal edges and 0.186 % on the
zero-signal edges, against 0.1 %, and the gain error -0.45 %. The
pfet_01v8_lvt threshold shifts by +0.155 V at fs against +0.09 V at ff, so
the zero-VGS leakage of the 26-pair chain was about three times that of
ff_hot: 10 GOhm a side with 0.5 V across it, against 27 GOhm at ff_hot. The
output drooped through it by about 110 V/s after each edge, and the
zero-signal edges, whose step is a residual of up to one LSB on top of the
output centre's offset, read worst.

A lone chain's resistance is set by the total gate length in series: 13
stacked pairs of two devices a side gave the same 10 GOhm as 26 plain
pairs, so the count had to grow. The two feedback pseudo-resistors are now
78 pairs at W/L 0.42/11 (30 GOhm at fs_hot, 80 GOhm at ff_hot, the same
length that converges in note 21), and the settling figure at fs_hot is
0.078 %. The input CM hold's two filter chains stay at 26 pairs in a cell
of their own (kaptrim_pseudores_filter), because the AC benches' operating
points did not converge at ss_cold and tt with 78-pair filters (note 24).
A channel run now takes 5.4 to 6.3 CPU minutes at every corner on the
design machine, against 4.1 to 4.2 minutes before (both measured there with
/usr/bin/time, one run a core).

23 Parent netlists carried their children
=========================================

The xschem netlists of kaptrim_demod, kaptrim_cmfb and kaptrim_icmfb held
the bodies of kaptrim_switch and kaptrim_pseudores, and every channel run
logged "redefinition of .subckt kaptrim_switch, ignored". Once a child is
drawn, such a copy can stand in for its extraction. The Makefile now keeps
only the top cell of each xschem netlist, and the core's schematic
(spice/kaptrim_core.spice) references its leaves by name.

The estimated wire-load capacitors left the leaves that are drawn in the
core, because LVS refuses ideal elements and the extraction gives the real
loads. The benches that instantiate those leaves on their own (loop, OTA
gain, noise) carry the same estimates on the leaves' nodes, and the
channel carries its own estimates on the nets outside the core.

The tool still writes a listed cell once for every listed parent that
uses it, so a bench that instantiates a listed leaf both directly and
through another listed cell logs a redefinition of identical text; the
pending list holds it.

24 Operating points with long pseudo-resistor chains
====================================================

With 52 or more pairs in the feedback chains, the noise bench's operating
point failed at ss_cold (dynamic and true gmin stepping and source stepping
all failed) and ngspice fell back to a transient one, which the noise
script refuses. With 78-pair chains in the input CM hold's filters as well,
the loop bench's transient operating point came out with HOLD at 0 V and
the input common mode at 0.29 V, because chains of some 150 TOhm at -20 C
do not settle within ngspice's transient start. Nodesets on every chain
node, more Newton iterations (itl1 of 500) and gmin steps did not help. A
shunt of 1 fS on every node (rshunt) converged, but pulled the filter
nodes 0.1 V off through their chains, so it was dropped.

The noise and loop benches now run with a junction gmin of 10 pS (the
default is 1 pS), which converges at every corner. It reads the resolution
up to 2.2 % higher than the default where both converge (5.40 against
5.29 aF at ff_hot, 7.08 against 6.96 aF at ss_hot), so the estimate errs
high, and moves the loops' common-mode levels by up to 10 mV. The phase
margins do not move.

25 Feedback capacitance of the drawn core
=========================================

The core bench measured 218.6 fF on the first extracted core against 200 fF.
The kit's MIM model holds area alone, while the extraction adds the fringe
of each unit's top plate to its own bottom plate (11.3 fF between INP and
OUTN in the pair alone) and the wiring between each input and its own
output (7 fF more). The units are now 4.62 um, so the drawn pair with its
wiring reads 200.3 fF at tt on the extracted core, and 181 fF on the leaf
schematic alone.

The gain rows used to take Cf at the corner from a spare copy of the leaf.
That copy would now read 181 fF, and it would hide a wrongly sized pair in
any case, so the benches take Cf's design value at the corner from four
50 fF kit units of their own.

26 Settling on the extracted core at 85 C
=========================================

On the first extracted core (commit fadb818) the settling figure at a
+1.8 pF baseline read 0.97 % at fs_hot and 0.33 % at ff_hot, against
0.068 % and 0.026 % on the schematics. The amplifier output drifted by about
0.57 mV/us in both half periods, and the input CM hold's HOLD node ramped
down by about 1 mV/us.

Cause. Each node of the hold's two filter pseudo-resistors (HOLD to SERVO,
VCM to QUIET) had a well of its own, tied to the node, as in the feedback
pseudo-resistors. Each well has about 7 fF to the substrate, which no
schematic carries. After power-up the inner nodes start at 0 V and charge
only through the pairs, so for milliseconds at 85 C the filters drew their
pairs' saturation current out of SERVO and QUIET; QUIET, the hold's
reference, fell, and the hold moved the inputs' common mode with it, which
the unequal input capacitances turn into a differential current. The cause
was found by removing groups of capacitors from a copy of the extracted
netlist in a 140 us bench at fs_hot (fixed code, no search, not committed):
with all of them removed the drift went; with the filters' alone removed
the HOLD slope read +0.03 mV/us against -1.12 mV/us; with the feedback
pseudo-resistors' removed, or their nodes precharged by ideal switches
during reset, it stayed.

Fix. The filters' ends stay within tens of mV of each other, so their
devices now share one well on B, the capacitor's side (SERVO, QUIET), tapped
from B alone. The inner nodes keep 10 fF to the substrate in all, against
180 fF, and the well's own capacitance adds to the 2 pF on SERVO and QUIET.
The AC benches still converge at ss_cold and fs_hot with it (phase margin
75.2 and 65.8 deg, resolution 5.73 and 5.33 aF, one run each).

What is left. Channel runs on the extracted core at +1.8 pF, one each, on
the layout of the commit that brings this note: 0.197 % at fs_hot and 0.164 % at ff_hot with the well
on B; 0.225 % at fs_hot with the well on A (HOLD, VCM). The worst edges are
the zero-signal ones just after the final release: the output drifts by
0.34 mV over the 2.35 us between the sample and the end of the half
period, falling to 0.13 mV 40 us later, on a 0.14 V step. On the signal
plateaus the feedback pseudo-resistors' droop (6 ms with Cf) gives about
0.27 mV of tail and a drift of about 0.06 mV/us remains. Further runs on
copies of the extraction at fs_hot: the feedback pseudo-resistors' nodes
precharged by ideal switches during reset, 0.189 %; every capacitor on the
hold's nodes removed, 0.170 %; the feedback pseudo-resistors' capacitors
removed, 0.237 %. So no single group of parasitics carries what is left,
and the row stays on the pending list.

27 Input CM hold after an overload at ss_cold
=============================================

At ss_cold the sign trial at a +1.8 pF baseline drives the amplifier into
its rails for one half period. On the schematic with the noise-sized OTA
and bias, the input CM hold's HOLD node then falls to about 0.26 V and stays
there: the output common mode settles 60 to 70 mV above VCM after the
overload, the hold's sense devices on INP and INN then outweigh its
reference devices, and its pfet reset switch cannot pull SERVO down to HOLD
at such levels. The hold no longer removes the imbalance of the input
capacitances, and the gain error reads +2.95 % against +0.08 % before the
resize (both within the 4 % row). Longer sense devices (2/2 against 4/1)
and an nfet beside the reset switch did not release it within the run. On
the extracted core the gain error at ss_cold is +1.0 %. The pending list
holds it.

28 KLU for the transient runs of the extracted core
===================================================

One channel run on the extracted core at tt and +1.8 pF took 1008 s of CPU
with ngspice's default Sparse 1.3 and 727 s with KLU (/usr/bin/time, both
runs side by side on the design machine). The output levels agree to five
digits, the gain error reads -0.0211 % against -0.0205 %. The offset, release and core benches set `.options klu` in the deck. The
channel bench had it too for one CI run (commit 7dbd4d8), where its run at
fs_hot with a +0.9 pF baseline stopped at 100.03 us with "timestep too
small" on the sensor model's current probe, while the 24 other channel runs
finished; the channel bench went back to Sparse 1.3 until the step cap
below was found. The noise bench keeps Sparse 1.3, because KLU
breaks .noise.

Without a maximum step ngspice holds every step to the print step, 20 ns
in the channel bench: a third of a channel run's 32,600 points sat on that
cap. With steps of up to 100 ns between the edges one run at +1.8 pF took,
in CPU seconds (/usr/bin/time, six runs side by side, commit 36d04d9 with
the deck changed): 755 at tt with Sparse and 20 ns, 566 at tt and 564 at
fs_hot with Sparse and 100 ns, 397 at tt and 397 at fs_hot with KLU and
100 ns; with Sparse and 250 ns, 755 and 725. With KLU and 100 ns the run at
fs_hot and +0.9 pF that had stopped finished in 436 s. The figures moved
little: settling at fs_hot 0.1989 % against 0.1934 %, gain error -1.711 %
against -1.711 %, residual 20.01 fF against 20.01 fF, and at tt gain error
-0.0165 % against -0.0205 %. The channel bench now runs with KLU and a
100 ns maximum step; in the CI run of 5b36ebb all 25 channel runs finished,
in 460 to 535 s of wall time each, eight side by side. The release bench
with a 100 ns maximum moved its levels by 2 mV at fs_hot and +160 fF (-3.06 % against -3.12 %) for a
quarter less CPU, and the offset bench gained a tenth, so both keep the
20 ns step.

29 Charge tolerance in the transient decks of the extracted core
================================================================

A channel run spent 83 % of its time points within 100 ns of a clock edge,
about 440 points an edge, many of them a few picoseconds apart. ngspice's
rusage for the first 60 us at fs_hot gave 102 s of device loading out of
142 s, with 27 % of the time points rejected. The steps were held by the
local truncation error on the extracted nodes' small charges, which the
default charge tolerance of 10 aC resolves. With `chgtol=1e-13` the same
60 us took 83 s and 4,790 time points against 8,782.

Whole channel runs at fs_hot and +1.8 pF on copies of one run folder of
commit 2d5c884 (/usr/bin/time, side by side with other runs):

.. list-table::
   :header-rows: 1

   * - chgtol
     - CPU, s
     - settling, %
     - gain error, %
     - residual, fF
   * - 1e-14 (default)
     - 441
     - 0.1989
     - -1.7111
     - 20.010
   * - 1e-13
     - 261
     - 0.1973
     - -1.7105
     - 20.010
   * - 1e-12
     - 221
     - 0.2709
     - -2.0827
     - 19.939

The channel, offset, release and overload decks run with 0.1 fC. At 1 fC
the figures move, so that value is not used. The offset bench with 0.1 fC
read -0.00045 fF nominal and -0.0043 to +0.0050 fF over its 16 samples at
tt, and the release bench -3.10 % at fs_hot and +160 fF, against -0.0003,
+-0.005 and -3.12 % in the CI run of 5b36ebb. Integration by Gear took 585 s
against 441 s for the same run, and a larger `trtol` changed nothing. The
core bench keeps the default, because its Cf row is held to 1 %.

Shortening the offset and release benches' reset from 40 us to 20 us, with
a 100 ns step cap, moved the release figure at fs_hot from -3.10 % to
-4.38 %: the feedback pseudo-resistors' inner nodes are still settling
20 us after power-up at 85 C, and the `integ` of the Cf reference's current
read 0.45 % low with 100 ns steps. Both decks keep their 40 us reset and
20 ns steps.

30 Sensor arms in the fixed-code decks
======================================

The overload bench, a fixed code with the sensor in the channel bench's
charge form, needed more than 20 CPU minutes for 120 us where the release
bench, with fixed arms, needed two. With the arms' change made by current
sources built on the replicas' currents (note 1), 15 us of the fixed-code
deck did not finish in 70 s, while the same deck with plain arms took 22 s
and the channel bench with the current sources 32 s. Why the solver
stalled only with static DAC inputs was not found. The change of each arm
is now a 1 pF capacitor to a node that a B source holds at
v(membrane) + (v(plate) - v(membrane))·ΔC/1 pF, which puts ΔC·V on it,
the same charge form without a current source. The fixed-code deck then
ran 15 us in 20 s, and the channel run at fs_hot and +1.8 pF read settling
0.1964 % against 0.1973 %, gain error -1.725 % against -1.711 % and
residual 20.006 against 20.010 fF (chgtol 1e-13 in both). Every bench takes
the arms and the Cf reference from benches/bench_parts.spice.

31 Wiring share of the drawn Cf pair
====================================

The extracted Cf pair held about 18 fF a side of wiring and fringe, which
the extraction gives at every corner, while the benches' Cf reference
follows the MIM corner, so the gain rows read about -1.4 % at cap_low and
+1.1 % at cap_high from this alone. The generator draws fourth metal over
the whole top plate, and Magic extracts it as fourth metal over the third-
metal bottom plate, 2.26 fF per unit, on top of the kit's MIM model, which
already holds that area. The top plates are now contacted by one minimum
strip each and their straps kept off the bottom plates. A VSS line between
each input's and its output's taps, which ran 70 um side by side, took
about 2.1 fF a side of input-to-output coupling. The units grew from 4.62 to
4.73 um, so the pair with its wiring reads 200.7 fF at tt on the extracted
core. The non-MIM share fell from 18.0 and 18.5 fF to 10.0 and 10.3 fF a
side.

Fewer, larger units would make the corner error larger, not smaller: the
kit's MIM model has a perimeter term of 0.03, 0.19 and 0.35 fF/um at
cap_low, tt and cap_high, so a pair of fewer units follows the corner less
than the four 4.85 um reference units do. Two units a side with 8 fF of
wiring were predicted at -1.8 % and +1.2 %. The pair keeps four units a
side. The wiring is taken as corner-free, as the extraction gives it.
Predicted against the reference, relative to tt: -0.77 % at cap_low and
+0.59 % at cap_high, against -1.38 % and +1.07 % before. Channel runs at
+0.9 pF (one each, the Cf pair of this note against commit 2d5c884): gain
error -1.288 % against -1.707 % at fs_hot, +0.512 % against +1.183 % at
ss_hot, -0.143 % against -0.011 % at tt.

32 Input CM hold after the final release
========================================

After the final release the settling figure at fs_hot read 0.199 % at
+1.8 pF and 0.268 % at -1.8 pF on the extracted core. The release leaves
HOLD 60 to 70 mV away from SERVO as it takes up the release's common-mode
charge. The hold's lvt filter conducts at 85 C with fast PMOS, so SERVO
followed at 20 to 40 V/s and the hold moved the inputs' CM with it at about
-12 V/s. The sensor's fixed arms and the on-chip dummy differ by 1.15 pF at
cap_low, which turns that drift into a differential ramp of about 80 V/s.
The settling figure allows 0.14 mV over the 2.35 us to the end of a
zero-signal half period, so the inputs' CM may drift by about 9 V/s, and
5 V/s leaves 25 % margin.

The hold now releases its two shorts (SERVO to HOLD, QUIET to VCM) about
0.5 to 1.2 us after the amplifier's reset switches, so SERVO starts from
HOLD's level after the release. The delay comes from a starved inverter
whose pull-down runs from the tail bias VBT (0.28 uA at fs_hot) into a
0.2 pF MOS capacitor, preset by a long pfet during reset, and two inverters
square it. SERVO's capacitor is four 2 pF MIM units, which slows what the
filter passes by four. An nfet beside the SERVO-HOLD pfet makes that short
conduct over the whole range, so no overload leaves HOLD and SERVO apart.
QUIET keeps a pfet alone at its smallest size, because an nfet's junction
on QUIET gave gmin a path to VSS through the teraohm filter and railed HOLD
in the loop bench's operating point at ss_cold, and QUIET sits at VCM,
where the pfet conducts.

Failures met on the way. A 1/0.35 lvt pfet preset leaked 0.38 uA at fs_hot,
more than the starved pull-down, so the delay never ended and the gain error
read -5.2 %; the preset is now 0.42/1. A delay of 1.74 us at ss_cold put the
shorts' kick on QUIET and HOLD 0.76 us before the first edge's 2.5 us sample,
and the figure read 0.278 %; the MOS capacitor is now L 4 um and M28 at its
smallest size. The lvt pfet has no model at L 0.15 um.

Channel runs on the extracted core at +1.8 and -1.8 pF (one each, the layout
of commit 2050244 with the Cf pair of note 31): settling 0.027 and 0.064 %,
gain error -1.16 and -1.29 %, inputs' CM drift -1.7 and -2.4 V/s at fs_hot;
settling 0.0056 %, gain error +0.28 % and drift -0.5 V/s at ss_cold at
+1.8 pF. On the hold's first layout at ff_hot: 0.013 and 0.041 %. In the
ss_cold run HOLD and SERVO stay within 0.02 mV of each other at every trim
reset, also after the sign trial's overloads at 0.27 and 0.30 V.

The drift figure is fitted from the second period after the release on,
because the first half period holds the hold's own settling after its shorts
open (about 1.1 mV at fs_hot and -1.8 pF); the settling row judges that
period's edges. HOLD still ramps at 140 to 200 V/s at fs_hot at 226 us,
because the hold injects through capacitors and has no DC authority over
the inputs, whose rest point is set by their own leakage. The rest point
from an operating point with the clocks stopped and the reset released
(benches/icmfb_rest.sp, gmin 10 fS) is listed below; at tt and ss_cold
Newton did not converge and at ss_hot the result was not credible, so those
corners are not shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - inputs' CM, V
     - outputs' CM, V
     - HOLD, V
     - SERVO, V
     - M18 Vds / Vdsat, V
   * - fs_hot
     - 0.757
     - 0.808
     - 0.833
     - 0.829
     - 0.167 / 0.122
   * - ff_hot
     - 0.673
     - 0.808
     - 0.850
     - 0.841
     - 0.239 / 0.119

The hold's devices stay in saturation there. While the inputs move toward
that point the drift is estimated near 7 V/s at fs_hot (HOLD's ramp through
the injection capacitors over the inputs' total capacitance); a 1 ms
fixed-code run to show it was stopped at 275 us after 25 minutes. Later
1 ms runs of commit 2d7c727, with notes 36 and 37, at every corner kept the
hold in range and read the inputs' CM drift at -3.3 V/s at fs_hot and
-2.1 V/s at ff_hot at 1 ms (kaptrim plan review record, section 5). The
rest points stay on the pending list.

Couplings into the inputs from the extraction (DC5), in fF: HOLD to INP and
INN 53.31 and 55.75 before, 52.69 and 52.12 after, with the hold capacitors'
bottom plate split under the INJN strap; SENSE 4.42 and 1.24 before, 1.45
and 1.54 after, with INP and INN now between bias buses.

33 Double-bank output CMFB, left out
====================================

The single-bank switched-capacitor CMFB makes the output CM alternate by
phase, 67 mV peak to peak at fs_hot and 18 mV at tt. Most of it came from
clock coupling: the P1 bus ran beside the CMFB bus, 5.2 fF against 1.0 fF
from P2. A double-bank CMFB (two banks of 3 x 50 fF a side that take turns
across CC, P1 and P2 between OUTP and OUTN in the bus stack) took the
alternation to 0.8 to 1.4 mV at fs_hot and tt, and the core passed DRC and
LVS with it. It then held the output CM 54 mV above VCM in both phases at
fs_hot (31 mV at tt), where the single bank's phases sat at +55 and -14 mV.
An SC CMFB without an integrator leaves the output CM off VCM by the
difference between VBN and the CMFB voltage that the OTA needs, so this
offset most likely comes from the bias, not from the bank (not shown by a
run; a larger bank moved it only from 61 to 54 mV). With the hold of note 32
the channel at fs_hot and +-1.8 pF read inputs' CM drift -6.1 and -6.5 V/s,
settling 0.082 and 0.102 %, gain error -3.0 and -3.1 %, against -1.7 and
-2.4 V/s, 0.027 and 0.064 % and -1.16 and -1.29 % with the single bank. The
double bank was therefore left out at first. Note 37 gives the offset's
cause and the double bank as it now stands in the core.

A larger extraction also slowed KLU: the first double-bank layout's channel
run at fs_hot passed 46 CPU minutes unfinished, and a 2.5 us copy needed
130,314 Newton iterations against 1,770 with Sparse 1.3. With the charge
tolerance of note 29 and the sensor of note 30 the final double-bank layout
ran in 308 and 317 s at fs_hot.

The OTA gain bench now sweeps to +-0.40 V a side: 0.33 V of settled full
scale at +-160 fF at cap_low and 0.07 V for the output CM's excursion (up to
53 mV at fs_hot). Its least gain over that swing, on the schematic, was
108.8, 107.5, 89.7, 102.9 and 94.6 dB at tt, ss_cold, ss_hot, ff_hot and
fs_hot; 80 dB holds to about 0.44 V a side at every corner.

34 Overload after the final release at fs_hot
=============================================

The overload bench holds a fixed code at a zero baseline, applies a 2 pF
step for three periods after the release, takes it away and reads +80 fF.
In the CI run of 0404142 it read +0.33 % or less at tt, ss_cold, ss_hot and
ff_hot, and -64.8 % at fs_hot. A copy of that run with the nodes saved
showed the amplifier's outputs at 1.55 and 0.15 V in both phases after the
overload, with the inputs within a few mV of each other. Either about
0.3 pC of differential charge was lost while the amplifier sat at its
rails, which the feedback pseudo-resistors take milliseconds to return, or
a loop inside the OTA latched; the OTA's internal nodes were not saved, so
the run does not tell which. During the overload HOLD swung between 0.32
and 1.29 V and ended at 0.40 V against 0.86 V before, so the hold's own
charge moved too, but equally into both inputs, which with the 1.15 pF
imbalance accounts for about 15 fC, not 0.3 pC. The cause was not found. With 0.5 pF and 1 pF
steps at fs_hot (one run each, outside CI) the reading was -1.23 % and
-2.49 %, so the channel recovers from up to 1 pF, six times full scale,
and not from 2 pF. Note 36 gives the cause and the fix.

35 Bench time after the drawn core
==================================

A channel run on the extracted core spends most of its CPU in the first
100 ns after each CLK edge, where the clock generator, the drivers and the
amplifier's step hold the solver to steps of tens of picoseconds, and 72 %
of it loading the 1,150 transistors' models. With ngspice's device bypass
(`.options bypass=1`) a run took 25 % less CPU, but the settling figure
rose from 0.0023 % to 0.065 % at tt and +0.9 pF and from 0.0063 % to
0.084 % at ss_cold and -1.8 pF, because bypass keeps a device's last
evaluation while its terminals move by less than reltol of their voltage,
about 80 uV here. Bypass is therefore not used. The 416 pseudo-resistor
transistors cost 22 % of a run (measured by putting resistors in their
place over 40 us), and fewer or shorter lvt pairs would not hold the
resistance at fs_hot (note 21).

Two block benches were slow for what they measure. The comparator bench
now clocks the comparator at 500 kHz rather than 100 kHz, with each case
set 0.6 us before its strobe, because its 0.5 ns step cap over 152 us of
mostly idle time took 136 s a corner in CI; it now takes about 31 s, and
every figure at the five corners equals the CI run of b129355 within
0.005 ns. The OTA gain bench sweeps only 40 mV about each of its three
reading points (0 and +-0.8 V differential) instead of the whole 1.8 V, and
reads 108.848, 89.707 and 94.564 dB at tt, ss_hot and fs_hot as before, in
11 s instead of 112 s.

With the clamps of note 36 and the double bank of note 37 a channel run
took 305 to 330 s of CPU at tt, ss_hot, ff_hot and fs_hot, six side by side
(commit 10d19e8), against 257 to 290 s before them.

36 Overload clamps on the amplifier's outputs
=============================================

The charge lost in the overload of note 34 went through the reset switches.
In a 2 pF overload at fs_hot each output sat at 1.68 to 1.70 V for half of
every period, 0.2 V below VDD, where the lvt pfet of each reset switch
(gate and body at VDD) conducts from the output into the input: 45 to 70 nA,
0.95 pC into INP and 0.60 pC into INN over the three periods, 0.35 pC of
difference that the feedback pseudo-resistors take milliseconds to return.
The nfets and the pseudo-resistors moved less than 6 fC. After the overload
the amplifier was linear, with the outputs at 1.55 and 0.15 V held by 5 mV
at its inputs, not latched. With the reset pfets' gates held 0.5 V above
VDD in a copy of the run, the figure read -1.57 % against -64.8 %.

Each output now has a clamp, a pfet_01v8_hvt of 80/0.5 from the output to
VSS whose gate is the PMOS cascode's booster output (M74 on OUTN with CGPN,
M75 on OUTP with GPP). In an overload the booster pulls its output to its
floor, near 0.3 V, and the clamp then sinks the whole fold current, so the
output stops near 1.43 V, where the reset pfet leaks 1 nA or less. In the
linear range the clamp is off; the hvt device draws 0.19 nA at +0.40 V a
side at ss_hot. A first clamp of standard Vt from the fold node to VSS
recovered the overload as well but took the OTA gain at ss_hot and
+-0.40 V a side from 89.7 to 77.4 dB, because the booster's output falls at
the edge of the swing and that device's current then followed the output.

On the extracted core the overload reads -1.65 % at fs_hot (-1.63 % for a
-2 pF overload), -1.56 % at ff_hot, -0.34 % at tt and +0.31 and +0.33 % at
ss_cold and ss_hot. At fs_hot and +1.8 pF the channel read settling
0.024 % against 0.027 %, gain error -1.20 % against -1.16 % and drift
-1.33 against -1.67 V/s; the OTA gain at ss_hot is 89.4 dB and the least
phase margin 65.9 deg at fs_hot (one run each, helper clone of 22fb3db).
During the overload HOLD still swings down to 0.27 to 0.38 V and ends at
0.75 V, and the outputs still reach 0 V on the low side, where the reset
nfet leaks 40 pA at fs_hot. With the overload held for ten periods instead
of three (copies of the CI run folders of commit 2d7c727, outside CI) HOLD
dipped to 0.249 V at fs_hot and 0.139 V at ss_cold and came back to 0.718
and 0.786 V with no reset, and +80 fF read -1.70 % and +0.22 %.

The clamps cost some of the release row's margin. Released at fs_hot with
+160 fF applied, the output reaches 1.40 V, where the clamp already draws
current, and the reading moved from -1.95 % to -2.67 % with the clamps
alone, to -2.84 % with the double-bank CMFB of note 37 alone (whose lower
output CM takes the low side to 0.28 V), and to -2.92 % with both (one run
each, of commits 22fb3db, b2d0415 and 10d19e8 against the CI run of
b129355; the row's limit is 4 %).

37 Double-bank CMFB on a larger VBN
===================================

The double bank of note 33 held the output CM 54 mV above VCM at fs_hot and
31 mV at tt. Copies of the channel runs with CMFB, VBN and the bank plates
saved split it in two. The OTA's sinks need more than the two units that
VBN sets: the output branch carries 24.6 uA at tt and 34.7 uA at fs_hot
against 19.5 and 26.6 uA from two units at VBN, because the tail runs about
6 % under its mirror at 0.2 V of VDS, so the pair takes less than the fold
gives. That put CMFB 17.6 mV (tt) and 32.5 mV (fs_hot) above VBN. The banks'
switches left a net 2.1 to 3.2 fC of electrons per bank and side on 150 fF,
another 14 to 22 mV.

VBN is now made from 1.3 units (M13 of the bias at 39/4), which covers both
parts. On the extracted core the output CM then sits +9.7 mV from VCM at
fs_hot, -3.1 mV at tt, -5.4 mV at ss_hot and -24.8 mV at ff_hot, and
alternates by 0.5 to 1.7 mV, against 65 mV at fs_hot with one bank. At
fs_hot and +1.8 pF settling reads 0.037 % and the gain error -1.12 %,
with the overload clamps of note 36 (commit 10d19e8, one run each). Power at
tt rose from 0.938 to 0.944 mW, and the resolution estimate at ss_hot from
7.06 to 7.53 aF (the clamps alone left it at 7.06 aF). Whether the larger
VBN or the second bank's load on the outputs raised it was not run.

Two other references were tried on copies of the extraction and left out.
A switched-capacitor integrator low-passing CMFB into the reference caught
the banks' switch charge on its own node and read +56 to +65 mV. A replica
of the output branch in the bias (a fold copy less a tail copy into a sink
finger) read 50 to 80 mV high over the corners, because the difference of
two large currents multiplies any VDS error about eleven times and the
tail copy's drain cannot sit where the OTA's does without VCM in the bias.
The fixed ratio does not track the corners, so ff_hot, where the tail has
more VDS and the fast PMOS lowers the switch charge, sits 25 mV low. Nor
does it track mismatch: in the trim mismatch record of the kaptrim plan
review record, section 5 (one bank, tt), the output CM offset spread with a sigma of 19 mV over 8
samples, and the row on the offset holds the nominal run only.

At a zero baseline the settling figure at fs_hot rose from 0.144 % to
0.305 %. It is set by the first edge after the release, whose step is
23 mV, and its 0.071 mV error is the zero plateau's ramp of 0.03 to
0.05 mV per half period, the inputs' CM drift of about -2.1 V/s through
the 1.15 pF sensor-to-dummy imbalance. With one bank that ramp alternated
by phase and this edge fell in its small phase.

38 Truncation tolerance and bench time
======================================

ngspice cuts its truncation tolerance trtol from 7 to 1 in any circuit
that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A'
devices" in every channel log), because the code models of its analog
library give no truncation error of their own. The channel deck's only
XSPICE devices are the trim logic in d_cosim and its bridges, so the
channel ran with a time-step control seven times tighter than the fixed-code
decks, and the larger `trtol` of note 29 changed nothing because this cut
overrode it. The control variable `xtrtol` sets the value used instead.

Copies of the channel run at fs_hot and +1.8 pF on the extraction of
2ac2c21 (one batch of thirteen runs side by side on eight cores, CPU
seconds by /usr/bin/time, iterations from ngspice's `rusage`) read:

.. list-table::
   :header-rows: 1

   * - integration
     - CPU, s
     - iterations
     - settling, %
     - drift, V/s
   * - trapezoidal, trtol 1, 100 ns (before)
     - 498
     - 74,371
     - 0.0373
     - -1.070
   * - Gear, trtol 7, 100 ns
     - 455
     - 65,225
     - 0.0375
     - -1.115
   * - Gear, trtol 7, 200 ns
     - 424
     - 63,437
     - 0.0342
     - -0.948
   * - Gear, trtol 12, 100 ns
     - 386
     - 58,528
     - 0.0421
     - -1.351

The trapezoidal rule at trtol 7 took a third less CPU, but it rang from
step to step on the settled output, 0.26073, 0.26045, 0.26072 V at 100 ns
apart, and the settling figure read 0.279 %. With its damping factor
`xmu` at 0.4 the ringing went and settling read 0.0388 %, but the inputs'
CM drift at ff_hot and -1.8 pF read -5.52 V/s against -4.55 V/s, over the
row's 5 V/s (that blend with the backward Euler rule is only of first
order, the likely cause, which was not run further). Gear at trtol 7 read -4.55 V/s there, and with a
200 ns step cap -4.61 V/s, settling 0.0599 % against 0.0611 % and 373 s
against 454 s in one batch. The channel deck now runs Gear at trtol 7 (the default that
every other deck keeps) with a 200 ns cap; trtol 12 is not used because it
loosens the control beyond ngspice's default and moved the drift by a
quarter at fs_hot. A 300 ns cap saved 1 % more.

The channel's Cf was the integral of the reference's current over the
ramp divided by the swing. The current is flat at 171.300 fF times the
ramp's rate through the ramp, but the integral takes half of the first and
last steps, whose lengths follow the solver: it read 171.37 fF at trtol 1
and 170.81 fF at trtol 7, which moved the gain error by 0.3 points.
channel_figures.py now takes the median current over the middle half of
the ramp over the ramp's rate, which reads 171.300 fF under every setting
above; the offset and release decks take the current mid-ramp times 1 us,
as the overload deck did.

Each signal plateau of the channel bench now holds three drive edges
(15 and 13 us, against 25 and 28 us), and the run ends at 201 us instead of
226 us. The first full period after a signal step already holds the
demodulated level within 0.1 mV of the plateau's end (the copy of the run
above), and with the same solver settings the gain error at fs_hot and
+1.8 pF moved from -1.162 % to -1.165 %. The zero-signal plateau keeps its length: the drift decays after
the release, and read over a window that ends 5 us earlier it reads
-5.03 V/s at ff_hot and -1.8 pF against -4.61 V/s.

The offset and release decks take steps of up to 100 ns, where they held
20 ns before, and are integrated by Gear, which read
-0.00088 fF and -2.902 % at tt and fs_hot against -0.00090 fF and
-2.921 % at 20 ns, in 137 and 129 s against 177 and 173 s (two batches
of about the same load). The offset
deck releases its reset after two periods instead of four and reads a
period and a half after the release: with equal arms the feedback
pseudo-resistors carry no signal, and at tt the nominal run and samples 3
and 9 read -0.0019, -0.0074 and -0.0030 fF against -0.0009, -0.0010 and
-0.0014 fF, against a limit of 2 fF; with one period of reset they read
up to 0.031 fF, so two are kept. The release deck keeps its four periods
of reset (note 29) and reads at the ends of the second period after the
release instead of the fourth, which is what its row describes and reads
up to 0.12 points worse at the hot corners: -3.005 % at fs_hot and
-3.025 % at ff_hot against -2.902 and -2.910 %, +0.244 % at ss_cold
against +0.263 %, and -0.357 % at tt either way. The overload deck keeps
the trapezoidal rule, where Gear took 238 s against 200 s, and takes
steps of up to 200 ns, which read -1.688 % and +0.233 % at fs_hot and
ss_cold against -1.681 % and +0.218 % in 5 to 7 % less CPU.

The first CI run with these decks (commit b7cd73a) failed one of its 25
channel runs, at ss_hot and a zero baseline: the run finished, but its log
held "Error: time reversal (0.000105033447->0.0001050334314) in Icarus
Shim VPI!". The trim logic had been advanced to a TRIM_CLK edge inside a
step that the solver then rejected and retook 15.6 ps earlier. ngspice's
Icarus shim reports a lead of the logic over the analog time of more than
one tick of the logic's time, and that tick was the 1 ps precision of the
RTL's timescale; none of the 25 channel logs of the CI run of 23d404b,
at trtol 1, held a reversal. The RTL and its co-simulation wrapper now run in whole
nanoseconds (timescale 1ns / 1ns), against the logic's margins of 12 ns or
more, so a retake inside one nanosecond is no longer a reversal, and a
longer one would still be reported. Rerun with 1 ns ticks, that case read
settling 0.0025 %, drift -0.394 V/s and gain error +0.261 % against
0.0025 %, -0.400 V/s and +0.261 % in the flagged run, and fs_hot at
+1.8 pF read settling 0.0348 % and drift -0.964 V/s against 0.0342 % and
-0.948 V/s; neither logged a reversal. The testbenches of the logic keep
their own 1 ps precision.

With all of this, `.ci/run` on a clean clone of ae3d259 (eight cores,
/usr/bin/time) took 23 min 45 s of wall time and 172 CPU-minutes, against
41 min 13 s and 303 for 23d404b, with every figure of both configurations
met as before apart from the model row. The 25 channel runs took 7,137 s
of wall time in all against 11,471 s, the 17 offset runs 960 s against
3,200 s, the 10 release runs 750 s against 1,663 s and the 5 overload runs
680 s against 988 s, eight runs side by side in both. Copies of the
channel run with the deck of d8f5865 took 339 s of CPU at fs_hot and
+1.8 pF and 352 s at ff_hot and -1.8 pF in a batch of ten runs side by
side (a 300 ns cap: 334 and 351 s).
