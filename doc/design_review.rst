.. --------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. --------------------------------------------------------------------------

==========================
kaptrim plan review record
==========================

1 Findings
==========

The plan was read against the specification by reviewers who had no part in
it. Each finding below names a failing case, and the plan was changed before
the design started. The table gives the case, its severity, the fix and the
test or run that covers it. A run that does not exist yet is named as not
covered, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Strobing the comparator, registering DECIDE and changing the code on
       one edge made every trial use the previous decision. At tt and
       +0.9 pF the search ended at code 0 or 32 instead of 22.
     - high
     - Strobe at the CLK edge, TRIM_CLK about 20 ns later, drive edges 40 ns
       or later. The code changes under AMP_RESET.
     - Channel bench at tt and +0.9 pF prints the code and the residual
       (row function_tt and the residual row). The trim testbench's channel
       stand-in changes DECIDE only a comparator delay after the strobe.
   * - DR2
     - A PMOS input pair had about 0.07 V of tail headroom at 1.7 V and
       -20 C.
     - high
     - nfet_01v8_lvt input pair, pfet_01v8_lvt wherever a PMOS must conduct
       at 1.7 V.
     - Gain and function rows at ss_cold on the channel bench. The OTA gain
       bench (row ota_dc_gain) gives the DC gain at the centre and at
       +-0.35 V a side at every corner, and was run once at sf_cold outside
       CI (section 5).
   * - DR3
     - Standard-threshold transmission gates near 0.8 V sat in a dead band at
       ss_cold.
     - medium
     - kaptrim_switch of lvt devices, sized for the demodulator's 5 kOhm.
     - Switch bench (row switch_ron) over 0.3 to 1.3 V at every corner;
       residual row at ss_cold.
   * - DR4
     - The swing budget missed the output centre offset, and a bench with a
       switched capacitance moves the whole signal charge at the next edge.
     - high
     - Sensor arms in charge form, final code loaded under reset, swing of
       +-0.35 V a side at ss_cold.
     - Channel bench models each arm as I = d(C(t)V)/dt and prints each
       side's peak excursion (excursion_p_v, excursion_n_v) beside the
       function error.
   * - DR5
     - The settling figure on the zero-signal edges is below the solver's
       tolerance. The premise was wrong: the trim leaves up to one LSB, not
       about 2 fF, so the zero-signal step is 0.14 to 0.20 V (FC2).
     - medium
     - First fix, now withdrawn: settling taken only on the edges after the
       +80 fF and -80 fF steps. The figure is now the worst over every edge
       after the final release whose step is 20 mV or more, against the end
       of the same half period, reltol 1e-4.
     - Channel bench (settle_error_pct, settle_zero_error_pct) and the test
       of the figure script on zero-signal edges that settle worse than the
       signal edges. The run at reltol 1e-5 is recorded in section 5.
   * - DR6
     - The budgets left out the input pair's gate capacitance and took the
       flicker corner at DC.
     - medium
     - Cin of 17 pF in every budget, input length chosen for the lowest
       folded noise, DC gain of 80 dB or more.
     - Noise bench folds the output noise at the odd harmonics of 100 kHz,
       flicker included, with the real input pair, sensor, DAC and dummy.
   * - DR7
     - Unequal coupling of a 1.8 V clock line into MEMBRANE and the dummy
       input uses the whole offset budget.
     - medium
     - Net unequal coupling held to 0.5 fF by symmetric routing with
       grounded shields.
     - Not covered yet. It needs the drawn core and the offset bench on its
       extracted netlist, which do not exist yet.
   * - DR8
     - The DAC reaches only 2.15 pF at cap_low.
     - low
     - The 40 fF unit stays, OUT_OF_RANGE flags a baseline beyond reach, and
       the range at cap_low is stated as unmet.
     - Row dac_reach at tt. The trim testbench checks OUT_OF_RANGE at
       +-2.6 pF. The channel run at ff_hot with 2.4 pF is recorded in
       section 5.

2 Cases from a second reading
=============================

Two more cases were found by reading the plan and the specification. They
were not simulated when they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 36 28 30

   * - Case
     - Failing case
     - Status
     - Test or run
   * - R2.1
     - A stored code released with pressure applied (+160 fF at ss_cold)
       steps the output by 0.48 V a side at the first edge, so the centre
       sits 0.24 V off and the OTA leaves its high-gain range for seconds.
     - Held for the plan, handled by the design as it stands. The output
       leaves the +-0.35 V range as predicted (0.48 to 0.63 V a side), but
       the reading after the release stays within 1.5 % at every corner
       (worst at ff_hot with +160 fF, CI run of 5d563e8) with the
       gain-boosted OTA and the 26-pair pseudo-resistors, and within 3.6 %
       before the boosters. A fast-recovery mode of the pseudo-resistors is not
       built.
     - Release bench (row release_under_pressure) releases a stored code
       with +160 fF and -160 fF applied at every corner.
   * - R2.2
     - The offset bench holds only mismatch samples, while the main offset
       source is layout coupling into the two inputs.
     - Not built yet. There is no drawn core.
     - Listed on the pending list with the core layout.

3 Review of the first cut
=========================

The first cut of the whole channel on schematics was reviewed by reading
its netlists, decks and scripts, by recomputing figures from the waveforms
of a CI run, and by single-corner runs at corners outside CI. The findings
and their covering tests or runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - At fs, 1.9 V, 85 C with low passives and a +1.8 pF baseline the
       settling figure read 0.110 % and the gain error -0.45 %, because the
       26-pair pseudo-resistors fell to about 10 GOhm a side.
     - high
     - fs_hot is a corner of every row. The feedback pseudo-resistors are
       78 pairs at W/L 0.42/11, 30 GOhm a side at fs_hot (design note 22).
     - Every row at fs_hot in CI: settling, gain, function and residual on
       the channel bench. On the schematics the settling figure at fs_hot
       is 0.068 %. On the first extracted core it was 0.97 % at fs_hot
       and 0.33 % at ff_hot, from the wells of the hold's filter
       pseudo-resistors; with those wells shared on the capacitor's side it
       was 0.197 % and 0.164 % (design note 26), and with the input CM
       hold's late release (DC1, design note 32) it is 0.027 % at fs_hot in
       the CI run of b129355.
   * - FC2
     - The settling figure skipped the zero-signal edges, where droop is
       largest as a share of the step (0.185 % at fs_hot).
     - medium
     - The figure is the worst over every edge after the final release
       whose step is 20 mV or more.
     - Channel bench (settle_error_pct, settle_zero_error_pct); test of the
       figure script with zero-signal edges that settle worse than the
       signal edges, in both orders, and with a step under 20 mV.
   * - FC3
     - The gain rows are normalised to a spare feedback pair, so a pair
       sized at 150 fF reads no error.
     - medium
     - The gain rows take Cf's design value at the corner from four 50 fF
       kit units in the bench, apart from the drawn pair, and a row holds
       the drawn pair at tt (design note 25).
     - Row core_feedback_capacitance on the extracted core (core bench, 198
       to 202 fF at tt, 200.3 fF); gain and function rows at every
       corner.
   * - FC4
     - Parent netlists carried copies of their children, which could stand
       in for a drawn child's extraction.
     - medium
     - Each xschem netlist keeps its top cell only, and the core's SPICE
       references its leaves (design note 23).
     - No parent netlist in build/xschem holds a child's body
       (tests/test_netlists.py). The channel, offset and release runs of the
       CI run of fadb818 log no redefinition. The clock generator, noise and
       loop benches, which reach one listed leaf through two listed cells,
       still log a redefinition of identical text written by the tool,
       which the pending list holds.
   * - FC5
     - The resolution row had 4 % margin on a schematic estimate.
     - medium
     - Noise contributors taken at the worst corner, and the amplifier
       sized for 8 aF or less at every corner with 1.0 mW or less at tt.
     - Resolution row and the project's rows resolution_margin (8 aF at
       every corner) and power_budget (1.0 mW at tt); the breakdown and
       the attempt at 5 aF are recorded in section 5.
   * - FC6
     - No leakage budget for the MEMBRANE pin.
     - medium
     - The datasheet is to give the largest MEMBRANE leakage that keeps the
       function row at the hot corners.
     - Not covered yet. It is a recorded datasheet run, not built.
   * - FC7
     - Reference noise folds in through the 5 pF arms.
     - low
     - The datasheet is to state the reference noise requirement.
     - Not covered yet. It is a recorded datasheet run, not built.
   * - FC8
     - The recorded crossings predate the gain boosters.
     - low
     - The crossings are run again on the final schematics.
     - Crossing runs in section 5, naming their commit.

4 Review of the drawn core
==========================

The drawn core of commit 55a87d3 was reviewed by reading the layout script,
the extracted couplings, the decks and the channel waveforms of a CI run,
and by single-corner runs on copies of the extraction. The findings and
their covering tests or runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DC1
     - After the final release the input CM hold's servo moved the inputs'
       CM by about -12 V/s at fs_hot, which the 1.15 pF sensor-to-dummy
       imbalance turned into a differential ramp; settling 0.199 % at
       fs_hot and +1.8 pF.
     - high
     - The hold's shorts are released 0.5 to 1.2 us after the reset
       switches, and SERVO carries 8 pF (design note 32).
     - Settling row on the extracted core at every corner; row
       input_cm_drift (5 V/s, channel bench, five baselines, every corner).
       The rest point with the clocks stopped is shown at fs_hot and
       ff_hot only, and is on the pending list; 1 ms runs at every
       corner and 3 ms runs at fs_hot and ff_hot are in section 5.
   * - DC2
     - About a tenth of the drawn Cf was wiring and fringe that does not
       follow the MIM corner, about -1.4 % of gain at cap_low.
     - medium
     - Top plates contacted by a strip, straps off the bottom plates, a VSS
       line between the taps; 10 fF a side instead of 18 fF. Four units a
       side are kept, because fewer, larger units follow the corner less
       (design note 31).
     - Row core_feedback_capacitance (200.7 fF at tt); gain and function
       rows at every corner.
   * - DC3
     - The hold latched after an overload at ss_cold, and nothing reset it
       after the trim.
     - medium
     - An nfet beside the SERVO-HOLD short, released late with it (design
       note 32). The overload bench then showed charge lost through the
       reset switches' pfets at fs_hot, so hvt clamps keep the outputs
       below about 1.45 V (design note 36).
     - Row overload_recovery (overload bench: +80 fF read after a 2 pF step
       held for three periods, every corner).
   * - DC4
     - The output CM alternated by phase, 67 mV peak to peak at fs_hot, and
       the OTA gain row did not cover the settled full-scale swing.
     - medium
     - The OTA gain bench sweeps +-0.40 V a side. A double-bank CMFB, with
       VBN made from 1.3 units so the output CM sits near VCM (design notes
       33 and 37).
     - Row ota_dc_gain at +-0.40 V a side, every corner; rows
       output_cm_alternation (5 mV) and output_cm_offset (+-40 mV) from
       the channel bench, five baselines, every corner.
   * - DC5
     - HOLD coupled 55.75 fF to INN and 53.31 fF to INP, and SENSE 4.42 and
       1.24 fF.
     - low
     - The hold capacitors' bottom plate is split under the INJN strap, and
       INP and INN run between bias buses.
     - Couplings from the extraction recorded in design note 32: HOLD 52.69
       and 52.12 fF, SENSE 1.45 and 1.54 fF.
   * - DC6
     - The README claimed a trim-mismatch record that did not exist.
     - low
     - The run was made.
     - Trim under mismatch in section 5.

5 Runs outside CI
=================

The runs below were made once with ``signoff sim`` on the schematics and are
not part of CI. Each names the commit whose circuits it ran.

Settling at a tighter tolerance (DR5)
-------------------------------------

The channel bench was run at tt with a +1.8 pF baseline at reltol 1e-4 and
at reltol 1e-5 (commit ab7188b). The settling figure moved from 0.00033 % to
0.00013 %, both far below the 0.1 % limit, and the gain error from -0.56 %
to -0.59 %. The trim code was 44 in both runs.

Baseline beyond the DAC's reach (DR8)
-------------------------------------

At ff_hot with a +2.4 pF baseline (commit ab7188b), where 63 units reach
2.16 pF, the search ended at code 63 with OUT_OF_RANGE set, and the channel
read a residual of 198 fF.

Corner crossings
----------------

Each block's shortest bench was run at four crossings that the
specification's ranges allow (commit ab7188b). sf_cold is sf at 1.7 V and
-20 C, ff_lowv_hot is ff at 1.7 V and 85 C, ss_passlow is ss at 1.7 V and
-20 C with low resistors and capacitors, and ff_passhigh is ff at 1.9 V and
85 C with high resistors and capacitors. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - ff_lowv_hot
     - ss_passlow
     - ff_passhigh
   * - switch on-resistance, kOhm
     - 1.67
     - 1.02
     - 2.18
     - 0.82
   * - TRIM_CLK edge to drive edge, ns
     - 32.9
     - 37.0
     - 28.0
     - 46.5
   * - comparator decision, ns
     - 9.15
     - 0.82
     - 5.20
     - 0.63
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
   * - plate settling, ns
     - 4.64
     - 3.77
     - 4.48
     - 3.75
   * - bias start-up ratio
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - least phase margin, deg
     - 86.8
     - 87.1
     - 87.2
     - 87.0
   * - resolution, aF
     - 6.41
     - 7.77
     - 6.04
     - 9.18
   * - OTA gain over the swing, dB
     - 76.7
     - 65.4
     - 77.4
     - 79.0
   * - channel function error at +0.9 pF, %
     - -0.79 (code 22)
     - -0.80 (code 22)
     - -1.45 (code 26)
     - -0.53 (code 19)

Every block works at the crossings. The comparator's decision at sf_cold,
9.15 ns, is close to its 10 ns bound. The OTA's gain over the swing in the
table is that of the folded cascode before its cascodes were gain-boosted,
and fell to 65 dB at ff with 1.7 V. The gain-boosted OTA (commit c7bce2c, with the
OTA gain bench's output servo) gives 109.3, 96.0, 110.3
and 113.2 dB at the four crossings, in the order of the table.

Noise contributors (FC5)
------------------------

The per-device noise summary of ngspice was read at ss_hot, the worst
corner, on the schematics. The table gives each group's share of the
folded output noise before and after the amplifier was sized for noise.
The first harmonic carries 81 % of the fold weight and the noise is mostly
thermal.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (557 nV)
     - After (404 nV)
   * - input pair
     - 57.1 %
     - 58.1 %
   * - top PMOS sources
     - 18.5 %
     - 14.1 %
   * - sinks
     - 12.2 %
     - 5.0 %
   * - input CM hold
     - 10.8 %
     - 19.9 %
   * - boosters, drive, DAC and bias
     - 1.4 %
     - 2.9 %

The input pair now carries 200 uA a side in 20 instances of 12/0.5, the top
PMOS sources are 22 units of 30/4 and the sinks 8/2. The resolution is 4.86,
5.81, 7.08, 5.40 and 5.34 aF at tt, ss_cold, ss_hot, ff_hot and fs_hot
(commit 839a6b7, gmin of 10 pS), and the channel takes 0.937 mW at tt.

One attempt was made at the 5 aF stretch row. With 40 instances a side at
400 uA a side the estimate was 5.50 aF at ss_hot and 3.61 aF at tt, for
about 1.66 mW by hand (the channel was not run). Two things limit it: the
pair's thermal noise falls only as 1/I, so every step costs power past the
1.3 mW bound, and the input CM hold's own noise, which does not scale with
the amplifier, is already 38 % of the 5 aF budget at ss_hot.

Crossings on the final schematics (FC8)
---------------------------------------

Each block's shortest bench, the loop bench and the noise bench were run at
five crossings on the schematics of commit 839a6b7: sf_cold (sf, 1.7 V,
-20 C), fs_cold (fs, 1.7 V, -20 C), ff_lowv_hot (ff, 1.7 V, 85 C),
ss_passlow (ss, 1.7 V, -20 C, low resistors and capacitors) and
ff_passhigh (ff, 1.9 V, 85 C, high resistors and capacitors). The results
are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_cold
     - ff_lowv_hot
     - ss_passlow
     - ff_passhigh
   * - switch on-resistance, kOhm
     - 1.67
     - 1.30
     - 1.02
     - 2.18
     - 0.82
   * - TRIM_CLK edge to drive edge, ns
     - 32.9
     - 33.2
     - 37.0
     - 28.0
     - 46.5
   * - CLK to rising TRIM_CLK, ns
     - 25.9
     - 20.9
     - 22.9
     - 17.9
     - 29.2
   * - comparator decision, ns
     - 10.83
     - 1.12
     - 0.87
     - 6.05
     - 0.66
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - plate settling, ns
     - 4.64
     - 3.32
     - 3.77
     - 4.48
     - 3.75
   * - bias start-up ratio, 10 us, 1 ms and 10 ms ramps
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - OTA gain over the swing, dB
     - 108.4
     - 107.4
     - 93.9
     - 109.0
     - 113.0
   * - least phase margin, deg
     - 73.4
     - 71.3
     - 68.9
     - 71.2
     - 70.4
   * - resolution, aF
     - 4.53
     - 4.44
     - 5.43
     - 4.48
     - 6.97

Every block works at the crossings. The comparator's decision at sf_cold,
10.83 ns, misses its 10 ns bound (it was 9.15 ns in the earlier record);
TRIM_CLK registers DECIDE 25.9 ns after the strobe there, so the trim keeps
its order, and the case stands on the pending list.

Parasitics behind the settling on the extracted core
----------------------------------------------------

Channel bench at fs_hot and +1.8 pF on copies of the extracted netlist with
groups of capacitors removed, and a 140 us bench with a fixed code (neither
committed; design note 26). First layout, 140 us bench, HOLD slope in mV/us:
as extracted -1.12, no capacitors -0.09, no capacitors on the filter
pseudo-resistors' nodes +0.03, no capacitors on the feedback
pseudo-resistors' nodes -1.12 with their nodes precharged. Layout with the
filters' wells shared on SERVO and QUIET, settling figure of the channel
bench: as extracted 0.197 %, feedback pseudo-resistors precharged 0.189 %,
no capacitors on the hold's nodes 0.170 %, no capacitors on the feedback
pseudo-resistors' nodes 0.237 %; the wells shared on HOLD and VCM instead,
0.225 %; ff_hot as extracted 0.164 %.

Trim under mismatch (DC6)
-------------------------

The channel bench was run at tt with a +0.9 pF baseline on the extracted
core of commit 0404142, nominal and 8 fixed-seed mismatch samples (seeds 1
to 8 of ``signoff sim --samples 8``), outside CI. The search ended at
code 22 in every sample, as in the nominal run. The residual read 16.57 to
17.19 fF (sigma 0.19 fF) against 16.83 fF nominal, and the gain error
-0.43 to -0.16 % against -0.46 %. The output CM offset spread from -7.5 to
+49.7 mV (sigma 19 mV, nominal +18.9 mV), and the power from 0.927 to
1.003 mW (nominal 0.938 mW). The runs took 257 s of CPU each.

Channel at 1.7 V at the hot corners
-----------------------------------

The channel bench was run at fs_hot and ff_hot with VDD at 1.7 V instead of
1.9 V and a -1.8 pF baseline, on copies of the CI run folders of commit
2d7c727 (extracted core). At fs_hot it read gain error -1.19 %, settling
0.055 %, inputs' CM drift -1.75 V/s, output CM alternation 1.67 mV and
offset +9.8 mV; at ff_hot -1.29 %, 0.048 %, -3.47 V/s, 1.45 mV and
-23.5 mV. Both searches ended at code 52 with sign 1, as at 1.9 V.

The input CM hold over a millisecond
------------------------------------

The overload bench without its overload (fixed code, zero baseline, reset
released at 40 us, +80 fF from 113 us) was run to 1 ms at every corner on
copies of the CI run folders of commit 2d7c727, with HOLD, SERVO and the
inputs' CM read every 100 us. At tt HOLD settled at 0.801 V and
SERVO at 0.802 V within 300 us, and the inputs' CM stayed at 0.766 V. At
ss_hot HOLD rose from 0.793 to 0.800 V between 200 us and 1 ms, SERVO stayed
at 0.788 V and the inputs' CM moved from 0.7435 to 0.7441 V. At fs_hot HOLD
rose from 0.832 to 0.877 V at a falling rate (87 V/s at 350 us, 22 V/s at
950 us), SERVO from 0.804 to 0.807 V, and the inputs' CM fell from 0.792 to
0.790 V, at -3.3 V/s at the end. At ff_hot HOLD rose from 0.841 to
0.865 V (48 V/s at 250 us, 14 V/s at 950 us), SERVO stayed at 0.821 V and
the inputs' CM fell from 0.7564 to 0.7550 V, at -2.1 V/s at the end. At
ss_cold HOLD settled from 0.786 to 0.782 V, SERVO stayed at 0.785 V and the
inputs' CM at 0.760 V. The hold's devices were in their range throughout.
Each run took 20 to 26 CPU-minutes.

The same deck was then run to 3 ms at fs_hot and ff_hot, the two corners
still drifting at 1 ms, on copies of the CI run folders of commit 23d404b
(overload set to zero, HOLD, SERVO and the inputs' CM saved, values below
taken 150 ns before a CLK edge). At fs_hot HOLD peaked at 0.881 V near
1.5 ms and fell back to 0.869 V at 3 ms (-12.6 V/s over the last 200 us),
SERVO rose from 0.804 to 0.8125 V (1.9 V/s at the end), and the inputs' CM
fell from 0.792 to 0.784 V (-2.3 V/s at the end, -3.3 V/s at 1 ms). At
ff_hot HOLD peaked at 0.869 V near 1.8 ms and read 0.867 V at 3 ms
(-3.3 V/s), SERVO rose from 0.820 to 0.823 V (0.85 V/s), and the inputs'
CM fell from 0.756 to 0.751 V (-1.7 V/s at the end, -2.1 V/s at 1 ms).
Within each period HOLD swung over 0.82 to 0.99 V at fs_hot and 0.80 to
0.96 V at ff_hot. An exponential fitted to the inputs' CM between 1 and
3 ms gives a time constant of 4.7 ms and a rest value of 0.773 V at fs_hot,
and 8.4 ms and 0.737 V at ff_hot; SERVO fits 3.1 and 4.1 ms with rest
values of 0.818 and 0.827 V. These rest values are extrapolations, not
reached by a run. The hold's devices' own operating points were not saved
in these runs. Each took about 60 CPU-minutes.

