# kaptrim

kaptrim is a capacitance-to-voltage front end for a differential capacitive
pressure sensor, built on SKY130 for 1.7 to 1.9 V and -20 to 85 C. A drive
chopper switches the sensor's two fixed plates between VSS and VREF in
antiphase, so the membrane takes a charge VREF·(C1 - C2) at every edge of the
100 kHz clock. A 6-bit binary DAC of 40 fF MIM units removes the sensor's
baseline. A fully differential folded-cascode charge amplifier with 200 fF
feedback capacitors turns the remaining charge into a square wave, and a
demodulation chopper rectifies it, so the settled output is VREF·ΔC/(2·Cf),
0.24 V for 80 fF. A StrongARM comparator on the demodulated output lets a
successive-approximation search in SystemVerilog set the DAC's sign and six
bits in production. The amplifier with its CMFB, the demodulator and the
plate drive form the drawn core, kaptrim_core, laid out in Magic.

```
 CLK ─► kaptrim_clockgen ─► STROBE ─────────────────────────────► kaptrim_comparator ─► DECIDE
                         ─► TRIM_CLK ─► kaptrim_trim (SystemVerilog) ─► SIGN, CODE[5:0], AMP_RESET
                         ─► PH/PHB ─► kaptrim_drive ─► PLATE1 ─┤C1├─┐
                                                      PLATE2 ─┤C2├─┤ MEMBRANE
                                   ─► kaptrim_dac (63 x 40 fF) ────┤
                         ─► P1/P2                                   ├─► kaptrim_amplifier ─► kaptrim_demod ─► OUTP/OUTN
                                    kaptrim_dummy (10 pF + 63 units) ┘    (OTA, Cf pair, pseudo-resistors,
                                    kaptrim_vcm (0.8 V)                    reset switches, CMFB, input CM hold)
```

## 1 Results

The figures below come from `signoff run` on both configurations inside
`.ci/run` on a clean clone of commit ae3d259 (2026-12-23), on the 8-core
design machine. The verdict of signoff/kaptrim.toml was SIGNOFF OPEN, with
the model row open, and that of
signoff/kaptrim_core.toml SIGNOFF PASS. The core (amplifier, input CM
hold, pseudo-resistors, reset switches, CMFB, demodulator, plate drive and
the Cf pair) is drawn, and every row whose bench instantiates it simulates
its capacitance-only extraction. The other blocks are simulated from their
schematics, with junction areas and estimated wire loads. "Worst" is the
corner or sample farthest toward the limit. The resolution is an estimate
from .noise on the schematics, folded over the odd harmonics of the chopper,
because ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, whole channel at tt, +0.9 pF | within +-4 % | -0.349 % (code 22, residual +16.8 fF) | tt | extracted core |
| function, same run at every corner | within +-4 % | -1.19 % | ff_hot | extracted core |
| gain at +80 fF after trim | within +-4 % | -1.19 % | ff_hot | extracted core |
| settling 2.5 us after an edge, +1.8 pF | at most 0.1 % | 0.041 % | ff_hot | extracted core |
| offset, 16 fixed-seed samples | within +-2 fF | -0.0076 fF | tt, sample 12 | extracted core |
| resolution in 2 kHz | at most 10 aF | 7.53 aF | ss_hot | schematic, .noise estimate |
| residual after trim, five baselines | within +-60 fF | -40.0 fF | ss_hot, -0.6 pF | extracted core |
| phase margin, all amplifier loops | at least 60 deg | 65.7 deg (NMOS-side booster) | fs_hot | schematic |
| bias start-up after a 1 ms ramp | at least 0.9 | 1.00 | every corner | schematic |
| power, VDD and VREF | at most 1.3 mW | 0.944 mW | tt | extracted core |
| model gain against transistors | within +-2 % | not built | | pending |
| trim testbench failures | 0 | 0 | Icarus | RTL |
| unknown outputs after reset | 0 | 0 | Icarus | RTL |
| setup slack, slow corner, 5 % derate | at least 0 | 7.09 ns | ss 100 C 1.60 V | routed netlist |
| hold slack, fast corner, 5 % derate | at least 0 | 0.236 ns | ff -40 C 1.95 V | routed netlist |
| route and antenna violations | 0 | 0 | | routed layout of the logic |
| resolution, stretch | at most 5 aF | 7.53 aF | ss_hot | schematic, missed |
| nonlinearity, stretch | at most 0.5 % | not built | | pending |

The project adds rows of its own, listed below.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| switch on-resistance, 0.3 to 1.3 V | at most 5 kOhm | 2.18 kOhm | ss_cold | schematic |
| OTA DC gain at the centre and at +-0.40 V a side | at least 80 dB | 89.7 dB | ss_hot | schematic |
| reading after a release at +-160 fF | within +-4 % | -3.03 % | ff_hot, +160 fF | extracted core |
| inputs' CM drift after the final release | within +-5 V/s | -4.62 V/s | ff_hot, -1.8 pF | extracted core |
| output CM alternation by phase after trim | at most 5 mV | 1.77 mV | ff_hot, -1.8 pF | extracted core |
| output CM offset from VCM after trim | within +-40 mV | -26.0 mV | ff_hot, -1.8 pF | extracted core |
| +80 fF read after a 2 pF overload | within +-4 % | -1.69 % | fs_hot | extracted core |
| TRIM_CLK edge to drive edge | at least 20 ns | 25.5 ns | fs_hot | schematic |
| CLK to rising TRIM_CLK | at least 12 ns | 15.7 ns | fs_hot | schematic |
| comparator decision | at most 10 ns | 6.06 ns | ss_cold | schematic |
| comparator wrong decisions | 0 | 0 | every corner | schematic |
| plate settling to 0.1 % | at most 500 ns | 4.68 ns | ss_hot | schematic |
| DAC reach at code 63 | at least 2.52 pF | 2.528 pF | tt | schematic |
| offset from coupling, no mismatch | within +-1 fF | -0.0019 fF | tt | extracted core |
| resolution with margin | at most 8 aF | 7.53 aF | ss_hot | schematic |
| power after the noise sizing | at most 1.0 mW | 0.944 mW | tt | extracted core |
| start-up after a 10 us ramp | at least 0.9 | 1.00 | every corner | schematic |
| start-up after a 10 ms ramp | at least 0.9 | 1.00 | every corner | schematic |
| feedback capacitance of the drawn core | 198 to 202 fF | 200.7 fF | tt | extracted core (kaptrim_core.toml) |

The drawn core passes DRC with no error in the kit's KLayout deck and in
Magic's full rules, matches its schematic in LVS and extracts its wiring
capacitance; it measures 370.4 by 506.4 um. The input CM hold releases its
shorts 0.5 to 1.2 us after the amplifier's reset switches and carries 8 pF
on SERVO (design note 32), and the Cf pair holds about 10 fF a side of
wiring instead of 18 fF (design note 31). HOLD couples 52.69 fF to INP and
52.12 fF to INN, and no drive-rate line couples to either input at the
extraction's resolution of 1 aF.

The trim codes of that run are 22 (tt), 19 (ss_cold, ss_hot) and 26
(ff_hot, fs_hot) at +0.9 pF, and 44, 38, 38, 52 and 52 at +1.8 pF. The
output CMFB is double-banked, and its reference VBN is made from 1.3 bias
units, so the output CM alternates by phase by 1.8 mV or less and sits
within 26.0 mV of VCM at every corner (design notes 33 and 37). Hvt clamps
on the amplifier's outputs keep an overload from driving them near VDD,
where the reset switches' pfets leaked charge into the inputs, so the
channel now recovers from a 2 pF overload at every corner (design note 36);
they and the double bank moved the release reading at fs_hot and +160 fF
from -1.95 % to -2.92 %, which the release bench, now read at the end of
the second period after the release instead of the fourth, gives as
-3.00 % (design note 38). Each output side swings at most 0.44 V from VCM
after trim (a transient peak). At a zero baseline the settling figure
reads 0.248 % at fs_hot and 0.228 % at ff_hot, outside the +1.8 pF
condition of the settling row, and the input CM hold has a second, latched
rest point at every corner that no run has yet reached after a reset; both
stand on the pending list. One channel run on the extracted core took 227
to 334 s of wall time in that CI run, eight side by side, and 339 s of CPU
at fs_hot and +1.8 pF in a batch of ten (design note 38). Runs made outside
CI (the noise contributors, the 5 aF attempt, the crossings, the trim under
mismatch) are recorded in the kaptrim plan review record, section 5, with
the commits they ran on. That CI run took 23 min 45 s of wall time and 172
CPU-minutes (10,248 s user and 63 s system by /usr/bin/time), within the
200 CPU-minutes that a 2-core machine's 120 minutes allow; the CI run of
23d404b, before the bench changes of design note 38, took 41 min 13 s and
303.

The plot below shows the channel run at tt and +0.9 pF of that CI run
(extracted core, commit ae3d259); doc/plot_channel.py makes
it from a run's waveforms (`python3 doc/plot_channel.py
build/signoff/kaptrim/spec/channel/tt_baseline_0.9p/channel.dat
doc/plots/channel_tt.png TITLE`). The search sets the sign and then bits 5
to 0, the demodulated output steps to +0.24 V and -0.24 V around the
residual, and the amplifier's square wave settles well inside each half
period.

![Channel at tt](doc/plots/channel_tt.png)

The drawn core is shown below, made from build/layout/kaptrim_core.gds by
`$PYTHON_EXE doc/plot_layout.py build/layout/kaptrim_core.gds
doc/plots/core_layout.png 900` (layout of commit 2d7c727). The OTA sits at
the centre with its common-centroid input pair, the Cf pair and reset
switches above it, the two feedback pseudo-resistors left and right, the
input CM hold at the top with its filters and SERVO and QUIET capacitors to
the upper right, and the CMFB, demodulator and plate drive below.

![Drawn core](doc/plots/core_layout.png)

A figure that misses its limit, and every part not built yet, stands on
the pending list (`signoff/pending`) with its reason. The real-number
model, the datasheet and the CI time are among them.

## 2 Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (`signoff help` describes it). It is not part of this repository.
`signoff run signoff/kaptrim.toml` runs every bench of the configuration at
the typical, slow and fast corners of the specification and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

The locked limits of the specification are copied unchanged into
`signoff/kaptrim.limits.toml` and `signoff/kaptrim_core.limits.toml`.
`signoff/kaptrim_core.cell.toml` lists the drawn core with its layout and
its schematics, and both configurations include it. `signoff/kaptrim.toml`
includes the first limits file and adds the cells, benches, rows of the
project's own and the planted circuit and logic faults; every row that
instantiates the core simulates its extraction. `signoff/kaptrim_core.toml`
holds the drawn core to zero DRC errors, an LVS match and a capacitance
extraction, with one row on the core alone and the planted layout fault.

## 3 Commands

| Command | What it does |
|---|---|
| `make demo` | runs the channel bench at the typical corner with a +0.9 pF baseline and prints the trim code, the residual and the output at +80 fF and -80 fF |
| `make test` | builds the leaf netlists and the trim logic from source, runs the tests of the measurement scripts, and runs `signoff run` on each configuration in `signoff/` |
| `make logic` | runs the trim logic's self-checking testbench and its reset test in Icarus |
| `make flow` | takes the trim logic through the stock OpenROAD flow and prints its slack and violations |
| `make layout` | draws the core with `layout/kaptrim_core.tcl` and the cell scripts beside it in Magic and writes `build/layout/kaptrim_core.gds` |

CI runs `.ci/run`, which installs the Python packages that the scripts use
(`pytest`, `numpy`), calls `make test` and prints the pending list.

## 4 Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | the amplifier, the drawn core and the channel, hand-written SPICE above the leaves |
| `layout/` | the Magic Tcl scripts of the drawn core, one for each cell and one that places them |
| `rtl/` | the trim logic and its d_cosim wrapper |
| `tb/` | the trim logic's testbenches |
| `benches/` | ngspice benches and their measurement scripts |
| `flow/` | OpenROAD flow set-up of the trim logic |
| `tests/` | tests of the measurement scripts, and planted faults in `tests/faults/` |
| `doc/` | review record and design notes |
