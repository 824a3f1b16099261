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
bits in production.

```
 CLK ─► kaptrim_clockgen ─► STROBE ─────────────────────────────► kaptrim_comparator ─► DECIDE
                         ─► TRIM_CLK ─► kaptrim_trim (SystemVerilog) ─► SIGN, CODE[5:0], AMP_RESET
                         ─► PH/PHB ─► kaptrim_drive ─► PLATE1 ─┤C1├─┐
                                                      PLATE2 ─┤C2├─┤ MEMBRANE
                                   ─► kaptrim_dac (63 x 40 fF) ────┤
                         ─► P1/P2                                   ├─► kaptrim_chargeamp ─► kaptrim_demod ─► OUTP/OUTN
                                    kaptrim_dummy (10 pF + 63 units) ┘    (OTA, Cf pair, pseudo-resistors,
                                    kaptrim_vcm (0.8 V)                    reset switches, CMFB, input CM hold)
```

## 1 Results

The figures below come from `signoff run signoff/kaptrim.toml` inside
`.ci/run` on a clean clone of commit 5d563e8 (2026-12-21), whose verdict was
SIGNOFF OPEN with only the model row open. Every figure is from the
schematic netlists, with junction areas and estimated wire loads; no block
is drawn yet, so no figure is from an extracted layout. "Worst" is the
corner or sample farthest toward the limit. The resolution is an estimate
from .noise, folded over the odd harmonics of the chopper, because ngspice
has no periodic noise analysis.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, whole channel at tt, +0.9 pF | within +-4 % | +0.013 % (code 22, residual +16.9 fF) | tt | schematic |
| function, same run at every corner | within +-4 % | -0.21 % | ff_hot | schematic |
| gain at +80 fF after trim | within +-4 % | -0.21 % | ff_hot | schematic |
| settling 2.5 us after an edge, +1.8 pF | at most 0.1 % | 0.040 % | ff_hot | schematic |
| offset, 16 fixed-seed samples | within +-2 fF | -0.005 fF | tt, sample 3 | schematic |
| resolution in 2 kHz | at most 10 aF | 9.58 aF | ss_hot | schematic, .noise estimate |
| residual after trim, five baselines | within +-60 fF | -39.9 fF | ss_cold, -0.6 pF | schematic |
| phase margin, all amplifier loops | at least 60 deg | 64.9 deg (NMOS-side booster) | ff_hot | schematic |
| bias start-up after a 1 ms ramp | at least 0.9 | 1.00 | ss_cold | schematic |
| power, VDD and VREF | at most 1.3 mW | 0.611 mW | tt | schematic |
| model gain against transistors | within +-2 % | not built | | pending |
| trim testbench failures | 0 | 0 | Icarus | RTL |
| unknown outputs after reset | 0 | 0 | Icarus | RTL |
| setup slack, slow corner, 5 % derate | at least 0 | 7.09 ns | ss 100 C 1.60 V | routed netlist |
| hold slack, fast corner, 5 % derate | at least 0 | 0.236 ns | ff -40 C 1.95 V | routed netlist |
| route and antenna violations | 0 | 0 | | routed layout of the logic |
| resolution, stretch | at most 5 aF | 9.58 aF | ss_hot | schematic, missed |
| nonlinearity, stretch | at most 0.5 % | not built | | pending |

The project adds rows of its own, listed below.

| Row | Limit | Worst | Where |
|---|---|---|---|
| switch on-resistance, 0.3 to 1.3 V | at most 5 kOhm | 2.18 kOhm | ss_cold |
| OTA DC gain at the centre and at +-0.35 V a side | at least 80 dB | 100.8 dB | ss_hot |
| reading after a release at +-160 fF | within +-4 % | -1.43 % | ff_hot, +160 fF |
| TRIM_CLK edge to drive edge | at least 20 ns | 28.3 ns | ff_hot |
| CLK to rising TRIM_CLK | at least 12 ns | 17.2 ns | ff_hot |
| comparator decision | at most 10 ns | 6.06 ns | ss_cold |
| comparator wrong decisions | 0 | 0 | every corner |
| plate settling to 0.1 % | at most 500 ns | 4.87 ns | ss_hot |
| DAC reach at code 63 | at least 2.52 pF | 2.530 pF | tt |

The trim codes of that run are 22 (tt), 19 (ss_cold, ss_hot) and 26
(ff_hot) at +0.9 pF, and 44, 38, 38 and 52 at +1.8 pF. Each output side
swings at most 0.40 V from VCM after trim (tt, +1.8 pF), which is over the
0.35 V planned, because the centre sits up to a half step of the residual
off VCM. The whole CI run took 13 min 41 s on two cores of the design
machine (`taskset -c 0,1`), with the signoff run's spec check at 816 s.
One channel run takes about 42 s of CPU at tt, ss_cold and ff_hot (three
runs at once on the 8-core design machine, timed with /usr/bin/time). Runs made outside CI (the corner crossings, reltol 1e-5 and
a baseline beyond the DAC's reach) are recorded in the kaptrim plan review
record, section 3; they ran on earlier commits, which that record names.

The plot below shows that run at tt; doc/plot_channel.py makes it from the
run's waveforms (`python3 doc/plot_channel.py
build/signoff/kaptrim/spec/channel/tt_baseline_0.9p/channel.dat
doc/plots/channel_tt.png TITLE`). The search sets the sign and then
bits 5 to 0, the demodulated output steps to +0.24 V and -0.24 V around the
residual, and the amplifier's square wave settles well inside each half
period. The two phases of the demodulated output differ by twice the
output centre's offset, which the mean of the two phases removes.

![Channel at tt](doc/plots/channel_tt.png)

A figure that misses its limit, and every part not built yet, stands on
the pending list (`signoff/pending`) with its reason. The real-number model,
the drawn core and the datasheet are among them.

## 2 Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (`signoff help` describes it). It is not part of this repository.
`signoff run signoff/kaptrim.toml` runs every bench of the configuration at
the typical, slow and fast corners of the specification and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

The locked limits of the specification are copied unchanged into
`signoff/kaptrim.limits.toml` and `signoff/kaptrim_core.limits.toml`.
`signoff/kaptrim.toml` includes the first and adds the cells, benches, rows
of the project's own and the planted circuit and logic faults; the core is
listed with its layout, so every row that instantiates it simulates its
extraction. `signoff/kaptrim_core.toml` holds the drawn core to zero DRC
errors, an LVS match and a capacitance extraction, with one row on the core
alone and the planted layout fault.

## 3 Commands

| Command | What it does |
|---|---|
| `make demo` | runs the channel bench at the typical corner with a +0.9 pF baseline and prints the trim code, the residual and the output at +80 fF and -80 fF |
| `make test` | builds the leaf netlists and the trim logic from source, runs the tests of the measurement scripts, and runs `signoff run` on each configuration in `signoff/` |
| `make logic` | runs the trim logic's self-checking testbench and its reset test in Icarus |
| `make flow` | takes the trim logic through the stock OpenROAD flow and prints its slack and violations |
| `make layout` | draws the core with `layout/kaptrim_core.tcl` in Magic and writes `build/layout/kaptrim_core.gds` |

CI runs `.ci/run`, which installs the Python packages that the scripts use
(`pytest`, `numpy`), calls `make test` and prints the pending list.

## 4 Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | the amplifier, the drawn core and the channel, hand-written SPICE above the leaves |
| `layout/` | the Magic Tcl script of the drawn core |
| `rtl/` | the trim logic and its d_cosim wrapper |
| `tb/` | the trim logic's testbenches |
| `benches/` | ngspice benches and their measurement scripts |
| `flow/` | OpenROAD flow set-up of the trim logic |
| `tests/` | tests of the measurement scripts, and planted faults in `tests/faults/` |
| `doc/` | review record and design notes |
