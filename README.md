# Waitra

Waitra is a fully differential third-order Butterworth gm-C low-pass filter IP for the transmit
path of an HDSL-2 line card, on IHP SG13G2 with sg13_hv devices at 3.3 V. Its -3 dB corner is
trimmed to 1.5 MHz by a 5-bit code that sets the control voltage vb of every transconductor. The
ladder is a leapfrog simulation of the doubly terminated LC prototype, so the passband gain is
0.5 (-6.02 dB). The transconductor is the cross-coupled quad of "Design of Low Voltage
Operational Transconductance Amplifiers for Analog Applications" (M.Sc. thesis, University of
Calgary, 2001, sections 3.2.1 and 3.5), whose gm = 2 K Vb carries no threshold term.

```
            d[4:0] (1.2 V)       ibias (10 uA from the bench)
                 |                    |
            +----v-----------+   +----v----+  ib to every block, vcm
            | dac            |   |  bias   |--------------------------------+
            | level shifters |   +---------+                                |
            | constant-gm    |  vdac  +-------+  vb (gates of all seven ota) |
            | reference,     |------->| vbbuf |--------------------------+  |
            | rppd string,   |        +-------+                          |  |
            | switch tree    |                                           v  v
            +----------------+
 inp/inn --> [Gin] --> node 1 --> [G21] --> node 2 --> [G32] --> node 3 --> outp/outn
               [GR1]<--'  ^ '--[G12]<--'  ^  '--[G23]<--'  ^  '-->[GR2]     (2 pF per side,
                          |               |                |                 line driver)
                       [cmfb1]         [cmfb2]          [cmfb3]
```

## 1. Results

The table below holds the locked rows of the specification on the schematic, with estimated wire
loads and no layout. Each figure is the worst over the corners that its row names, from the
sign-off run (`signoff run signoff/waitra.toml`) that `.ci/run` made on a clean clone. The bench
and the worst corner are named.

| row | limit | worst figure (schematic) | run |
|---|---|---|---|
| fc_trimmed | 1.44 to 1.56 MHz | 1.4901 to 1.5143 MHz | trim, five corners (ff_cold, ss_cold) |
| fc_trimmed_mismatch | 1.44 to 1.56 MHz, 20 samples | 1.4862 to 1.5177 MHz | trim, tt, ss_cold, ff_hot |
| fc_code0 | at most 1.5 MHz | 1.343 MHz | bracket, ff_hot |
| fc_code31 | at least 1.5 MHz | 1.677 MHz | bracket, ss_cold |
| group_delay_100k | at most 250 ns | 222.1 ns | trim, ss_hot |
| atten_4p5M | at least 24 dB | 28.58 dB | trim, ss_cold |
| thd | at most -40 dBc | -48.57 dBc | thd, ff_cold |
| noise | at most 250 uVrms | 96.5 uVrms | noise, tt |
| supply_current | at most 2.5 mA | 1.666 mA | supply, tt |
| function_tt | at most 0.5 dB | 0.089 dB | trim, tt |
| function_corners | -6.52 to -5.52 dB | -6.069 dB | function, ff_cold, vdd 3.0 V |
| buffer_phase_margin | at least 60 deg | 81.8 deg | buffer, ff_hot, code 31 |
| cm_phase_margin | at least 60 deg | 74.1 deg | cmloop, ff_cold, node 2 |
| cm_startup | at most 50 us | 14.56 us | startup, ss_hot (worst of five cases) |
| thd_stretch | at most -50 dBc | -48.57 dBc, missed at ss_cold and ff_cold | thd, ff_cold |
| fc_trimmed_stretch | 1.47 to 1.53 MHz | 1.4901 to 1.5143 MHz | trim, five corners |

The sign-off run notes that the buffer, cmloop and startup decks reach their operating point
only through ngspice's transient fallback. Their figures are met, and the trim, thd, noise and
supply benches check every response against the passband gain before they use it.

The rows of the Verilog-A model, of the trim-register logic and of its flow are not built yet and
stand in signoff/pending, together with the drawn core and the planted faults. The figure below
is the response after trim at tt against the ideal Butterworth at the measured corner (`make
plots`, tt, schematic).

![Response after trim at tt](doc/response_tt.png)

## 2. Layout of the project

The project is organised as in the table below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: ota, cmfb, dac, vbbuf, bias, and the levels above, ladder and waitra |
| layout/ | the script that draws the ota and the cmfb in Magic from the kit's device generators (draw.py), its floorplan and the layout picture |
| benches/ | the sign-off decks (bracket, function, buffer, cmloop, startup, core_thd) and the shared fixture |
| benches/blocks/ | block characterisation decks, run by `make blocks CORNER=tt` |
| waitra/ | measurement, trim procedure and ratio table, the command benches, the LU.b and wide-metal measure (rules.py), the crossings and mismatch runs |
| signoff/ | the sign-off configurations (waitra.toml for the filter, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | datasheets of the blocks, the drawn core, the crossings, the design note, the design review table and the failures log |
| tests/ | pytest of the measurement, trim, rules, ngspice session and benches, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## 3. Tools

The project needs ngspice with its shared library (libngspice), Magic, Netgen and KLayout, the
IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest and the klayout
module, and `signoff`, the sign-off command installed on the build machine (`signoff help`).
`signoff run` holds every figure against the locked limits and ends with its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending.

## 4. Use

A user runs two commands, `make sim` and `make test`. Each makes its own Python environment in
build/venv from requirements.txt on first use. The test command is `make test`: pytest, the
drawing of the core and its LU.b and wide-metal measure, then `signoff run` on every
configuration in signoff/ after signoff/pending is printed. `.ci/run` installs what the run uses
and calls it. @CITIME@

| target | what it does |
|---|---|
| make sim | the filter at tt (CORNER=...): trim and bracket with their table |
| make test | pytest, the drawn core and its rules, then the whole sign-off run |
| make layout | draws build/layout/ota.gds and cmfb.gds |
| make rules | the project's own LU.b and wide-metal spacing measure on those GDS files |
| make blocks | every block deck at one corner (CORNER=...) |
| make crossings | each block's shortest deck and the filter's trim and bracket at the crossings, into doc/crossings.rst |
| make samples | one command bench over fixed mismatch seeds (BENCH=thd CORNER=ff_cold SAMPLES=20) |
| make ratios | sweeps the trim's ratio table on the filter at tt, the ota and cmfb extracted |
| make stimulus | writes the 100 kHz staircase of the function deck |
| make plots | draws doc/response_tt.png and doc/layout.png |

The trim measures fc once at code 16, picks the code whose ratio in waitra/ratios.csv brings fc
nearest 1.5 MHz, and measures again at that code, all in one ngspice session, so a mismatch
sample keeps its draw. The committed table was swept on the schematic of the first cut and has
not been swept again (see section 1).
