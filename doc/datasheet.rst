.. ------------------------------------------------------------------------------------------------
.. datasheet.rst: Waitra filter IP datasheet
.. ------------------------------------------------------------------------------------------------

===============================================================
Waitra: trimmed 1.5 MHz third-order Butterworth gm-C low-pass
===============================================================

1. Description
==============

Waitra is a fully differential third-order Butterworth gm-C low-pass filter for the transmit path
of an HDSL-2 line card, on IHP SG13G2 with sg13_hv devices at 3.3 V. It sits between the transmit
DAC (12 MS/s) and the line driver and removes the DAC's images above the band. The ladder is a
leapfrog simulation of the doubly terminated LC prototype, so the passband gain is 0.5 (-6.02 dB)
and the response keeps the low element sensitivity of the passive ladder. Seven identical
transconductors, the cross-coupled quad of "Design of Low Voltage Operational Transconductance
Amplifiers for Analog Applications" (M.Sc. thesis, University of Calgary, 2001, sections 3.2.1
and 3.5), set the corner through their common control voltage vb, and three common-mode
feedback cells hold the ladder nodes at vcm.

The -3 dB corner is trimmed to 1.5 MHz by a 5-bit code, once, at test. The IP has two modes,
chosen by the pin track. In tracking mode (track = 1) a ninth transconductor,
the master in the tune cell, is locked by a slow loop to G = 1.5 / R(k), where R(k) is the tap of
a geometric rppd string chosen by the code, and the loop's vb drives all eight transconductors.
fc then follows that resistor and the ladder's capacitors, and a part trimmed at 27 C holds fc
within a few tenths of a percent from -40 to 85 C (section 7). In direct mode (track = 0) a
constant-gm reference feeds the dac's geometric rppd string, the code's tap drives vb, and the
master is off; fc then drifts about -2160 ppm/K at a fixed code. The code is held by a register in
the 1.2 V core domain, which resets to the middle code 16.

::

            d[4:0], track (1.2 V)      ibias (10 uA)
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

2. Pins
=======

The filter's pins are listed in the table below. The trim register (section 6) is a separate
block of the 1.2 V domain whose outputs drive d0 to d4. track comes from the same domain through a
level shifter of the dac's design, and the benches drive it through 1 kOhm like the code pins.

=========  =========  ==========================================================================
pin        direction  function
=========  =========  ==========================================================================
inp, inn   input      differential input at vcm, from the transmit DAC (1 kOhm differential)
outp, outn output     differential output at vcm, into the line driver (2 pF a side)
d0 .. d4   input      trim code, d4 the MSB, 1.2 V logic (vddd)
track      input      mode, 1.2 V logic (vddd): 1 tracking, 0 direct
ibias      input      bias current, 10 uA into the pin
vcm        output     common-mode reference made by the bias cell, 1.0 V at tt (0.90 to 1.10 V)
vdd        supply     3.3 V (3.0 to 3.6 V)
vddd       supply     core logic supply of the level shifters, 1.2 V (1.08 to 1.32 V)
vss        supply     ground
=========  =========  ==========================================================================

vcm is the bias cell's 10 uA into rppd, so it follows the resistor corner. The bias cell's block
deck (bias_out) read 0.8985 V at ss with bcs passives and 1.104 V at ff with wcs passives, the
extremes of the corners and crossings (make crossings, doc/crossings.rst). A source or a load
that sets its own common mode must allow that range.

3. Specifications
=================

The table below gives every row of the specification and the project's own rows, each with its
worst figure over the corners that the row names and where it was found, in tracking mode. The
view says what was simulated: the ota and cmfb are Magic's extraction of their layouts, and the
dac, tune cell, vb buffer and bias cell are schematics with estimated wire loads. The figures come
from run K, the sign-off run of the clean-clone ``.ci/run`` on commit 6d90271 (README, sections 1
and 4).

==========================  =====================  ========================  ===========================  ================
row                         limit                  worst figure              where                        view
==========================  =====================  ========================  ===========================  ================
fc_trimmed                  1.44 to 1.56 MHz       1.4800 to 1.5007 MHz      tt, ss_hot                   extracted
fc_trimmed_mismatch         1.44 to 1.56 MHz       1.4612 to 1.5295 MHz      ff_hot, ss_cold samples      extracted
fc_code0                    at most 1.5 MHz        1.0730 MHz                ff_hot                       extracted
fc_code31                   at least 1.5 MHz       1.7215 MHz                ss_hot                       extracted
group_delay_100k            at most 250 ns         221.99 ns                 tt                           extracted
atten_4p5M                  at least 24 dB         29.28 dB                  ss_hot                       extracted
thd                         at most -40 dBc        -53.80 dBc                ff_cold                      extracted
noise                       at most 250 uVrms      96.97 uVrms               tt                           extracted
supply_current              at most 2.5 mA         2.2764 mA                 tt                           extracted
function_tt                 at most 0.5 dB         0.1386 dB                 tt                           extracted
function_corners            -6.52 to -5.52 dB      -6.0617 dB                ff_hot, 3.0 V                extracted
buffer_phase_margin         at least 60 deg        79.928 deg                ff_hot                       extracted
cm_phase_margin             at least 60 deg        67.50 deg                 ss_hot                       extracted
cm_startup                  at most 50 us          40.23 us                  ss_hot                       extracted
model_agreement             at most 3 %            0.119 %                   tt                           model
logic_bench                 0 failures             0                         no corner                    RTL
flow_setup_slack            at least 0 ns          15.0601 ns                slow, 5 % derate             routed
flow_hold_slack             at least 0 ns          0.1394 ns                 fast, 5 % derate             routed
flow_violations             0                      0                         no corner                    routed
thd_stretch (stretch)       at most -50 dBc        -53.80 dBc, met           ff_cold                      extracted
fc_trimmed_stretch          1.47 to 1.53 MHz       1.4800 to 1.5007, met     tt, ss_hot                   extracted
node_cm_error_mismatch      at most 20 mV          6.12 mV                   ss_hot sample 3              extracted
ota_gm_code16               45 to 79 uS            53.53 to 69.35 uS         ss_hot, ff_cold              model
ota_phase                   -1.44 to -0.44 deg     -1.135 to -0.660 deg      ss_hot, ff_cold              extracted
ota_phase_codes             at most 1 deg          0.405 deg                 ss_cold                      extracted
fc_trimmed_direct           1.44 to 1.56 MHz       1.4849 to 1.5095 MHz      ss_hot, ff_hot               extracted
fc_code0_direct             at most 1.5 MHz        1.4945 MHz                ff_cold, direct mode         extracted
fc_code31_direct            at least 1.5 MHz       1.5478 MHz                ss_hot, direct mode          extracted
lock_error                  within 0.2 %           -0.0131 %                 ss_hot                       extracted
lock_margin                 at least 50 mV         112.6 mV                  ff_cold                      extracted
lock_reference              4.5 to 10.5 uA         6.824 to 8.251 uA         ss_hot, ff_cold              extracted
tune_lock                   within 0.2 %           -0.0131 %                 ss_hot                       master extracted
tune_lock_margin            at least 50 mV         112.6 mV                  ff_cold                      master extracted
tune_lock_reference         4.5 to 10.5 uA         6.824 to 8.251 uA         ss_hot, ff_cold              master extracted
mode_change                 -6.52 to -5.52 dB      -6.0540 dB                ff_cold, 3.0 V               extracted
fc_hold_temperature         at most 1 %            0.254 %                   ss_cold                      extracted
fc_hold_temperature_mism.   at most 1 %            1.997 %, unmet            tt sample 1                  extracted
core_thd                    at most -40 dBc        -51.04 dBc                ff_cold                      ota and cmfb
==========================  =====================  ========================  ===========================  ================

fc_hold_temperature_mismatch (10 samples at tt) is unmet and stands in signoff/pending: samples 1
and 3 read 1.997 and 1.079 %, the other eight 0.269 to 0.801 % (section 7). Most of the drift is
the master's offset moving against Vd; three attempts and the estimate for chopping are in the
failures log (section 1.18) and the tune cell's datasheet (section 4.5).
Before the tracking mode, run E (commit 98d5b95) judged the locked rows in direct mode, with
fc_trimmed 1.4852 to 1.5099 MHz and supply 1.9832 mA.

4. Typical curves
=================

The response after trim at each corner is drawn below against the ideal third-order Butterworth
at 1.5 MHz (`make plots` on commit 709166e, ota and cmfb extracted). That run's uncommitted
changes left the circuit as committed. Each corner runs at the code that its own trim chose,
given in the legend, the codes of section 5.

.. image:: response.png

The group delay after trim is drawn below from the same run. The row group_delay_100k is read at
100 kHz, the grey line.

.. image:: group_delay.png

The corner frequency of every code at every corner is drawn below from the behavioural model
(`make sweep` on commit 709166e, section 9). The dashed line is the 1.5 MHz target, and the trim
picks the code nearest it.

.. image:: fc_code.png

5. Trim procedure
=================

The trim is made once at each operating condition, from one measurement. The part is reset, so
the register holds code 16, and the -3 dB corner fc(16) is measured against the 10 kHz passband
gain. The code k that brings fc(16) r(k) nearest 1.5 MHz is then loaded, where r(k) is the ratio
table fc(k) / fc(16) of the mode (waitra/ratios_track.csv in tracking mode, waitra/ratios.csv in
direct mode, each swept at tt on the filter with the ota and cmfb extracted, `make ratios`). A tie
goes to the lower code, and a corner beyond the table's reach lands on code 0 or 31.
waitra/trim.py holds the procedure and tests/test_trim.py its known answers for both tables.

In tracking mode each code step moves fc by about 3.2 %, so the trimmed fc lies within about
1.6 % of 1.5 MHz where the table is exact. The table spans fc(31) / fc(0) = 2.75 at tt; codes 30
and 31 park the loop at its upper bound at tt, and the table continues the design law 2.66^(1/31)
there. In direct mode each step moves fc by about 1.7 %, and the table spans 1.640. The codes
that the trim chose in tracking mode are given in the table below (trim bench, run K).

=======  ====  ============
corner   code  fc (MHz)
=======  ====  ============
tt       16    1.4800
ss_cold  22    1.4875
ss_hot   16    1.5007
ff_cold  16    1.4825
ff_hot   10    1.4907
=======  ====  ============

Over 20 mismatch samples the trimmed codes run from 14 to 20 at tt, 20 to 26 at ss_cold and 8 to
13 at ff_hot (run K), well inside the range.

6. Trim register
================

The trim register (rtl/trim_reg.sv) holds the code in the 1.2 V core domain. Its ports are
listed in the table below.

=========  =========  ==========================================================================
port       direction  function
=========  =========  ==========================================================================
clk        input      register clock, 50 MHz at most
rst_n      input      asynchronous reset, active low; the code resets to 16
load       input      the code takes d at the next rising clk edge while load is high
d[4:0]     input      new code
code[4:0]  output     trim code, to d0 .. d4 of the filter
=========  =========  ==========================================================================

The register is five flip-flops with asynchronous reset and a load multiplexer each. Synthesis
onto the kit's standard cells gives 12 cells (five sg13g2_dfrbpq_1, the bit of code 16 held
inverted behind an inverter). The code is clocked in while load is high, so the filter's code
changes only at a clock edge, and code 16 is present from the moment rst_n is asserted, with no
clock.

The register's testbench (rtl/trim_reg_tb.sv, Icarus Verilog) checks the outputs against a
reference model four times a clock cycle: a reset test with the clock stopped that fails on any
unknown output, a load of each of the 32 codes, holds, resets in either clock phase, and 2000
cycles of a fixed-seed random sequence. The flow script (waitra/flow.py) runs the kit's stock
OpenROAD flow on flow/config.mk and times the routed layout one corner at a time with a 5 %
derate (0.95 early, 1.05 late), setup at the slow corner (1.08 V, 125 C) and hold at the fast
corner (1.32 V, -40 C), against a 50 MHz clock with a fifth of the period outside at every port.
Its figures are given in section 3.

In the filter's function bench the register is the synthesised netlist read as the kit's
standard cells in SPICE at the corner's vddd and process (`make gates`, waitra/gates.py), so the
code bits reach the level shifters from real 1.2 V cell outputs, down to vddd = 1.08 V at
ss_cold, and code 16 at power-up comes from the flip-flops' own reset. d_cosim with Icarus would
have put ideal bridges between the logic and the dac.

7. Temperature
==============

A part is trimmed once, at 27 C, and keeps its code. The tables below give fc at the code trimmed
at 27 C in each mode (`make drift` on commit 83cfea9, each process at 3.3 V, vddd 1.2 V and
typical passives, ota and cmfb extracted, no mismatch, doc/drift.rst). In tracking mode fc
follows the tune string and the ladder's capacitors.

=======  ====  ===============  ===============  ===============  =============  ==============
process  code  fc at -40 C      fc at 27 C       fc at 85 C       drift          largest change
               (MHz)            (MHz)            (MHz)            (ppm/K)        (%)
=======  ====  ===============  ===============  ===============  =============  ==============
tt       16    1.4780           1.4800           1.4779           -1             0.14
ss       16    1.4795           1.4815           1.4796           0              0.14
ff       16    1.4766           1.4785           1.4764           -1             0.14
=======  ====  ===============  ===============  ===============  =============  ==============

In direct mode fc follows the quad's gm at the dac's vb, as the table below gives.

=======  ====  ===============  ===============  ===============  =============
process  code  fc at -40 C      fc at 27 C       fc at 85 C       drift
               (MHz)            (MHz)            (MHz)            (ppm/K)
=======  ====  ===============  ===============  ===============  =============
tt       15    1.7330           1.4973           1.3279           -2165
ss       18    1.7450           1.5045           1.3327           -2192
ff       12    1.7229           1.4927           1.3261           -2126
=======  ====  ===============  ===============  ===============  =============

.. image:: drift.png

The row fc_hold_temperature holds the same figure at the five corners, each trimmed at 27 C with
its own process, supply and passives, and over 10 mismatch samples at tt (section 3): at most
0.254 % at the corners, and 0.269 to 1.997 % over the samples, two of which miss 1 % through the
master's offset (tune cell's datasheet, section 4.5). The string
itself moves by +60 to +85 ppm/K (resistor_tc deck), and the ota's phase and the master's third
order move fc by about as much the other way. A part trimmed at 27 C in direct mode stays within
1.44 to 1.56 MHz only from about 9 C to 47 C, read by straight lines between the three points, so
an application that must hold fc over temperature in direct mode trims again as the die
temperature moves.

The direct mode's drift comes from the quad's gm at a fixed vb, which falls with temperature
faster than the constant-gm reference raises vb, because the reference's fingers run in moderate
inversion, where K falls more slowly with temperature than in the quad (failures log, section
1.12).

8. Supply, area and noise
=========================

The IP draws 2.2764 mA from vdd and vddd at tt after trim in tracking mode, bench bias current
excluded (run K), against the specification's 2.5 mA and the plan's 2.3 mA for the tracking mode;
the vb buffer's output stage was cut from 60 to 30 uA to pay for the tune cell (failures log,
section 1.18). The output noise integrated from 10 kHz to 1.5 MHz is 96.97 uVrms at tt (run K,
.noise after trim), against 250 uVrms. With a 300 mVpp differential
input the output carries about 150 mVpp at the passband gain of 0.5, so the noise lies about 54 dB
below the signal.

The drawn ota measures 183.19 x 180.44 um and the drawn cmfb 155.85 x 126.93 um, so the eight ota
and four cmfb take 0.34 mm2. The ladder's cap_cmim plates take another 0.02 mm2. The dac, tune
cell, vb buffer, bias cell and top level are not drawn, so no figure for the whole IP's area is given.
The trim register is 12 cells of 339 um2, placed and routed by the flow in a die of 99.36 x
98.28 um.

.. image:: layout.png

9. Behavioural model
====================

The behavioural model (model/ota.va, compiled with OpenVAF) is the transconductor as its
equations. The differential output current is gm(vb) (v - a3(vb) v^3), with v the differential
input, limited softly outside the fitted range. It passes through the second pole fp(vb) on an
internal node. The outputs carry the output conductance go and a capacitance cout(vb) a side, and
the output common mode follows the cmc input from the node's cmfb, bounded by the output branch's
current. gm, a3, fp and cout are polynomials in vb.

Each run of the model bench fits the model afresh at its corner. DC sweeps of one extracted ota
at 12 values of vb over codes 0 to 31 give gm and a3, and AC runs at 7 values give fp, go and
cout, with vb at the codes taken from the transistor dac and vb buffer. The model filter is the
ladder with the same capacitors, the transistor dac, vb buffer, bias cell and cmfb, and the model
in place of each ota. It is compared with the transistor filter at the code that the transistor
trim chose at that corner, in the row model_agreement (section 3). The table below gives the
fitted figures at that code (`signoff sim` of the model bench at each corner, commit 709166e with
the model of this section, ota and cmfb extracted).

=======  ====  ======  =========  ========  =========  ========  ========  =========
corner   code  vb (V)  gm (uS)    fp (MHz)  HD3 (dBc)  fc model  fc trans  error (%)
=======  ====  ======  =========  ========  =========  ========  ========  =========
tt       15    0.4650  59.288     92.89     -56.08     1.4963    1.4976    0.091
ss_cold  18    0.4039  65.357     105.00    -52.55     1.5018    1.4990    0.183
ss_hot   28    0.7269  63.960     73.27     -55.55     1.4825    1.4852    0.182
ff_cold  0     0.2866  54.130     152.86    -52.14     1.4956    1.4964    0.056
ff_hot   10    0.5144  54.028     85.99     -58.91     1.5104    1.5099    0.030
=======  ====  ======  =========  ========  =========  ========  ========  =========

fc is in MHz, and HD3 is the model's third harmonic at 150 mV peak differential input. The ota_fit
bench of the same commit gives gm at code 16 from 53.541 uS (ss_hot) to 69.365 uS (ff_cold),
against the 45 to 79 uS of the row ota_gm_code16.

Until the ota's phase was mended, the model carried a lead path on a second internal node, since
the drawn ota's phase then led at low vb and lagged at high vb (failures log, section 1.13). The
mended ota's phase moves little with vb, and the pole alone follows it. The table below compares
the two forms on the same circuit (model bench at each corner, commit 709166e). The phase miss is
the fit's largest phase error against the extracted ota from 100 kHz to 6 MHz.

=======  ==================  ==================  ==================  ==================
corner   error with lead     error, pole alone   phase miss with     phase miss, pole
         path (%)            (%)                 lead path (deg)     alone (deg)
=======  ==================  ==================  ==================  ==================
tt       0.094               0.091               0.018               0.074
ss_cold  0.177               0.183               0.024               0.106
ss_hot   0.212               0.182               0.013               0.055
ff_cold  0.099               0.056               0.023               0.105
ff_hot   0.026               0.030               0.012               0.054
=======  ==================  ==================  ==================  ==================

The worst agreement is 0.183 % with the pole alone against 0.212 % with the lead path, both well
inside the 3 % of the row, so the lead path was removed. The pole now carries the whole excess
phase in the band. Over codes 0 to 31 it lies at 72.6 MHz or above at every corner, the lowest at
code 31 at ss_hot, above the 40 MHz of the ota's excess-phase budget (Waitra architecture,
section 4).

`make sweep` runs every code at every corner on the model and gives fc, the group delay at
100 kHz, the attenuation at 4.5 MHz and the THD at 300 mVpp and 300 kHz (Waitra model sweep over
the 32 codes, on commit 709166e with the model of this section). All 160 runs gave figures. Four
codes at ss_cold missed their operating point in the session that had stepped through the codes
before them, and each gave its figures when run again in a session of its own, as the benches run
their trims. On the model the codes span fc(31) / fc(0) = 1.630 to 1.639 at the five corners. fc
at code 0 at ff_cold is 1.4956 MHz, and fc at code 31 at ss_hot is 1.5479 MHz. The THD stays at
-53.0 dBc or below at every code and corner.

10. Modes
=========

track selects the mode at any time; the register's reset does not touch it, and the benches hold
it at 1 from power-up. The tune cell's datasheet (doc/tune.rst) gives its design and block runs.

In tracking mode the master takes Vd = 5 uA R(k) from the code's tap of the tune string and is
held by the integrator at G Vd = 7.5 uA, both currents copies of ibias, so G = 1.5 / R(k): 58.7 uS
at code 16. R(k) spans 2.66 : 1 over the codes (3.2 % a step), which covers the corners' R C spread
and +-3 sigma of the master's G error with about 10 % at each end. The integrator's output is
bounded between about 0.15 V and a top that follows the dac's constant-gm reference (0.64 V at
ff_cold to 0.88 V at ss_hot), below the vb at which the quad's G peaks. A code that asks for more
or less G than the bounds allow parks the loop at a bound: at tt, ss_hot and ff_hot code 31, and
at ff_cold code 0. The lock is judged in every bench of the mode by the table below. A bench of
the filter whose lock misses a window gives no figure; the lock bench, the loop alone, prints the
missed lock's figures as they stand after its solver aids, and its rows tune_lock,
tune_lock_margin and tune_lock_reference judge them.

=============================  ===========================  ==================================
figure                         window                       read from
=============================  ===========================  ==================================
current error                  within +-0.2 % (1 % in a     voltage across rload over four times
                               mismatch sample)             the mean drop of the sense resistors
margin to either bound         at least 50 mV               vint - vlo and vint2 - vlo
reference current              4.5 to 10.5 uA               the sense resistors' drop / 25 kOhm
=============================  ===========================  ==================================

A mismatch sample reads its integrator's input offset across rload as a static current error
(0.09 % sigma over 20 seeds at tt, tune_offset), which the trim removes with the rest of the
master's error, so its state check takes 1 %; a master with its level shift collapsed reads about
-90 % and a parked loop a margin near 0 mV, and both still give no figure in the filter's
benches and miss tune_lock or tune_lock_margin in the lock bench.

In direct mode the dac's tap drives the vb buffer as before the tracking mode, the master, its
cmfb and the tune cell's currents are switched off, and the trim uses the direct mode's own ratio
table (waitra/ratios.csv). The function deck switches track from 1 to 0 and back at code 10 and
holds vb within half an LSB of the dac's tap and then of its tracking value before the change
(row mode_change). In direct mode the master's quad and the tune cell's own currents stop, but
the master's shift amplifier loses its tail with the master's bias and its feeds stay on, and the
master's cmfb keeps its bias, so the tune cell still takes about 184 uA at tt against about 299 uA
in tracking mode (tune cell datasheet, section 3). The row supply_current is judged in tracking
mode and the project's row supply_current_direct in direct mode, both at tt after the mode's trim.

11. What was not run
====================

The following was not run, or was run outside the sign-off run, as listed.

- Only the ota and the cmfb are drawn. The dac, vb buffer, bias cell, ladder capacitors and top
  level are schematics with estimated wire loads, and the IP has no full layout, so no DRC, LVS
  or extraction of the whole IP was run.
- The whole filter from a 10 ms supply ramp (slowramp deck) runs outside the sign-off run by
  `make slowramp`, since one corner takes 14 to 64 minutes (doc/dac.rst, section 3.4). It stands
  in signoff/pending.
- The trim register's routed GDS had no KLayout DRC or LVS. The detailed router skipped the
  LEF58 enclosure rules of the contacts and vias (DRT-0349), so its count of no violations does
  not cover them.
- Mismatch was run only where a row asks for it (fc_trimmed_mismatch and node_cm_error_mismatch,
  20 samples at three corners each), and for THD at ss_cold by `make samples`. The model has no
  mismatch.
- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise
  figure is a .noise run at the trimmed code, and the register, which is clocked only while a
  code is loaded, adds no noise to it.
- The fixed-code drift was measured at 3.3 V with typical passives only (section 7), not over
  supply.
- The ratio tables of the trim were swept at tt alone, one a mode.
- The tune cell is a schematic; it is not drawn.
- The master's offset is not taken out (no chopping or auto-zero). Its drift over temperature
  under mismatch (0.92 % sigma of G from 27 to -40 C at tt, tune_offset) is what the row
  fc_hold_temperature_mismatch measures.
- The control register of the plan (code, track and power-down in one register) and power-down
  are not built: track is a pin of its own, and the IP has no pd.
- The slow supply ramp (`make slowramp`), `make crossings` and `make sweep` were not run in
  tracking mode.
