# Waitra

Waitra is a fully differential third-order Butterworth gm-C low-pass filter IP for the transmit
path of an HDSL-2 line card, on IHP SG13G2 with sg13_hv devices at 3.3 V. Its -3 dB corner is
trimmed to 1.5 MHz by a 5-bit code that sets the control voltage vb of every transconductor. The
ladder is a leapfrog simulation of the doubly terminated LC prototype, so the passband gain is
0.5 (-6.02 dB). The transconductor is the cross-coupled quad of "Design of Low Voltage
Operational Transconductance Amplifiers for Analog Applications" (M.Sc. thesis, University of
Calgary, 2001, sections 3.2.1 and 3.5), whose gm = 2 K Vb carries no threshold term. The pin
track selects the mode. In tracking mode (track = 1, the mode every bench powers up in) the tune
cell locks a ninth transconductor to a code-selected rppd resistor and drives vb from that loop,
so a part trimmed once at 27 C holds fc within 0.14 % from -40 to 85 C at typical passives
(`make drift`). In direct mode the dac's tap drives vb, as
before the tune cell existed, and fc drifts about -2160 ppm/K at a fixed code.

```
            d[4:0], track (1.2 V)      ibias (10 uA from the bench)
                 |                          |
            +----v-----------+         +----v----+  ib to every block, vcm
            | dac            |  vp     |  bias   |-----------------------------+
            | constant-gm    |-------+ +---------+                             |
            | reference,     | vdac  | +-----------------+                     |
            | rppd string    |-----+ +-> tune: master ota |                     |
            +----------------+     +---> + cmfb, R(k),    | vbin +-------+      |
                                         | integrator,    |----->| vbbuf |--+   |
                                         | mode mux       |<--+  +-------+  |   |
                                         +----------------+   |     vb      v   v
                                                              +------- to all eight ota
 inp/inn --> [Gin] --> node 1 --> [G21] --> node 2 --> [G32] --> node 3 --> outp/outn
               [GR1]<--'  ^ '--[G12]<--'  ^  '--[G23]<--'  ^  '-->[GR2]     (2 pF per side,
                          |               |                |                 line driver)
                       [cmfb1]         [cmfb2]          [cmfb3]
```

## 1. Results

The table below holds the locked rows of the specification and the project's own rows. Each figure
is the worst over the corners that its row names, and every filter row runs in tracking mode unless
it says otherwise. The figures come from run K, the sign-off run that `.ci/run` made on a clean
clone of commit 6d90271 (section 4). Runs H, I and J, on cb92a0c, 734c513 and f3ed131, gave the same
figures in every row that gave a figure at all its corners there; each failed on a fault of a bench
or a planted case listed in doc/failures.rst (section 2). Every filter row runs on the drawn core:
each ota and cmfb is Magic's extraction of its layout with every device's fingers merged into one
instance (`make layout`, layout/fingers.py), and the dac, tune cell, vb buffer and bias cell, which
are not drawn, are schematics with estimated wire loads at the top level. signoff's own table marks
these runs "schematic"; the netlist that each run simulated, cells.spice in its run folder, holds
the ota and cmfb from build/layout/. core_thd comes from `signoff run signoff/core.toml`, one
extracted ota with its cmfb alone. doc/datasheet.rst is the IP's datasheet and doc/tune.rst the tune
cell's.

| row | limit | worst figure | view | bench, corner |
|---|---|---|---|---|
| fc_trimmed | 1.44 to 1.56 MHz | 1.4800 to 1.5007 MHz | ota and cmfb extracted | trim, tt and ss_hot |
| fc_trimmed_mismatch | 1.44 to 1.56 MHz, 20 samples | 1.4612 to 1.5295 MHz | ota and cmfb extracted | trim, ff_hot and ss_cold samples |
| fc_code0 | at most 1.5 MHz | 1.0730 MHz | ota and cmfb extracted | bracket, ff_hot |
| fc_code31 | at least 1.5 MHz | 1.7215 MHz | ota and cmfb extracted | bracket, ss_hot |
| group_delay_100k | at most 250 ns | 221.99 ns | ota and cmfb extracted | trim, tt |
| atten_4p5M | at least 24 dB | 29.28 dB | ota and cmfb extracted | trim, ss_hot |
| thd | at most -40 dBc | -53.80 dBc | ota and cmfb extracted | thd, ff_cold |
| noise | at most 250 uVrms | 96.97 uVrms | ota and cmfb extracted | noise, tt |
| supply_current | at most 2.5 mA | 2.2764 mA | ota and cmfb extracted | supply, tt |
| function_tt | at most 0.5 dB | 0.1386 dB | ota and cmfb extracted | trim, tt |
| function_corners | -6.52 to -5.52 dB | -6.0617 dB | ota and cmfb extracted, register in standard cells | function, ff_hot, 3.0 V |
| buffer_phase_margin | at least 60 deg | 79.928 deg | ota and cmfb extracted | buffer, ff_hot |
| cm_phase_margin | at least 60 deg | 67.50 deg | ota and cmfb extracted | cmloop, ss_hot |
| cm_startup | at most 50 us | 40.23 us | ota and cmfb extracted | startup, ss_hot |
| thd_stretch | at most -50 dBc | -53.80 dBc, met | ota and cmfb extracted | thd, ff_cold |
| fc_trimmed_stretch | 1.47 to 1.53 MHz | 1.4800 to 1.5007 MHz, met | ota and cmfb extracted | trim |
| model_agreement | at most 3 % | 0.119 % | model against ota and cmfb extracted | model, tt |
| logic_bench | 0 failures | 0 | RTL | logic |
| flow_setup_slack | at least 0 ns | 15.0601 ns | routed register | flow, slow corner |
| flow_hold_slack | at least 0 ns | 0.1394 ns | routed register | flow, fast corner |
| flow_violations | 0 | 0 | routed register | flow |
| node_cm_error_mismatch (own) | at most 20 mV, 20 samples | 6.12 mV | ota and cmfb extracted | trim, ss_hot sample 3 |
| ota_gm_code16 (own) | 45 to 79 uS | 53.53 to 69.35 uS (ss_hot, ff_cold) | model fitted to the extracted ota | ota_fit |
| ota_phase (own) | -1.44 to -0.44 deg | -1.135 to -0.660 deg (ss_hot, ff_cold) | ota and cmfb extracted | ota_phase |
| ota_phase_codes (own) | at most 1 deg | 0.405 deg | ota and cmfb extracted | ota_phase, ss_cold |
| fc_trimmed_direct (own) | 1.44 to 1.56 MHz | 1.4849 to 1.5095 MHz (ss_hot, ff_hot) | ota and cmfb extracted | trim_direct |
| fc_code0_direct (own) | at most 1.5 MHz | 1.4945 MHz | ota and cmfb extracted | bracket, ff_cold, direct mode |
| fc_code31_direct (own) | at least 1.5 MHz | 1.5478 MHz | ota and cmfb extracted | bracket, ss_hot, direct mode |
| lock_error (own) | within 0.2 % | -0.0131 % | ota and cmfb extracted | trim, ss_hot |
| lock_margin (own) | at least 50 mV | 112.6 mV | ota and cmfb extracted | trim, ff_cold |
| lock_reference (own) | 4.5 to 10.5 uA | 6.824 to 8.251 uA | ota and cmfb extracted | trim, ss_hot and ff_cold |
| tune_lock (own) | within 0.2 % | -0.0131 % | master extracted, rest schematic | lock, ss_hot |
| tune_lock_margin (own) | at least 50 mV | 112.6 mV | master extracted, rest schematic | lock, ff_cold |
| tune_lock_reference (own) | 4.5 to 10.5 uA | 6.824 to 8.251 uA | master extracted, rest schematic | lock, ss_hot and ff_cold |
| mode_change (own) | -6.52 to -5.52 dB | -6.0540 dB | ota and cmfb extracted | function, ff_cold, 3.0 V |
| fc_hold_temperature (own) | at most 1 % | 0.254 % | ota and cmfb extracted | hold, ss_cold |
| fc_hold_temperature_mismatch (own) | at most 1 %, 10 samples | 1.997 %, unmet, pending | ota and cmfb extracted | hold, tt sample 1 |
| core_thd | at most -40 dBc | -51.04 dBc | one ota and cmfb, extracted | core, ff_cold |

fc_hold_temperature_mismatch is unmet and stands in signoff/pending: two of its ten samples at tt
miss 1 % (1.997 % and 1.079 %), the other eight read 0.269 to 0.801 %. Most of the drift is the
master's offset moving against Vd with temperature. Three attempts are recorded in
doc/failures.rst (section 1.18): the cell as built, Vd doubled (the master's third order then
takes the loop out of lock at 85 C) and Vd raised by a quarter (sample 1 still 1.436 %, on a copy
of its netlist). Chopping the master, judged there as two static phases and not built, would give
0.47 to 0.83 % on samples 1 to 3 by estimate; it needs a clock at the IP. signoff/pending also
lists what is not built: the filter from a 10 ms supply ramp in the sign-off run, power-down with
its rows pd_current and wake, the dac, vb buffer, bias and tune cells drawn, and the whole IP
drawn. `make drift` on commit 83cfea9 gave fc within 0.14 % from -40 to 85 C in tracking mode and -2126
to -2192 ppm/K in direct mode at tt, ss and ff, without mismatch (doc/drift.rst, datasheet
section 7).

The project's own rows of the tracking mode judge the lock of the master ota: its current against
the reference current, the integrator's margin to both bounds, and the reference current, at the
trimmed code (doc/datasheet.rst, section 10). fc_trimmed_direct trims in direct mode,
fc_code0_direct and fc_code31_direct hold the specification's bracket of 1.5 MHz on the direct
mode's path (the dac's level shifters and tap), tune_lock runs the loop alone at code 16, and
the hold rows trim at 27 C and read fc at -40 and 85 C. The loop bench trims each part at 27 C,
3.3 V and vddd 1.2 V, holds its code at the corner and breaks the tracking loop at the master's
vb input: tune_loop_phase_margin holds the trimmed code and codes 0 and 31 to 60 degrees at the
five corners (a code parked at a bound has no crossover), and tune_loop_phase_margin_mismatch
the trimmed code of 20 samples at ff_cold, the corner of the highest loop gain.
supply_current_direct holds the specification's 2.5 mA at tt in direct mode as well. The
project has seven planted faults, each a patch applied to a copy: the core's supply tracks given one
lane of the routing channel (caught by DRC), the dac's MSB stuck (fc_code31_direct, the bracket in
direct mode), the tune cell's MSB stuck (fc_code31, tracking mode), the quad's fingers
drawn 5 um wide (ota_gm_code16), the ota's level shift and followers as first drawn (ota_phase),
the master's outputs read the wrong way round by the integrator (tune_lock) and the trim
register's reset made synchronous (logic_bench). Two planted cases of the startup deck run in
pytest and must give no figure: the tracking reference held dead (tt) and the integrator held at
its upper bound (ff_cold). The figure below is the response after trim at every corner against
the ideal Butterworth at 1.5 MHz (`make plots` on commit 709166e, ota and cmfb extracted, direct
mode); it was not drawn again in tracking mode.

![Response after trim at the five corners](doc/response.png)

The drawn ota and cmfb are below (`make plots`), ota 183.19 x 180.44 um and cmfb 155.85 x
126.93 um.

![Drawn ota and cmfb](doc/layout.png)

## 2. Layout of the project

The project is organised as in the table below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: ota, cmfb, dac, vbbuf, bias, tune, and the levels above, ladder and waitra |
| rtl/ | the trim register (trim_reg.sv, SystemVerilog) and its self-checking Icarus testbench |
| flow/ | the OpenROAD flow settings and constraints of the trim register |
| model/ | the Verilog-A model of the ota (ota.va, OpenVAF) and its subcircuit in the ota's ports |
| layout/ | the script that draws the ota and the cmfb in Magic from the kit's device generators (draw.py), its floorplan, the merge of the extracted fingers (fingers.py) and the layout picture |
| benches/ | the sign-off decks (bracket, function, buffer, cmloop, startup, core_thd), the slow-ramp deck of make slowramp, the shared fixture and the generated stimulus of the function deck |
| benches/blocks/ | block characterisation decks, run by `make blocks CORNER=tt` |
| waitra/ | measurement, trim procedure and the ratio tables of both modes, the lock figures of the tracking loop, the command benches (filter, lock, hold, loop, model, logic and flow), the register's netlist in SPICE (gates.py), the LU.b and wide-metal measure (rules.py), the crossings, mismatch, drift and sweep runs |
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
signoff/pending. In run K the drawn core ended SIGNOFF PASS and the filter SIGNOFF OPEN: its one
failing row, fc_hold_temperature_mismatch, stands on that list, so the filter is not signed off.

## 4. Use

A user runs two commands, `make sim` and `make test`. Each makes its own Python environment in
build/venv from requirements.txt on first use. The test command is `make test`: pytest, the drawing
of the core and its LU.b and wide-metal measure, then `signoff run` on every configuration in
signoff/ after signoff/pending is printed. `.ci/run` installs what the run uses and calls it. Before
the tracking mode, the clean-clone run of `.ci/run` on commit 98d5b95 (run E) took 1799 s (30
minutes) on the 8 cores of the build machine. With the tracking mode, run K, the clean-clone run on
commit 6d90271, took 3280 s (55 minutes) on the same 8 cores, against the aim of 60 minutes: 2647 s
of it in the filter's rows and 416 s in its planted faults. The function deck takes about 16 minutes
a run, and every filter session starts with 1 TOhm node shunts, without which three mismatch samples
of the trim at ss_cold spent over 35 minutes in their first operating point (doc/failures.rst,
section 1.18). It was not run on fewer cores. The filter simulates with
the KLU solver, which took the operating point of the extracted filter in a fourteenth of Sparse
1.3's time (doc/failures.rst, section 1.9). The whole filter from a 10 ms supply ramp takes about 35
minutes a corner and runs by `make slowramp` instead.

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
| make ratios | sweeps the trim's ratio tables on the filter at tt, tracking and direct mode, the ota and cmfb extracted |
| make gates | synthesises the trim register onto the kit's standard cells and writes it as SPICE (build/logic/trim_reg.sp), for the function deck |
| make logic | the trim register's Icarus bench and OpenROAD flow, outside the sign-off run |
| make drift | trims at 27 C and measures fc at that code at -40, 27 and 85 C for tt, ss and ff, in both modes, into doc/drift.rst |
| make sweep | all 32 codes at every corner on the model filter, into doc/sweep.rst and doc/fc_code.png (20 to 27 minutes on 3 cores) |
| make stimulus | writes the 100 kHz staircase and the trim register loads of the function deck |
| make plots | draws doc/response.png, doc/group_delay.png and doc/layout.png |

The trim measures fc once at code 16, picks the code whose ratio in the mode's table
(waitra/ratios_track.csv or waitra/ratios.csv) brings fc nearest 1.5 MHz, and measures again at that code, all in one ngspice session, so a mismatch
sample keeps its draw. The committed tables were swept by `make ratios` on the filter with the ota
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
