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

The table below holds the locked rows of the specification. Each figure is the worst over the
corners that its row names, from the sign-off run that `.ci/run` made on a clean clone of the
commit before the last bench change (`signoff run signoff/waitra.toml`, schematic with estimated
wire loads), except where the run column names another. The drawn core's row comes from `signoff
run signoff/core.toml` in the same run, on the extracted ota and cmfb.

| row | limit | worst figure | run |
|---|---|---|---|
| fc_trimmed | 1.44 to 1.56 MHz | 1.4873 to 1.5176 MHz | trim, five corners (ss_cold, ff_cold) |
| fc_trimmed_mismatch | 1.44 to 1.56 MHz, 20 samples | 1.4882 to 1.5189 MHz at tt and ff_hot; ss_cold sample 8 read 0.285 MHz with node 2 latched, and 1.4940 MHz after the fix below | trim, tt, ss_cold, ff_hot |
| fc_code0 | at most 1.5 MHz | 1.4649 MHz | bracket, ff_cold |
| fc_code31 | at least 1.5 MHz | 1.6486 MHz | bracket, ss_hot |
| group_delay_100k | at most 250 ns | 222.33 ns | trim, ss_hot |
| atten_4p5M | at least 24 dB | 28.04 dB | trim, ff_cold |
| thd | at most -40 dBc | -54.14 dBc | thd, ff_cold |
| noise | at most 250 uVrms | 104.46 uVrms | noise, tt |
| supply_current | at most 2.5 mA | 1.9548 mA | supply, tt |
| function_tt | at most 0.5 dB | 0.0688 dB | trim, tt |
| function_corners | -6.52 to -5.52 dB | -6.0533 dB | function, ff_cold, vdd 3.0 V, codes 16, 15, 0, 31, 21, 10 (run after the deck moved to backward Euler, ss_cold and ff_cold) |
| buffer_phase_margin | at least 60 deg | 81.8 deg | buffer, ff_hot |
| cm_phase_margin | at least 60 deg | 63.8 deg | cmloop, ff_hot, node 2 |
| cm_startup | at most 50 us | 13.80 us at tt; the other corners had not finished | startup (a run of the deck alone, tt) |
| thd_stretch | at most -50 dBc | -54.14 dBc, met at every corner | thd, ff_cold |
| fc_trimmed_stretch | 1.47 to 1.53 MHz | 1.4873 to 1.5176 MHz | trim, five corners |
| core_thd | at most -40 dBc | -51.61 dBc, extracted | core, ff_cold (core.toml) |

The project's own row node_cm_error_mismatch holds the worst node common-mode error at the trimmed
code to 20 mV across 20 mismatch samples at tt, ss_hot and ff_cold: at most 6.31 mV (ss_hot) over tt and ss_hot, and 4.62 mV over the first five ff_cold samples, which had finished when this was written. In ss_cold sample 8 the trim bench took an operating point from ngspice's transient fallback
with node 2 1.05 V above vcm and a passband gain still within 1 dB, and read fc 0.285 MHz. The
trim bench now rejects an operating point with any node common mode more than 200 mV from vcm and
retries it with its solver aids. Rerun alone on the same sample's header, the old bench read the
same 0.285 MHz, and the new one retried with rshunt and read fc 1.4940 MHz at code 17 with node
errors of at most 2.17 mV. The other samples of the row were not run again. The thd bench with 20
mismatch samples at ff_cold (`make samples`) gave -53.06 to -54.42 dBc on 19 samples, and sample
11 gave no figure, since the transient's operating point stopped with 'timestep too small'.

Every filter row runs on the schematic. The ota and cmfb are drawn and pass DRC, LVS and the
core's own row extracted, but the whole filter with those cells extracted takes minutes for one
operating point, and that run stands in signoff/pending. Extracted once outside the sign-off run,
fc at code 0 is 1.140 MHz at tt and 1.406 MHz at ff_cold, and at code 31 2.065 MHz at tt and
1.745 MHz at ss_hot (bracket), against 1.187, 1.465, 1.987 and 1.649 MHz on the schematic, so the
trim's ratio table, swept on the schematic, would have to be swept again (`make ratios`) before the
extracted rows are run. The rows of the Verilog-A model, of the trim-register logic and of its
flow are not built yet and stand in signoff/pending with the datasheet and two planted faults.
Every crossing of the ranges held the trim and bracket rows (doc/crossings.rst). The figure below
is the response after trim at tt against the ideal Butterworth at the measured corner (`make
plots`, tt, schematic).

![Response after trim at tt](doc/response_tt.png)

The drawn ota and cmfb are below (`make plots`), ota 163.35 x 176.83 um and cmfb 155.85 x
126.93 um.

![Drawn ota and cmfb](doc/layout.png)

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
and calls it. The last clean-clone run of `.ci/run` had not finished when this was written. The core's
configuration ended SIGNOFF PASS about 7 minutes into it, and the startup deck's 10 ms supply ramp
runs 30 minutes or more at each corner (doc/failures.rst, 1.8), so CI takes well over the 30
minutes aimed at.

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
