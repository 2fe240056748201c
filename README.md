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

The table below holds the locked rows of the specification and the project's own rows on the
extracted core. Each figure is the worst over the corners that its row names, from the sign-off
run that `.ci/run` made on a clean clone of commit f99603a. The filter's rows come from `signoff
run signoff/waitra.toml` on the schematic with estimated wire loads. The rows marked extracted
come from `signoff run signoff/core.toml`, with every ota and cmfb extracted from its layout and
the dac, vb buffer and bias cell schematic.

| row | limit | worst figure | view | bench, corner |
|---|---|---|---|---|
| fc_trimmed | 1.44 to 1.56 MHz | 1.4874 to 1.5176 MHz | schematic | trim, ss_cold and ff_cold |
| fc_trimmed_mismatch | 1.44 to 1.56 MHz, 20 samples | 1.4851 to 1.5189 MHz | schematic | trim, tt, ss_cold and ff_hot |
| fc_code0 | at most 1.5 MHz | 1.4649 MHz | schematic | bracket, ff_cold |
| fc_code31 | at least 1.5 MHz | 1.6486 MHz | schematic | bracket, ss_hot |
| group_delay_100k | at most 250 ns | 222.33 ns | schematic | trim, ss_hot |
| atten_4p5M | at least 24 dB | 28.04 dB | schematic | trim, ff_cold |
| thd | at most -40 dBc | -54.14 dBc | schematic | thd, ff_cold |
| noise | at most 250 uVrms | 104.46 uVrms | schematic | noise, tt |
| supply_current | at most 2.5 mA | 1.9548 mA | schematic | supply, tt |
| function_tt | at most 0.5 dB | 0.0688 dB | schematic | trim, tt |
| function_corners | -6.52 to -5.52 dB | -6.0533 dB | schematic | function, ff_cold, 3.0 V |
| buffer_phase_margin | at least 60 deg | 81.79 deg | schematic | buffer, ff_hot |
| cm_phase_margin | at least 60 deg | 63.81 deg | schematic | cmloop, ff_hot |
| cm_startup | at most 50 us | 16.39 us | schematic | startup, ss_cold |
| thd_stretch | at most -50 dBc | -54.14 dBc, met | schematic | thd, ff_cold |
| fc_trimmed_stretch | 1.47 to 1.53 MHz | 1.4874 to 1.5176 MHz, met | schematic | trim |
| core_thd | at most -40 dBc | -51.61 dBc | extracted | core, ff_cold |
| fc_trimmed_extracted | 1.44 to 1.56 MHz | 1.4628 to 1.5231 MHz | extracted | trim, ff_cold and ss_hot |
| group_delay_100k_extracted | at most 250 ns | 235.07 ns | extracted | trim, ss_hot |
| atten_4p5M_extracted | at least 24 dB | 26.63 dB | extracted | trim, ff_cold |
| fc_trimmed_stretch_extracted | 1.47 to 1.53 MHz | 1.4628 MHz at ff_cold, missed (stretch) | extracted | trim |

The project's own row node_cm_error_mismatch holds the worst node common-mode error at the
trimmed code to 20 mV across 20 mismatch samples at tt, ss_hot and ff_cold. It is at most
6.31 mV (ss_hot) in the same run. The mismatch samples of the trim at ff_cold, which that row
runs, also show one part that the trim range does not reach: sample 1 takes code 0 and reads
1.5735 MHz. ff_cold is not one of the locked mismatch corners, and the case stands in
signoff/pending. The thd bench with 20 mismatch samples at ff_cold (`make samples`, an earlier
run on the same circuit) gave -53.06 to -54.42 dBc on 19 samples, and sample 11 gave no figure.

Every filter row runs on the schematic, and only the trimmed response runs with the drawn core
extracted (doc/layout.rst, section 5.1). The extracted cells hold each finger as its own device,
about three times the schematic's, and one extracted trim takes 7 to 11 minutes a corner, so the
mismatch run, the bracket, the transients and the loops with the extracted core stay in
signoff/pending. The trim's ratio table was swept on the schematic, and the extracted filter
spans a wider fc range over the codes, which is why the extracted stretch row misses at
ff_cold. The whole filter from a 10 ms supply ramp runs outside the sign-off run (`make
slowramp`, doc/dac.rst, section 3.4). The rows of the Verilog-A model, of the trim-register logic
and of its flow are not built yet and stand in signoff/pending with the datasheet and two
planted faults. Every crossing of the ranges held the trim and bracket rows
(doc/crossings.rst). The figure below is the response after trim at tt against the ideal
Butterworth at the measured corner (`make plots`, tt, schematic).

![Response after trim at tt](doc/response_tt.png)

The drawn ota and cmfb are below (`make plots`), ota 163.35 x 176.83 um and cmfb 155.85 x
126.93 um.

![Drawn ota and cmfb](doc/layout.png)

## 2. Layout of the project

The project is organised as in the table below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: ota, cmfb, dac, vbbuf, bias, and the levels above, ladder and waitra |
| layout/ | the script that draws the ota and the cmfb in Magic from the kit's device generators (draw.py), its floorplan, the merge of the extracted fingers (fingers.py) and the layout picture |
| benches/ | the sign-off decks (bracket, function, buffer, cmloop, startup, core_thd), the slow-ramp deck of make slowramp and the shared fixture |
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
and calls it. The clean-clone run of `.ci/run` on commit cfce98a took 2662 s (44 minutes) on the
8 cores of the build machine, with nothing else running, and gave the same figures as the run on
f99603a in section 1. The waitra configuration's 100 mismatch samples of the trim bench take most
of it, so CI is over the 30 minutes aimed at. The whole filter from a 10 ms supply ramp takes about 40 minutes a corner and
runs by `make slowramp` instead.

| target | what it does |
|---|---|
| make sim | the filter at tt (CORNER=...): trim and bracket with their table |
| make test | pytest, the drawn core and its rules, then the whole sign-off run |
| make layout | draws build/layout/ota.gds and cmfb.gds, extracts them (signoff extract) and merges each device's fingers into build/layout/ota.spice and cmfb.spice, the netlists that the configurations simulate |
| make rules | the project's own LU.b and wide-metal spacing measure on those GDS files |
| make blocks | every block deck at one corner (CORNER=...) |
| make crossings | each block's shortest deck and the filter's trim and bracket at the crossings, on the schematic, into doc/crossings.rst |
| make samples | one command bench over fixed mismatch seeds, on the schematic (BENCH=thd CORNER=ff_cold SAMPLES=20) |
| make slowramp | the whole filter from a 10 ms supply ramp at the five corners (SLOW_CORNERS=...) |
| make ratios | sweeps the trim's ratio table on the filter at tt, the ota and cmfb extracted |
| make stimulus | writes the 100 kHz staircase of the function deck |
| make plots | draws doc/response_tt.png and doc/layout.png |

The trim measures fc once at code 16, picks the code whose ratio in waitra/ratios.csv brings fc
nearest 1.5 MHz, and measures again at that code, all in one ngspice session, so a mismatch
sample keeps its draw. The committed table was swept by `make ratios` on the filter with the ota
and cmfb extracted, as the configurations simulate it.
