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

The table below holds the locked rows of the specification and the project's own rows. Each
figure is the worst over the corners that its row names. Every figure comes from the sign-off run
that `.ci/run` made on a clean clone of commit e78debc (run D), except fc_trimmed_mismatch,
fc_code0, fc_code31 and core_thd, which come from the clean-clone run on commit 98d5b95 (run E).
Run D gave no figure for the bracket at ss_cold and for one mismatch sample of the trim at
ss_cold. Commit 98d5b95 added 1 TOhm node shunts to the bracket deck and a third solver aid to the
trim bench for them and changed nothing else that a bench runs (doc/failures.rst, section 2).
Every filter row runs on the drawn core: each ota and cmfb is Magic's extraction of its layout with
every device's fingers merged into one instance (`make layout`, layout/fingers.py), and the dac,
vb buffer and bias cell, which are not drawn, are schematics with estimated wire loads at the top
level. signoff's own table marks these runs "schematic"; the netlist that each run simulated,
cells.spice in its run folder, holds the ota and cmfb from build/layout/. core_thd comes from
`signoff run signoff/core.toml`, one extracted ota with its cmfb alone. doc/datasheet.rst is the
IP's datasheet.

| row | limit | worst figure | view | bench, corner |
|---|---|---|---|---|
| fc_trimmed | 1.44 to 1.56 MHz | 1.4852 to 1.5099 MHz | ota and cmfb extracted | trim, ss_hot and ff_hot |
| fc_trimmed_mismatch | 1.44 to 1.56 MHz, 20 samples | 1.4883 to 1.5120 MHz | ota and cmfb extracted | trim, tt, ss_cold and ff_hot, run E |
| fc_code0 | at most 1.5 MHz | 1.4951 MHz | ota and cmfb extracted | bracket, ff_cold, run E |
| fc_code31 | at least 1.5 MHz | 1.5481 MHz | ota and cmfb extracted | bracket, ss_hot, run E |
| group_delay_100k | at most 250 ns | 222.32 ns | ota and cmfb extracted | trim, ss_hot |
| atten_4p5M | at least 24 dB | 29.15 dB | ota and cmfb extracted | trim, ss_cold |
| thd | at most -40 dBc | -53.73 dBc | ota and cmfb extracted | thd, ff_cold |
| noise | at most 250 uVrms | 95.91 uVrms | ota and cmfb extracted | noise, tt |
| supply_current | at most 2.5 mA | 1.9832 mA | ota and cmfb extracted | supply, tt |
| function_tt | at most 0.5 dB | 0.1411 dB | ota and cmfb extracted | trim, tt |
| function_corners | -6.52 to -5.52 dB | -6.0544 dB | ota and cmfb extracted, register in standard cells | function, ff_cold, 3.0 V |
| buffer_phase_margin | at least 60 deg | 81.78 deg | ota and cmfb extracted | buffer, ff_hot |
| cm_phase_margin | at least 60 deg | 67.41 deg | ota and cmfb extracted | cmloop, ss_hot |
| cm_startup | at most 50 us | 19.84 us | ota and cmfb extracted | startup, ss_cold |
| thd_stretch | at most -50 dBc | -53.73 dBc, met | ota and cmfb extracted | thd, ff_cold |
| fc_trimmed_stretch | 1.47 to 1.53 MHz | 1.4852 to 1.5099 MHz, met | ota and cmfb extracted | trim |
| model_agreement | at most 3 % | 0.183 % (ss_cold) | model against ota and cmfb extracted | model |
| logic_bench | 0 failures | 0 in 8354 checks | RTL | logic |
| flow_setup_slack | at least 0 ns | 15.0601 ns | routed register | flow, slow corner |
| flow_hold_slack | at least 0 ns | 0.1394 ns | routed register | flow, fast corner |
| flow_violations | 0 | 0 | routed register | flow |
| node_cm_error_mismatch (own) | at most 20 mV, 20 samples | 8.62 mV | ota and cmfb extracted | trim, ss_hot sample 4 |
| ota_gm_code16 (own) | 45 to 79 uS | 53.54 to 69.37 uS (ss_hot, ff_cold) | model fitted to the extracted ota | ota_fit |
| ota_phase (own) | -1.44 to -0.44 deg | -1.135 to -0.660 deg (ss_hot, ff_cold) | ota and cmfb extracted | ota_phase |
| ota_phase_codes (own) | at most 1 deg | 0.404 deg | ota and cmfb extracted | ota_phase, ss_cold |
| core_thd | at most -40 dBc | -51.04 dBc | one ota and cmfb, extracted | core, run E |

The project's own row node_cm_error_mismatch holds the worst node common-mode error at the
trimmed code across 20 mismatch samples at tt, ss_hot and ff_cold. The rows ota_phase and
ota_phase_codes hold the phase of one extracted ota's G at 1.5 MHz, with vb set for G = 60 uS,
within 0.5 degrees of its tt value, and its spread over the vb of codes 0, 16 and 31 at each
corner (doc/ota.rst, section 10). Before the ota was mended, that phase ran from +2.66 to -4.95
degrees over vb 0.30 to 0.78 V at tt. The thd bench with 20 mismatch samples at ss_cold (`make
samples`) was run on 5d0a03b's circuit, before the mend, and gave -53.10 to -54.96 dBc; it was not
run again.

The trim's ratio table was swept on the drawn filter (`make ratios`). It spans fc(31) / fc(0) =
1.640 and follows the dac's design law within 1.8 % at every code. With the phase mended, fc at a
fixed code is 1.58 times higher at ff_cold than at ss_hot, so the codes reach 1.5 MHz at both ends
with little margin (fc at code 0 at ff_cold and at code 31 at ss_hot above) against the 10 % that
the range should keep (doc/failures.rst, section 1.15). The whole filter from a 10 ms supply ramp
runs outside the sign-off run (`make slowramp`, doc/dac.rst, section 3.4). `make crossings` runs
each block's shortest deck, the trim and bracket at the crossings of the ranges and the function
deck at vdd 3.0 and 3.6 V against vddd 1.08 and 1.32 V at each corner. doc/crossings.rst holds its
last run, on the core before the phase mend; on that core the function deck ran at all 20 supply
crossings (doc/failures.rst, section 2), and it was not run on the mended core. A part trimmed at
27 C and kept at its code drifts about -2160 ppm/K (`make drift`, doc/drift.rst), a datasheet
figure (doc/datasheet.rst, section 7). The project has five planted faults, each a patch applied
to a copy: the core's supply tracks given one lane of the routing channel, too close to their
neighbours (caught by DRC), the dac's MSB stuck (fc_code31), the quad's fingers drawn 5 um wide
(ota_gm_code16), the ota's level shift and followers as first drawn (ota_phase) and the trim
register's reset made synchronous (logic_bench). The figure below is the response after trim at
every corner against the ideal Butterworth at 1.5 MHz (`make plots` on commit 709166e, ota and
cmfb extracted).

![Response after trim at the five corners](doc/response.png)

The drawn ota and cmfb are below (`make plots`), ota 183.19 x 180.44 um and cmfb 155.85 x
126.93 um.

![Drawn ota and cmfb](doc/layout.png)

## 2. Layout of the project

The project is organised as in the table below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: ota, cmfb, dac, vbbuf, bias, and the levels above, ladder and waitra |
| rtl/ | the trim register (trim_reg.sv, SystemVerilog) and its self-checking Icarus testbench |
| flow/ | the OpenROAD flow settings and constraints of the trim register |
| model/ | the Verilog-A model of the ota (ota.va, OpenVAF) and its subcircuit in the ota's ports |
| layout/ | the script that draws the ota and the cmfb in Magic from the kit's device generators (draw.py), its floorplan, the merge of the extracted fingers (fingers.py) and the layout picture |
| benches/ | the sign-off decks (bracket, function, buffer, cmloop, startup, core_thd), the slow-ramp deck of make slowramp and the shared fixture |
| benches/blocks/ | block characterisation decks, run by `make blocks CORNER=tt` |
| waitra/ | measurement, trim procedure and ratio table, the command benches (filter, model, logic and flow), the register's netlist in SPICE (gates.py), the LU.b and wide-metal measure (rules.py), the crossings, mismatch, drift and sweep runs |
| signoff/ | the sign-off configurations (waitra.toml for the filter, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the IP's datasheet (datasheet.rst), datasheets of the blocks, the drawn core, the crossings, the drift and the model sweep, the design note, the design review table and the failures log |
| tests/ | pytest of the measurement, trim, rules, ngspice session, benches, model fit, register netlist, logic bench and drift, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## 3. Tools

The project needs ngspice with its shared library (libngspice), OpenVAF, Magic, Netgen, KLayout,
Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts (FLOW_HOME), the IHP SG13G2 kit
under PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, and
`signoff`, the sign-off command installed on the build machine (`signoff help`). `signoff run`
holds every figure against the locked limits and ends with its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending.

## 4. Use

A user runs two commands, `make sim` and `make test`. Each makes its own Python environment in
build/venv from requirements.txt on first use. The test command is `make test`: pytest, the
drawing of the core and its LU.b and wide-metal measure, then `signoff run` on every configuration
in signoff/ after signoff/pending is printed. `.ci/run` installs what the run uses and calls it.
The clean-clone run of `.ci/run` on commit 98d5b95 (run E) took 1799 s (30 minutes) on the 8 cores of the
build machine, with nothing else running beside it. Run D, on commit e78debc, shared the cores with
three function runs of `make crossings` for most of its length. The
filter simulates with the KLU solver, which took the operating point of the extracted filter in a
fourteenth of Sparse 1.3's time (doc/failures.rst, section 1.9). The whole filter from a 10 ms
supply ramp takes about 35 minutes a corner and runs by `make slowramp` instead.

| target | what it does |
|---|---|
| make sim | the filter at tt (CORNER=...): trim and bracket with their table |
| make test | pytest, the drawn core and its rules, then the whole sign-off run |
| make layout | draws build/layout/ota.gds and cmfb.gds, extracts them (signoff extract) and merges each device's fingers into build/layout/ota.spice and cmfb.spice, the netlists that the configurations simulate |
| make rules | the project's own LU.b and wide-metal spacing measure on those GDS files |
| make blocks | every block deck at one corner (CORNER=...) |
| make crossings | each block's shortest deck and the filter's trim and bracket (ota and cmfb extracted) at the crossings, and the function deck at vdd 3.0 and 3.6 V against vddd 1.08 and 1.32 V at each corner, into doc/crossings.rst |
| make samples | one command bench over fixed mismatch seeds, ota and cmfb extracted (BENCH=thd CORNER=ff_cold SAMPLES=20) |
| make slowramp | the whole filter from a 10 ms supply ramp at the five corners (SLOW_CORNERS=...) |
| make ratios | sweeps the trim's ratio table on the filter at tt, the ota and cmfb extracted |
| make gates | synthesises the trim register onto the kit's standard cells and writes it as SPICE (build/logic/trim_reg.sp), for the function deck |
| make logic | the trim register's Icarus bench and OpenROAD flow, outside the sign-off run |
| make drift | trims at 27 C and measures fc at that code at -40, 27 and 85 C for tt, ss and ff, into doc/drift.rst |
| make sweep | all 32 codes at every corner on the model filter, into doc/sweep.rst and doc/fc_code.png (20 to 27 minutes on 3 cores) |
| make stimulus | writes the 100 kHz staircase and the trim register loads of the function deck |
| make plots | draws doc/response.png, doc/group_delay.png and doc/layout.png |

The trim measures fc once at code 16, picks the code whose ratio in waitra/ratios.csv brings fc
nearest 1.5 MHz, and measures again at that code, all in one ngspice session, so a mismatch
sample keeps its draw. The committed table was swept by `make ratios` on the filter with the ota
and cmfb extracted, as the configurations simulate it.

The function bench loads its codes through the trim register as the kit's standard cells in
SPICE, not through d_cosim. `make gates` synthesises rtl/trim_reg.sv with Yosys onto the kit's
typical Liberty and writes one SPICE line a cell (waitra/gates.py), and signoff supplies the
cells' transistor netlists from the kit. The register then runs at the corner's process and
vddd, so the level shifters of the dac are driven by real 1.2 V cell outputs, down to vddd =
1.08 V at ss_cold, and code 16 at power-up comes from the flip-flops' own reset while rst_n is
held low through the supply ramp. d_cosim would have put ideal bridges between the logic and the
dac. The register is twelve cells, clocked only in bursts of three edges at each load, so it
adds little to the run time of the bench.
