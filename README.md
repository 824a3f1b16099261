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

The figures below come from `signoff run signoff/kaptrim.toml` (the CI run
of this commit) unless the run column names another. Every figure is from
the schematic netlists. No block is drawn yet, so no figure is from an
extracted layout. A figure that misses its limit stands on the pending list
(`signoff/pending`) with its reason.

RESULTS_TABLE

## 2 Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (`signoff help` describes it). It is not part of this repository.
`signoff run signoff/kaptrim.toml` runs every bench of the configuration at
the typical, slow and fast corners of the specification and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

The locked limits of the specification are copied unchanged into
`signoff/kaptrim.limits.toml`. `signoff/kaptrim.toml` includes them and adds
the cells, benches, rows of the project's own and the planted faults.

## 3 Commands

| Command | What it does |
|---|---|
| `make demo` | runs the channel bench at the typical corner with a +0.9 pF baseline and prints the trim code, the residual and the output at +80 fF and -80 fF |
| `make test` | builds the leaf netlists and the trim logic from source, runs the tests of the measurement scripts, and runs `signoff run` on each configuration in `signoff/` |
| `make logic` | runs the trim logic's self-checking testbench and its reset test in Icarus |
| `make flow` | takes the trim logic through the stock OpenROAD flow and prints its slack and violations |

CI runs `.ci/run`, which installs the Python packages that the scripts use
(`pytest`, `numpy`), calls `make test` and prints the pending list.

## 4 Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | the charge amplifier and the channel, hand-written SPICE above the leaves |
| `rtl/` | the trim logic and its d_cosim wrapper |
| `tb/` | the trim logic's testbenches |
| `benches/` | ngspice benches and their measurement scripts |
| `flow/` | OpenROAD flow set-up of the trim logic |
| `tests/` | tests of the measurement scripts, and planted faults in `tests/faults/` |
| `doc/` | review record and design notes |
