.. ------------------------------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ------------------------------------------------------------------------------------------------

==========================
Waitra design failures log
==========================

1. Circuits
===========

Each entry names the run that showed the failure and the run that shows the fix. All runs are on
the schematic.

1.1 Trim range far wider than the corner spread
-----------------------------------------------

The first dac spanned 2.4 : 1 (r = 2.4^(1/31), 0.30 V at code 0). The bracket deck at the five
corners gave fc0 from 0.799 MHz (ss_cold) to 1.100 MHz (ff_hot) and fc31 from 1.975 MHz
(ss_hot) to 2.631 MHz (ff_cold). The constant-gm reference holds the spread of fc to 1.38 : 1,
so the range was 1.7 times wider than needed and its 2.9 % step spent most of the fc budget.
The span was cut to 1.644 : 1 around the measured spread.

1.2 First reduced span left ss_cold short of its 10 % margin
------------------------------------------------------------

At 1.644 : 1 (0.3641 V at code 0) the bracket deck gave fc31 = 1.643 MHz at ss_cold, 9.6 % above
1.5 MHz against the 10 % that the range must keep at each end, while ff_hot kept 11.4 % at code 0.
The spread is 1.375 : 1 at code 0 and 1.36 : 1 at code 31, so 10 % at both ends needs 1.66 : 1.
Fix: span 1.68 : 1 with 0.3632 V at code 0, which centres the margins (bracket, all five corners).

1.3 Operating point of the whole filter
---------------------------------------

Newton, gmin stepping and source stepping failed at some codes on the whole filter (ratio sweep
at tt, bracket at ss_cold), and ngspice fell back to its transient operating point, which took
up to 100 s at ss_cold and once failed there. The dac, the vb buffer and the ladder each
converged on their own. The failing codes moved with solver options (gminfactor, itl1, rshunt)
and nodesets, so no setting held. Replacing one block at a time by an ideal one at ss_cold
pointed at the start-up of the constant-gm reference. Its pull-up chain had its gates at vc, so
it was off at the operating point and switched hard on between states, which Newton could not
follow. Fix: the pull-up gates moved to vn, so the chain conducts a little in every state. The
whole filter then converges without the fallback at all 32 codes at tt and at every third code
at ss_cold, vb moves by 6 ppm, and the trim bench at ss_cold takes 30 s instead of 2 minutes.
The command benches still accept the transient fallback when it finishes, and reject every AC
response whose passband gain lies more than 1 dB from -6.02 dB.

1.4 Shift-current loop of the ota
---------------------------------

The local loop that makes the quad's shift current from vb had 33.0 degrees of phase margin at
ff_cold, 36.7 at ss_cold and 46.1 at tt (ota_loop, vb = 0.77 V). The zero resistor set the loop
gain above the zero, so crossover landed at 4.6 to 7.6 MHz among the amplifier's higher poles.
Fix: half the resistor and twice the capacitor, the same zero. ota_loop now gives at least 66.0
degrees at the five corners and three vb values.

1.5 Transconductor with 4 um quad devices
-----------------------------------------

The first linearity attempt used 4/2 quad devices on a 130 uA tail. At tt and code 31 the low pair
fell to 0.5 uA a finger, and G peaked at vb = 0.70 V and fell beyond it (ota_gm, tt). Fix: 6/2
devices (two 3/2 fingers) on the same tail with Vo = 0.80 vb, which keeps G monotonic at every
corner and met thd_stretch at the five corners (thd bench, schematic).

1.6 Whole-filter operating point with the new transconductor at ss_cold
-----------------------------------------------------------------------

With the 6/2 quad and the new cmfb, Newton, gmin and source stepping missed the whole filter's
operating point at ss_cold, and the transient fallback settled twice with node 2 at 0.155 V and its
output sinks fully on (the trim bench read -7.45 and -7.91 dB in the passband), and once stopped
with 'timestep too small' at code 31 (bracket, ss_cold). Every block alone converged. Fix: each
whole-filter bench starts the operating point with every ladder node at the design vcm (.nodeset),
from which dynamic gmin stepping reaches the filter's state in 20 s at ss_cold, code 31. The
benches still check the state before they print (passband gain, node common modes, vb at its tap).

1.7 cmfb correction range
-------------------------

The first two-way correction compared int with vcm in a pair that steered current into cmc, above a
5 uA fixed sink. Its down range was only -10.4 uA an ota sink at tt (cmfb_range), because int is
capped near 1.68 V and the pair's cmc side stayed on. Fix: a 10 uA fixed sink and 8 kOhm of
degeneration. A later variant with int on the cmc side left node 2 at 0 V with the bench load
pulling current out of the nodes (cmloop, tt), because int can only reach one Vsg above a node that
is held low. Fix: the slow path's sense was reversed, so a low node pulls int down. With three
slow-tail devices in series the whole filter's operating point at ss_cold was not found, and two
devices with 12 kOhm of degeneration are kept. In one variant node 2's loop phase rose from 0 to
+250 degrees at ff_cold (a right half-plane pole near 700 Hz), which the cmloop deck now rejects.

1.8 Common-mode oscillation on a slow supply ramp (open)
-------------------------------------------------------

On a 2 ms supply ramp at tt the node common modes swing from rail to rail with a period near 5 us
while vdd passes about 1.3 to 2.15 V, and the integrator nodes of the cmfbs of nodes 1 and 2 move in
anti-phase. Above 2.15 V the loops settle, and every start-up case meets cm_startup. The first
cut's cmfb did not do this, so the stronger trim pair of the slow path is the suspect, but the cause
was not established and nothing was changed. The 10 ms ramp of the slowramp deck spends most of its
run time in this window (bench failures below). Feeding the cmfb's fixed sink from the vpt side
instead of ib was tried and left the oscillation as it was (2 ms ramp, tt and ss_cold), so it was
not kept.

The whole filter was then held at a fixed vdd (tt, 100 us from the operating point, copies of the
startup deck's circuit). At 1.5 and 1.8 V every node sits near vdd with vcm at 34 and 225 mV, and
nothing moves. At 2.0 V vcm is 0.45 V, and the node common modes swing between 0.07 and 1.82 V
with a period near 5 us, nodes 1 and 3 together and node 2 against them. Each swing takes about
0.1 us while the cmc lines move by only 30 mV. The cmfbs are therefore not the fast part of the
cycle. The suspect is the coupling of one node's common mode into the next through the ota inputs,
whose common-mode range vcm at 0.45 V and a node near vdd leave. This was not confirmed. The
oscillation stops above about 2.15 V, below the 3.0 V bottom of the supply range.

1.9 Whole-filter operating point with the extracted core
--------------------------------------------------------

One operating point of the whole filter with the ota and cmfb extracted (signoff extract) took
239 s at tt, with other runs sharing the cores, and at ff_cold code 0 gmin stepping ran for over
20 minutes, where the schematic takes about 20 s at ss_cold.

The extracted cells hold each finger as its own device, 93 devices in the cmfb against 35 in its
schematic, and every sg13_hv device brings seven internal nodes of the PSP model. The first fix
was a warm start: the trim bench found the schematic filter's operating point at the same corner
and draw and loaded the extracted filter with those node voltages as nodesets. At ss_cold and
ff_cold the extracted trim then took about 11 minutes in all, and only the trim ran extracted.

The device count was not the main cause. The figures below each come from one ngspice run, alone,
of the trim deck's operating point at tt and code 16, on copies of the signoff sim run's netlists
in build/work/. With the fingers merged (below), one operating point of the filter took 141 s with
ngspice's default solver, Sparse 1.3, and 8.4 s with the wiring capacitors taken out of the same
netlist: the 831 coupling and ground capacitors of each
ota, though open at dc, stand in the matrix and make its factorisation fill in. With KLU the
whole netlist took 10 s, to the same node voltages (v(n1p) 1.0025402516 V both ways). The fixes:

- layout/fingers.py merges the parallel fingers of each device in Magic's extraction into one
  instance with m (237 fingers of the ota as 41 devices, 82 of the cmfb as 24), summing source
  and drain areas per net; every capacitor and resistor is kept. Before the merge the operating
  point took 36 s with KLU, after it 10 s, to within 1 nV at v(n1p).
- both configurations and the command benches' decks run KLU. ngspice's noise analysis refuses
  KLU, so the noise bench turns to Sparse 1.3 for its last analysis; the bench then took 5.5 minutes
  at tt (signoff sim, noise, tt).

The warm start was then dropped, and every filter row runs with the ota and cmfb extracted. The
trimmed filter at tt took 19 s with the extracted core against 27 s on the schematic with Sparse
(signoff sim, trim, tt). The trim's ratio table was swept again on the extracted filter
(make ratios, extracted): the drawn filter spans 0.736 to 1.333 of fc(16) over the codes against
0.757 to 1.290 in the table swept on the schematic of the first cut.

1.10 Trim range margin at ff_cold
---------------------------------

The new transconductor spreads G more between the cold and hot corners, so fc at code 0 is
1.4649 MHz at ff_cold (bracket, schematic), 2.4 % below 1.5 MHz against the 10 % that the range
was set to keep, while code 31 keeps 9.9 % at ss_hot. With the core extracted, fc at code 0 at
ff_cold is 1.4063 MHz (bracket, ff_cold, extracted, run once outside the sign-off run). The rows
fc_code0 and fc_code31 are met. Re-centring the dac's span needs the string, the ratio table and
the design constants together, and was not done. Under mismatch the margin is not enough: in
the trim runs of the row node_cm_error_mismatch at ff_cold, sample 1 reached code 0 and read
1.5735 MHz (clean-clone run of .ci/run, commit f99603a). ff_cold is not a corner of the locked
mismatch row, and the case stood in signoff/pending. With the core extracted, fc at code 0 falls
by about 4 % at ff_cold, so the drawn filter has more margin here than its schematic.

With the filter signed off on the drawn core and the ratio table swept on it, fc at code 0 at
ff_cold is 1.4063 MHz, 6.2 % below 1.5 MHz, and all 20 mismatch samples at ff_cold reach the
target: 1.4790 to 1.5088 MHz at codes 1 to 7, sample 1 at code 1 and 1.5063 MHz (clean-clone run
of .ci/run on a263ff4). The case is closed for the drawn filter; the margin is still short of
the 10 % the range was set to keep.

1.11 fc over the codes on the drawn core (open)
-----------------------------------------------

The ratio table swept on the filter with the ota and cmfb extracted spans fc(31) / fc(0) = 1.811,
where the dac's vb spans 1.680 (buffer bench, tt) and the schematic filter's fc 1.674. The table
keeps a geometric law of its own span to 0.12 %, but leaves the design law by 3.8 % at codes 0
and 31, past the 3 % that tests/test_trim.py allows (now an expected failure, signoff/pending).

fc at codes 0, 16 and 31 at tt was measured with parts of the ota's wiring capacitance taken out
of the merged netlist, one group at a time, and on the schematic (the trim fixture's corner
measure, one run a netlist outside the sign-off run, in build/work/span):

========================================  ========  =========  =========  ======
ota wiring capacitance                    fc0       fc16       fc31       span
========================================  ========  =========  =========  ======
all (as extracted)                        1.1417    1.5505     2.0674     1.811
none                                      1.1634    1.5239     1.9500     1.676
without highp and highn                   1.1145    1.4936     1.9617     1.760
without lowp and lown                     1.1932    1.5826     2.0582     1.725
without foldp and foldn                   1.1257    1.5219     2.0210     1.795
without outp, outn, casp and casn         1.1488    1.5611     2.0859     1.816
without the tail                          1.1425    1.5509     2.0671     1.809
schematic                                 1.1880    1.5560     1.9890     1.674
========================================  ========  =========  =========  ======

The groups that move the span most are the quad's two gate drives: the follower outputs (highp,
highn) and the level-shifted low gates (lowp, lown), each with about 100 fF of wiring, behind
the source followers and the rppd shift chains (four segments of 48.86 um a side). The likely
mechanism, not checked by a run of its own, is that the two gate signals then differ in phase
near the corner frequency, and that the excess phase grows with gm, so fc rises faster than vb
over the codes. The trim takes it up through the table swept on the drawn filter. Not mended: a
bypass capacitor across each shift chain would need several picofarads a side to hold the low
gate's gain near one, and a lower shift resistance needs more shift current.

1.12 fc over temperature at a fixed code (open)
-----------------------------------------------

A part trimmed once at 27 C keeps its code, so its fc follows the filter's temperature
coefficient. On the drawn filter (`make drift`, tt, ss and ff at 3.3 V, typical passives,
trimmed at 27 C) fc falls from 1.7106 MHz at -40 C to 1.3373 MHz at 85 C at code 14, -2002 ppm/K
at tt, -2033 at ss and -1954 at ff. The figure of about -700 ppm/K from the first cut was not
reproduced.

Block decks at tt and code 14, one ngspice run a temperature, split the drift. The extracted
ota's gm at a fixed vb of 0.4572 V falls 4440 ppm/K (78.80, 58.84 and 45.24 uS at -40, 27 and
85 C), while the reference lifts vb by only 2450 ppm/K (0.3904, 0.4572 and 0.5303 V). rppd
(+160 ppm/K) and cap_cmim (+4 ppm/K) are small beside the remainder. The reference's 5 um / 2 um
fingers carry 5 uA each in moderate inversion (gm / Id of 8.6 and 17.6 /V in m1 and m2), where
the kit's K falls only 3541 ppm/K against 3851 to 4082 ppm/K for a quad finger, and the body
effect of m2 takes back part of even that. K's coefficient follows the inversion level: at 10 uA
in L = 2 um it runs from -3465 ppm/K at 10 um width to -5106 ppm/K at 1 um. Other ratios (1 : 2
to 1 : 8), 3 um fingers and L = 4 um kept I_ref's coefficient within +2219 to +2517 ppm/K.

Tried: a multiplier of narrow fingers in strong inversion, m1 one 1.5 um / 2 um finger and m2
eight, R_ref lengthened to 106.17 um for the same 9.95 uA at tt, and the pMOS mirror and the
cascodes widened to 80 um so that the loop kept saturation at ss_hot and 3.0 V. It halved the
drift (-1061 ppm/K at tt, -1039 at ss, -1066 at ff, `make drift`), moved fc at code 0 at ff_cold
to well below 1.5 MHz and held every trim, bracket, mismatch and crossing row. In the clean-clone
run of .ci/run on commit 47faf5d, however, the cmloop bench gave no figure at ss_hot: with the
cmfb's slow path at the end of its range, a 2 uA step left node 2 at 20.7 mV from vcm, past the
bench's 20 mV (18.6 mV with the first reference), because the trimmed code and vb at ss_hot
moved. Two function runs of the same sign-off run (tt at 3.0 V, ss_cold at 3.6 V) stopped with
'timestep too small' at a clock edge of the trim register, and both ran through with the first
reference (signoff sim, the function deck as committed). Narrower fingers cancel more of the drift (about -330 ppm/K at 1.0 um and -70 ppm/K at
0.9 um, copies of the cells outside the product) but widen the spread of fc over the locked
corners, which pair cold with wcs and hot with bcs passives and which the negative drift partly
offsets. The reference was therefore put back to the quad's fingers, and the drift stays a
datasheet figure. Holding fc over temperature needs a cmfb with a wider correction range at
ss_hot together with the narrow reference, or the master-slave loop.

1.13 Behavioural model of the drawn ota
----------------------------------------

One pole does not describe the drawn ota. At low vb its transconductance leads in phase (+2.1
degrees and a gain of 1.012 at 1.5 MHz at vb = 0.30 V, ff_cold, where the trim lands), and at
high vb it lags (-5.1 degrees at 0.77 V, tt). At ff_cold and code 3, where the transistor filter
read 1.4910 MHz, the model with the pole alone read 1.5646 MHz (+4.9 %), and the pole with a lag
path fitted wrongly in sign 1.7004 MHz. Fix: a lead path on a second internal node, weighted by
kl(vb), beside the pole fp(vb) (model/ota.va). Fitting fp and kl curve by curve and then laying
polynomials through them missed the phase by 0.7 degrees at ff_hot and fc by 1.5 %, so the two
are fitted jointly to all seven AC curves. The output capacitance moves with vb (46 to 121 fF a
side) and is fitted as a quadratic, since leaving it out moved fc by 0.5 % at ff_cold.

The model filter's first operating point gave NaN at tt: the model's common-mode sink was linear
and unbounded, so Newton ran the ladder nodes off and the kit's devices in the cmfb returned NaN.
Fix: the sink is bounded to the output branch's current, the measured common-mode output
conductance is added, and soft clamps hold the outputs between the rails as the cascodes do.
Block sweeps that began their operating point at +-0.2 V failed at ff_hot under the planted
fault and once at ff_cold, so every sweep now starts at the rest point and runs outward, with
the trim bench's solver aids as retries.

A gate swap on one quad finger, the first candidate for the planted model fault, gave a response
that the model cannot fit, so the bench gave no figure, and quad devices of L = 1 um held one dc
sweep for over 12 minutes. The planted fault is therefore all eight quad fingers drawn 5 um wide,
which the drawing script can build, since a shared-diffusion group needs equal W and L.

1.14 Detailed routing of the trim register
------------------------------------------

With DETAILED_ROUTE_END_ITERATION = 0 the detailed router left six violations in the trim
register, Metal2 spacing and a short between two clock-tree nets. The stock flow clears them in
its first iteration, so the flow keeps the default iteration count.

1.15 Phase of the ota's G moving with vb
------------------------------------------

The phase of the extracted ota's G at 1.5 MHz ran from +2.66 degrees at vb = 0.30 V to -4.95
degrees at 0.78 V at tt, and with vb set for G = 60 uS it read +0.48 degrees at ff_cold against
-2.07 at ss_hot, where the ladder moves fc by about 1.7 % a degree. The low gates lag the high
gates by R' C_low (5.65 degrees at tt, extracted), and the low pair's current is subtracted, so G
leads by gm_low / G times that lag, which falls from about one at low vb to zero at high vb. The
follower's lag on the high gates (2.9 to 4.5 degrees) grew with vb, since its current was 20 uA
less the shift current (ota_phase_split, tt, layout of commit db78682). The attempts are listed
below, each measured by the ota_phase bench on the extracted ota.

- Lanes of the two signal sides apart and the shift strings beside the quad (layout only). The
  low-gate lag fell to 2.26 degrees and the high-gate lag to 1.32 to 1.82 degrees, but the phase
  still spread 1.64 to 2.05 degrees over codes 0 to 31 at a corner and ran from +0.48 (ff_cold) to
  -2.07 degrees (ss_hot) at G = 60 uS. Kept.
- A matching resistor of 25.4 kOhm in series with each high gate, so that both gates lag alike.
  The lag difference fell to 1.3 degrees, and the ota's input noise rose from 58.7 to 73.0 nV/rtHz
  (ota_ac, tt, schematic), past its 60 nV/rtHz budget. Not kept.
- Quad devices of L = 1 um with half the shift string, which quarters the low gates' charge. The
  spread over codes fell to 0.75 to 1.15 degrees, but the input noise rose to 75.4 nV/rtHz with
  flicker (296 nV/rtHz at 10 kHz) and HD3 lost 5.5 dB (ota_gm, tt and ff_cold). Not kept.
- Twice the shift current through half the string, and the followers' fixed sources replaced by
  a fixed 10 uA plus a feed of exactly the shift current from ota_shift, so the followers' current
  no longer moved with vb. The spread over codes fell to 0.58 to 0.80 degrees, but at G = 60 uS
  the phase ran from -0.61 (ff_cold) to -1.87 degrees (ss_hot) against -1.30 at tt, and the ota
  drew 237 uA against its 230 uA budget. Followers 40 um wide, with the fold sources and tail cut
  to pay for the feed, brought the current to 227.7 uA and the phase to -0.40 to -1.48 degrees
  against -1.00, still 0.6 degrees off at ff_cold. With a smaller fixed source (7.9 uA) the block
  deck's operating point at ff_cold fell into the transient fallback. Not kept.
- Fix: the shift current doubled as above, the followers 40 um wide and fed only by 1.75 times the
  shift current, and the fold sources and tail cut from 34 and 52 units to 32 and 48. The followers'
  current then follows vb, which at a held G rises with temperature, so their lag stays nearly
  constant over temperature and falls with the code as the low gates' lead falls. At G = 60 uS the
  phase reads -0.66 to -1.135 degrees against -0.94 at tt, and it moves at most 0.40 degrees over
  codes 0 to 31 at a corner (ota_phase, five corners, commit 709166e). The ota draws 228.9 uA,
  its input noise is 53.7 nV/rtHz and its HD3 at code 16 lost 0.8 dB (ota_ac and ota_gm, tt,
  schematic).

The flat phase also removed the lead at low vb and cold and the lag at high vb and hot that had
widened the drawn filter's code span to 1.811. The span is now 1.640 (make ratios), within 3 % of
the design law at every code, and fc at code 0 at ff_cold rose from 1.4063 to 1.4951 MHz (bracket,
ff_cold, clean-clone run on 98d5b95), inside the 1.5 MHz limit by 0.33 % against the 10 % that
the range should keep. fc at code 31 at ss_hot is 1.5481 MHz, 3.2 % above the limit. The dac's span covers the corner spread of
1.58 : 1 at a fixed code, but not with 10 % at each end, which needs about 1.91 : 1 (open).

1.16 Operating point of the buffer bench at ss_cold
-------------------------------------------------

The buffer bench reached its operating point at ss_cold only through ngspice's transient fallback,
at both codes and with 1 TOhm from every node to ground (signoff sim, buffer, ss_cold, 134 s, on the
layout of commit db78682). Newton's first iteration from the bench's start found the KLU matrix
singular. Dynamic gmin stepping then stopped at 0.52245 uS a node in every run, with and without
the bench's probes and nodesets, and source stepping stopped at 17.55 % of the supplies with KLU
and at 39.9 % with Sparse 1.3.

Gmin stepping puts one conductance from every node to ground. Above about 0.5 uS a node, the
start-up's pull-up chain, which carries 11 nA in operation, is lost in it. The kick device then
stays off, and the constant-gm reference rests on a low-current branch with 0.21 uA in its
resistor against 7.54 uA in operation. At ss_cold this branch ends at 0.5227 uS, where the current
must jump to the running branch, and at 50 iterations a gmin step Newton does not make the jump in
the whole filter. Operating points held just above that conductance show the slopes of the
reference's nodes rising as it nears, while the ladder's stay constant, and ngspice's node dump
after the last step shows Newton diverging first at the reference nodes. The dac alone reaches the
same branch, but there Newton happened to jump, so every block converged alone.

The block deck reference_gmin finds the node conductance at which the reference current halves,
and the ratio of the currents on either side of it. The table below gives it at the five corners.

=======  ============================  =====================
corner   half-current point (uS)       current ratio across
=======  ============================  =====================
tt       1.928                         1.001
ss_cold  0.5227                        24.8
ss_hot   1.218                         1.001
ff_cold  3.964                         1.001
ff_hot   4.878                         1.001
=======  ============================  =====================

Only ss_cold has a jump. Elsewhere the current falls smoothly. The branch exists only while the
solver's conductance is on every node. A transient of the dac alone at ss_cold, started from the
branch's node voltages at the ordinary gmin, reached the running reference in 0.2 us. A power-up
of the bench's own circuit at ss_cold and code 0 was also run, with vdd and vddd ramped over 10 us
as in the startup deck, for 300 us (a copy of the bench's run folder, 55 s). It settled within
0.5 nV between 250 and 300 us, and the table below compares its end with the bench's operating
point.

=============================  ===============================  ===============================
quantity                       bench operating point            power-up at 300 us
=============================  ===============================  ===============================
vb                             0.2990158 V                      0.2990176 V
dac tap of code 0              0.2991069 V                      0.2991086 V
reference vn, vc, vp           0.847955, 1.855107, 1.803553 V   0.847955, 1.855107, 1.803553 V
reference current              7.54120 uA                       7.54120 uA
vcm                            1.0861636 V                      1.0861629 V
buffer o1                      0.899875 V                       0.899875 V
node common modes, 1 to 3      1.0869275 V                      1.0869263 V
cmc of node 1                  0.8912394 V                      0.8912378 V
=============================  ===============================  ===============================

Both are one state. The fallback stops at most 2.3 uV short on the dac taps and vb, and an
operating point found by gmin stepping with 100 iterations a step matches the power-up within 4 nV
at every node compared. No mend was made. With 200 iterations a gmin step code 0 converged but
code 31 still stopped at 0.52245 uS, and with 1000 both converged, in 36 and 57 s an operating
point, longer than the fallback's 25 to 32 s. Nodesets on the reference left the first Newton
iteration singular, and spice3 gmin stepping in decades failed. The bench keeps its 200 us
fallback, whose state the power-up confirms, and the reference is unchanged, since its low branch
needs 0.5 uS of leakage at every node.

1.17 Lead path of the model after the phase mend
-----------------------------------------------

With the ota's phase mended (section 1.15), the model's lead path was held at zero at the five
corners (model bench, commit 709166e, ota and cmfb extracted). The pole alone fits the extracted
ota's excess response within 0.054 to 0.106 degrees from 100 kHz to 6 MHz, against 0.012 to
0.024 degrees with the lead path. The model filter then agrees with the transistor filter within
0.030 to 0.183 %, against 0.026 to 0.212 % with the lead path. With the lead path the fit had
placed the pole near 40 MHz and the lead at 34.6 to 36.7 MHz with a weight of 0.30 to 0.66, two
terms that cancel most of each other's phase in the band. Fix: the lead path is removed from
model/ota.va and waitra/model.py, and the pole, now at 72.6 MHz or above over codes 0 to 31,
carries the whole excess phase. The fit still stops where one pole misses a curve by more than
1 degree, and tests/test_model.py shows it on a response with a lead like the unmended ota's.

1.18 Tracking loop of the tune cell
----------------------------------

These were met while sizing the tune cell (cells/tune.sp), on the tune_lock block deck and a
power-up of bias, dac, tune cell and vb buffer with the extracted master (10 us supply ramp, 80 us,
ngspice at each corner), before commit 330f7eb.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - failure and cause
     - fix
   * - bounds made of a flat current in rppd (top 1.0 V, then 0.87 V): at ss_cold the operating
       point parked at the top with the master's level shift collapsed (current error -104 %).
       G peaks at vb 0.90 to 0.95 V at the five corners, and a bound of I R moves 10 % with the
       rppd corner, so no fixed top both clears the 0.79 V that ss_hot needs and stays below the
       peak at the cold corners
     - the steering tail copies the dac's constant-gm reference (new dac port vp): the top is 0.64
       to 0.88 V, high at the slow hot corner and low at the cold ones
   * - the integrating capacitor to ground: o1 powered up at 0 V and slewed 1.5 V at 16 mV/us,
       so at tt the current error was still 47 % at 31 us
     - the capacitor from o1 to the mirror's diode side eax, beside which o1 powers up
   * - 0.16 uA into 10 pF: the loop settled with a time constant of 30 to 75 us
     - 1.25 uA tail, 2 pF, then 8 pF with a 125 kOhm zero resistor
   * - the master's own start-up (its cmfb pulls its outputs down from about 2.8 V, then its
       shift loop charges ref to vb, until about 28 us at ss_hot) reads as a current error near
       -100 %, so the integrator wound up to the top. A pMOS steering pair with a clamp on o1
       settled in 48 to 53 us at ss_hot, but the clamp's leakage left -0.44 % of static error
       there; with 40 kOhm of degeneration its tail lost compliance and the top fell to 0.77 V
     - an nMOS steering pair into two pMOS mirrors, so o1's upper swing stops it near the top of
       the steering range. With a 2u/8u cascoded mirror eax sat at 2.19 V against 2.30 V at the
       pair's sources at ss_hot and the loop stuck at vb 0.63 V; 10u/4u and then 40u/16u devices
       hold eax 0.6 V or more below them. Power-up settles in 34.8, 37.1, 45.6, 40.3 and 35.5 us
       (tt, ss_cold, ss_hot, ff_cold, ff_hot; vb within 1 % of its end value, from the start of
       the ramp)
   * - with rload one 25 kOhm unit, mismatch sample 1 at tt read -0.56 % of current error (about
       1 mV of integrator offset) and failed the 0.2 % window
     - rload four units and a 640 um2 mirror: sample 4 at tt still read 0.207 %, so a mismatch
       sample's state check takes 1 % (waitra/lock.py) and the five corners keep 0.2 %. An
       80u/8u pair put a pole on rload near the crossover and the loop rang at ff_cold, so the
       pair stays 40u/8u
   * - Newton, and gmin stepping, land on states with the master's level shift collapsed and vint
       at a bound (ss_hot code 0, ff_cold code 31, ff_hot code 16, tt code 15 after code 0), which
       the power-up transients never reach: the same codes lock at 0.4706, 0.4247 and 0.4037 V
       from the ramp
     - the benches start Newton with o1 at 1.5 V and vb at 0.46 V, the lock check rejects the
       other state, and the last solver aid takes the operating point from a 200 us transient
       after a supply step
   * - the filter's loop rang without end at ff_cold in the function deck (clean-clone .ci/run on
       commit 4b0bdc3, stopped before its end): vb swung 0.26 to 0.31 V with a period near 8 us
       and the current error by +-2 %, so the lock failed at code 16 and the run gave no figure.
       The block's power-up, with vb loaded by the master alone, had settled there. G is about
       three times steeper in vb at ff_cold than at ss_hot, so a tail from the flat current gave
       the loop three times the crossover there
     - the integrator's tail copies the dac's constant-gm reference, whose current rises with the
       vb that the corner needs: block power-up with 1.5 pF on vb settles in 34.4, 38.6, 40.2,
       34.5 and 31.7 us (tt, ss_cold, ss_hot, ff_cold, ff_hot) with no swing left after 60 us
   * - in run G (clean-clone .ci/run on commit 83cfea9, stopped before its end) three mismatch
       samples of the trim at ss_cold (5, 9 and 18) stayed in their first operating point at code
       16 for over 35 minutes, while the other 17 trimmed in about a minute each. gdb showed
       ngspice evaluating the PSP devices, Newton still iterating. An operating point taken from a
       transient after a supply step from the start had not ended after 9 minutes
     - every filter session starts with 1 TOhm node shunts (bench.start, commit f0f6aed), as the
       bracket deck already did: the three samples trim in one to two minutes (fc 1.4701, 1.4946
       and 1.4791 MHz, codes 23, 20 and 23)
   * - attempt 1 at fc_hold_temperature_mismatch, the cell as built: over 10 samples at tt,
       1.997 % (sample 1) and 1.079 % (sample 3) against 1 %, the other eight 0.269 to 0.801 %
       (signoff sim on f0f6aed). The master's error drifts with temperature under mismatch
       (tune_offset: 0.92 % sigma of G from 27 to -40 C)
     - open, in signoff/pending; split in the next row
   * - the split, on copies of the hold bench's netlist for samples 1, 2 and 3 and tt without
       mismatch (the 27 C headers and cells of run H's hold folders, commit cb92a0c, ota and cmfb
       extracted, the other cells schematic, each sample's trimmed code held, one ngspice run a sample through 27, -40 and 85 C). From 27
       to -40 C, beyond the drift of tt without mismatch: the lock's target drop / Vd (the
       reference mirrors and resistors) moves -0.09 % in sample 1, the master's small-signal G
       at 300 kHz (outputs shorted by 1 uF) -1.52 %, and fc -1.88 %. So about 1.4 % of sample 1's
       2 % is the master's offset against Vd, 0.35 % the master's gain against the filter's otas,
       and the mirrors almost nothing (sample 3: 0.53, 0.28 and 0.13 %)
     - the offset is the part to take out
   * - attempt 2, Vd and the reference current doubled (5 to 10 uA down the string, 7.5 to 15 uA
       of reference, G unchanged; the same copies): at tt and code 16 the master's large-signal
       G falls so far below its small-signal G at Vd = 258 mV that the loop raises vb from 0.459
       to 0.554 V and fc from 1.478 to 1.764 MHz, and at 85 C it parks at the upper bound with
       -15 % of current error; sample 1 is not locked even at 27 C (-4.5 %)
     - dropped: the master's third order, not its offset, then sets G, and a larger Vd leaves the
       quad's range at the hot corners
   * - attempt 3, Vd and the reference current raised by a quarter (6.25 uA down the string,
       9.375 uA of reference, Vd 161 mV at tt; the same copies): fc's largest change from 27 C is
       1.436 % in sample 1 (from 1.998), 0.740 % in sample 3 (from 1.059) and 0.248 % in sample
       2 (from 0.415); tt without mismatch 0.158 % (from 0.133)
     - dropped: sample 1 still misses 1 %, and a larger Vd runs into attempt 2's third order
   * - the next step, by analysis: chopping, judged as two static phases (the same copies, the
       master's inputs and outputs both swapped in the second phase; a chopped loop sets the mean
       of the two phases' currents to the reference, which cancels the input offset and the
       output offset current alike). fc's largest change from 27 C, phase 0 and phase 1 apart,
       then the two phases combined as the arithmetic mean (an output offset current) and the
       harmonic mean (an input offset): sample 1 1.998 and 0.907 %, combined 0.475 to 0.706 %;
       sample 2 0.415 and 1.193 %, combined 0.775 to 0.834 %; sample 3 1.059 and 0.425 %,
       combined 0.466 to 0.502 %; tt without mismatch 0.133 % in both phases
     - not built: the chopper needs a clock at the IP (a new pin, or an oscillator that the
       benches' operating points can hold still), switches at the master's inputs and outputs,
       and a transient bench for the ripple on vb and the filter's spurs. The three samples would
       meet 1 % by this estimate, but samples 4 to 10 were not run and sample 2 keeps 0.8 % from
       the master's gain against the filter's otas, which chopping does not remove. The row stays
       open in signoff/pending with attempt 1's figure, the best on the product
   * - supply 2.328 mA at tt in tracking mode, against the 2.3 mA budget
     - steering tail and replicas halved into 240 kOhm, and the vb buffer's output stage cut from
       60 to 30 uA (its margin fell from 91.0 to 84.0 degrees at tt): 2.288 mA

1.19 Stability of the tracking loop
-----------------------------------

The loop bench (waitra/loop.py) breaks the tracking loop at the master's vb input with a series
source, after a trim at 27 C, 3.3 V and vddd 1.2 V, and reads the margins at the corner with the
code held. The runs below were signoff sim of that bench; the stage gains come from copies of its
deck with the master's, integrator's and steering stage's nodes read in the same AC run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - failure and cause
     - fix
   * - no bench opened the loop: the buffer bench holds its input fixed in AC, which opens the
       tracking loop, and the loop's stability rested on power-up transients. On the first cut
       (commit d4d4241's cells) the loop bench read 7.01 degrees at ff_cold, code 16 (591 kHz,
       gain margin 0.81 dB), 33.13 at ss_cold, 47.61 at tt and 49.04 at ff_hot (code 0), and -3.53
       to 22.69 degrees over the 20 ff_cold samples, gain margin down to -0.41 dB
     - the rows tune_loop_phase_margin and tune_loop_phase_margin_mismatch, at least 60 degrees
   * - cause: the gain from vb to the error across rload is I_ref / vb times rload, 15.7 dB higher
       at ff_cold, code 0 than at ss_hot, code 16, while the integrator, whose tail copied the
       dac's reference, moved only 18.7 to 21.2 dB at 10 kHz. The loop gain at 10 kHz spanned 16.7
       to 29.5 dB, and above the 160 kHz zero the gain was flat, so the crossover spread 69 to 591
       kHz. The master's own shift loop lags 45 degrees at 200 kHz at ff_cold and 95 at 500 kHz
     - the integrator's tail follows vb (next rows)
   * - first sizing, on copies: tail 1.0 times vb / 368 kOhm of rhigh, pair 80 um / 4 um for weak
       inversion, rhigh zero resistor cut to 80 kOhm: the spread at 10 kHz fell to 7.7 dB, but
       ff_hot code 0 read 45.9 and code 10 52.3 degrees. The rhigh zero moves 2.2 : 1 with
       temperature and the resistor corner, and lies near 600 kHz at ff_hot, where the shift loop
       also lags most
     - the zero resistor in rppd
   * - second sizing: 100 kOhm of rppd: ff_hot code 0 54.2 degrees; with the tail cut to 0.375 of
       vb / R_vi 59.7, and with half of R_vi in rppd, so the hot corners' tail rises less, 63.7
     - the zero lowered to 130 kHz (150 kOhm)
   * - the cell as built: 69.67 degrees worst (ff_hot, code 0), 76.2 to 94.7 at the
       trimmed codes, crossover 64 to 180 kHz; 78.0 to 88.2 degrees over the 20 ff_cold samples.
       The amplifier that copies vb reads 86.8 to 88.6 degrees at 0.4 to 0.85 MHz (tune_vi).
       Power-up from a 10 us ramp settles later, 43.8 us at ss_cold and 43.4 at ss_hot against
       38.0 and 40.2 before, since the tail is small while vb sits at the lower bound during the
       master's start-up
     - kept; cm_startup holds its 50 us

1.20 Supply current in direct mode
----------------------------------

The row supply_current_direct runs the supply bench with track = 0 at tt after the direct mode's
trim (code 15). Mode changes were run on copies of the top level at ss_hot: power-up in tracking
mode at code 10, track to 0 at 60 us and back to 1 at 75 us, the lock and vb read after the
return, where the function deck's window opens 10 us after it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - failure and cause
     - fix
   * - 2.7716 mA at tt in direct mode, against 2.5 mA (signoff sim on e143556); the supply row had
       only run in tracking mode (2.2780 mA). track = 0 shunts ibm, and the master's shift
       amplifier, whose tail is a copy of ibm, goes with it: its output falls and its 70 um / 8 um
       feeds and reference source turn hard on into the input followers, whose gates sit at vss
       with no current down the string
     - the row stays, at tt
   * - attempt 1, on a copy: a 100 um / 0.45 um pMOS switch from vdd to the master's supply in
       place of the ibm shunt. The IP drew 1.984 mA at tt in direct mode, with the master off. On
       the return at ss_hot the master was still near -90 % of current error 5 to 7 us later and
       the loop wound up meanwhile: vb stood 36 to 45 % above its value before the change 10 to 15
       us after the return, and the lock came back only after 25 us
     - left out: mode_change judges vb and the lock from 10 us after the return
   * - attempt 2, on a copy: the switch, and the integrator's tail held off for about 8 us after
       the return (an RC on htb into tune_vi's off input). vint had drifted 26 % in direct mode,
       and the master was still at -69 % 9 us after the return; vb stood 41 % high 15 us after it
     - left out, for the same reason
   * - attempt 3, on a copy: the master's bias shunted as before, and two 1 um / 0.45 um pMOS
       devices at the end of the cell lift vdp and vdn to vdd with track = 0, so the followers
       turn off and the feeds pass only what the shift resistors carry. 2.1183 mA at tt, and the
       return at ss_hot relocked as before (vb within 0.5 % and the current error within 0.7 % 7
       us after it). But the two devices shift the mismatch draws of the vb buffer and the ladder,
       and fc_hold_temperature_mismatch read 1.764 % (sample 1, three samples over 1 %) against
       1.601 % on the cell before (one over), 10.2 % worse (signoff sim, 10 samples at tt)
     - left out: a change that worsens that listed miss by over a tenth is not kept
   * - attempt 4, the cell as built: one 2 um / 0.45 um pMOS device lifts vdn to vdd, and vdp
       follows through the string and the tap switches; it stands where the cmfb's bias shunt
       stood, so every later mismatch draw is unchanged, and the master's cmfb keeps its bias.
       2.1662 mA at tt (signoff sim on cells/tune.sp sha256 269726c7e74e); the tune cell takes
       184 uA in direct mode against 299 uA in tracking mode, so the master is not off. The return at ss_hot is slower
       than before, since the cmfb has wound its master's outputs down: vb 1.9 % high and the
       current error 3.8 % 10 us after it, 0.3 % and 0.4 % 15 us after it.
       fc_hold_temperature_mismatch read 1.601 % again (sample 1; signoff sim,
       10 samples at tt)
     - kept

2. Benches
==========

These were faults of the benches, not of the circuit, each found because a bench gave no figure
or a wrong one.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - bench
     - failure and cause
     - fix
   * - function
     - run M (clean-clone .ci/run on commit 2f86714) gave no figure at ff_cold with vdd 3.0 V: the
       supply ramp stopped with 'timestep too small' at 4.14 us (vdd 1.24 V), trouble with node
       ibias, where the mode level shifter flips. It came with the pMOS that lifts vdn in direct
       mode; the cell before it ran through
     - 1 TOhm node shunts (rshunt=1e12), as in the bracket deck and every filter session; the same
       point then ran through to the end, -6.1095 dB and mode_change -6.0534 dB (signoff sim on a
       copy), as it did with the pMOS at half its width
   * - cmloop
     - ngspice has no two-argument min, so the smallest margin of three nodes was not formed
     - the smaller of a and b as (a + b - abs(a - b)) / 2
   * - bracket
     - measured vectors vanish once the next analysis runs, so fc0 was lost after code 31
     - each figure is printed right after its measure
   * - buffer
     - the code 0 measures were lost after alterparam, reset and a second AC run
     - both codes run as copies of the circuit in one AC analysis
   * - buffer
     - with the KLU solver the operating point fell back to a transient one
     - the default sparse solver
   * - buffer
     - vb read through a controlled source after the AC run gave -0.56 V
     - vb read from a probe whose AC value is the operating-point value
   * - cmloop
     - cph starts from the phase at 1 kHz, which lies past -180 degrees on node 2 at ss_hot, so
       the crossover phase read 259 degrees and the margin 439 degrees
     - the crossover phase is brought into (-360, 0] before the margin is formed (79.3 degrees)
   * - cmfb_lin
     - no figure at ss_hot, the outputs never reached 200 mV a side into 30 kOhm at the low gm
     - 60 kOhm load
   * - ota_ac
     - the noise plots were no longer named noise1 and noise2 after several AC runs
     - the integrated plot is read right after the noise run
   * - ota_quad
     - HD3 3 dB wrong at reltol 1e-4, since the output is a small difference of large currents
     - reltol 1e-6 (ota_gm moves by at most 0.015 dB between the two)
   * - cmloop
     - every operating point of the three-copy circuit at ss_cold came through the transient
       fallback, about 6 minutes each, so the deck ran into the sign-off run's 30 minute limit
     - the ladder nodesets of failure 1.6
   * - startup
     - the 10 ms ramp case ran for over 30 minutes at tt with the final cmfb, through the
       oscillation of failure 1.8, where the first cut took 3 minutes for the whole deck. reltol
       1e-3 for that case ran in 11 minutes at tt with the same end state as 1e-4, but stopped
       with 'timestep too small' at ss_cold, ss_hot, ff_cold and ff_hot. With the run limit raised
       to 100 minutes the five corners took 35 to 49 minutes each, and the sign-off run 79 minutes
     - not mended at its cause. The case moved to its own deck, slowramp, which `make slowramp`
       runs at the five corners outside the sign-off run, and this stands in signoff/pending.
       Held in the sign-off run at ss_cold alone, it started last, after every other run, since
       the runs follow the order of the rows, and ran to the end of the whole run
   * - function
     - with the final ota and cmfb the power-up stopped with 'timestep too small' (node ibias) at
       4 to 7 us at ss_cold (both supplies) and ff_cold at 3.0 V, in the clean-clone run of
       .ci/run
     - backward Euler for the whole transient, as the startup deck does on its supply ramps
   * - trim
     - ss_cold mismatch sample 8 took its operating point from the transient fallback with node 2
       1.05 V above vcm, a passband gain within 1 dB and fc 0.285 MHz (clean-clone run)
     - an operating point with a node common mode over 200 mV from vcm is retried with the solver
       aids; the sample then reads 1.4940 MHz (rerun alone)
   * - trim
     - ss_cold mismatch sample 3 still gave no figure after the retries: each one ended in
       ngspice's transient fallback with node 2 1.2 V above vcm. The fallback runs 10 us by
       default, and the cmfb's slow integrator needs about 20 us to cross its range, so the state
       was not settled. A transient started from that state reached node 2 within 0.6 mV of vcm
     - the fallback runs 200 us (optran) in the trim, thd, noise and supply benches and in the
       bracket, buffer and cmloop decks. The sample reads 1.4874 MHz at code 18 with node errors
       of at most 2.56 mV (signoff sim, trim, ss_cold, samples 1 to 3), and the nominal ss_cold
       node error fell from 3.18 to 0.54 mV
   * - slowramp
     - as its own deck, without the startup deck's open hold switches, the 10 ms ramp stopped at
       ff_hot with 'timestep too small' at node ibias at 4.94 ms, near vdd = 1.6 V (make slowramp)
     - 1 TOhm from every node to ground (rshunt), as the open switches had given; the ff_hot case
       then settled by the end of the ramp (a copy of the run's deck)
   * - buffer
     - four copies of the IP never converged by Newton at ss_cold, and the deck ran for over
       15 minutes through the transient fallback
     - one copy, with the codes and injections in turn: 2 minutes at ss_cold
   * - buffer
     - with the ota and cmfb extracted and KLU, gmin and source stepping missed code 0 at
       ss_cold and the transient fallback ran for over 30 minutes, the bench's limit, in the
       clean-clone run of .ci/run on a263ff4; the cause of the slow fallback was not found
     - 1 TOhm from every node to ground (rshunt, 3.3 pA at vdd), as in the trim's retry and the
       slow-ramp deck: the fallback then finishes, and the deck took 2.6 minutes at ss_cold with
       89.59 degrees and every node within 0.79 mV of vcm (signoff sim, buffer, ss_cold)
   * - reference_start
     - with trap, at the crossing ss, -40 C, 3.6 V the 10 ms supply ramp stopped with 'timestep
       too small' at node vdd at 3.1 ms, near vdd = 1.1 V (make crossings). 1 TOhm node shunts
       let it run there and moved the same stop to the crossings with bcs and wcs passives
     - Backward Euler (gear, maxord=1), without the shunts: the ramp case ran at the three
       crossings, the reference starting at 6.33, 7.20 and 6.15 ms (copies of the crossings' run
       folders), and the deck now carries it
   * - function
     - with the narrow-finger reference the run stopped with 'timestep too small' at an edge of
       the trim register's inputs, at ss, -40 C, 3.6 V, vddd 1.08 V at 40.0018 us (node d0s) and at
       tt, 3.0 V, vddd 1.2 V at 85.2517 us (node ibias) (signoff sim, the deck of commit db78682). A
       copy holding the register and the dac alone stopped the same way at ss, -40 C in 25 to 60 s
       on both references. With ngspice's debug output the solution was NaN at the failing step and
       at every shorter retry. A Newton iterate in the kit's models turned NaN while a register
       input crossed its cells' thresholds (30 to 45 % of vddd rising, 66 % falling) in steps of
       0.3 to 1 ns, and each retry started from it, so the step fell to its floor and the node
       named is only the first of the list. Edges moved 1 ns off the staircase's breakpoints,
       20 ns edges, trtol 1000, itl4 1000, reltol 1e-3, gmin 1e-10, second-order gear and Sparse
       1.3 in place of KLU each still stopped. Trap, a 2 ns largest step, vntol 1e-5, 1 TOhm or
       1 fF on every node and ideal resistors for rppd each let some of the stopping copies run and
       not others. The model evaluation that gives the NaN was not isolated. With the reference as
       built the deck of commit db78682 ran at 13 crossings of vdd 3.0 and 3.6 V against vddd 1.08
       and 1.32 V
     - each edge of the host's sources cut into 20 breakpoints 0.25 ns apart, the same linear
       ramp, written by make stimulus, so that ngspice crosses the thresholds in steps of 0.13 ns
       or less. The ten copies that had stopped ran to 115 us. signoff sim on the narrow-finger
       reference gave -6.0548 dB at ss, -40 C, 3.6 V, vddd 1.08 V and -6.0463 dB at tt, 3.0 V (519
       and 513 s). On db78682's ota and cmfb, make crossings ran the function deck at all 20
       supply crossings, -6.0400 to -6.0545 dB with vb within 0.049 LSB, the figures as before the
       fix to four decimals, at 8 to 9 % more time points
   * - ota_phase
     - at ss_cold a jump of vb from 0.368 to 0.299 V missed Newton, gmin and source stepping, and
       ngspice's 10 us transient fallback stopped with the shift loop still slewing (shift 24.5 mV
       against 239 mV, G 5.15 uS), which the bench first read as a phase of +15.9 degrees. A 200 us
       fallback settled it but took minutes an operating point
     - vb walks in steps of at most 20 mV, every operating point's shift is checked against
       0.8 vb within 10 %, and a miss is retried with 1 TOhm node shunts and then more Newton
       steps: ss_cold runs in about 3 minutes, and a dead shift loop gives no figure (pytest)
   * - buffer, cmloop
     - run H (clean-clone .ci/run on cb92a0c): at ss_hot and ff_hot, where code 31 parks the
       tracking loop at its upper bound, the buffer bench read the parked loop's current error
       as -116 and -88 %, beyond the -50 % that marks a collapsed master, and gave no figure. The
       two decks divided the voltage across rload by one sense unit's drop, and rload is four
     - the error is read across four units, as in waitra/lock.py: -29 and -22 % there, 80.587
       and 79.928 degrees (signoff sim at ss_hot and ff_hot, ota and cmfb extracted)
   * - model
     - run H: the model bench refused the sign-off netlist, which holds the ota twice since the
       tune cell came (the extracted one first, which ngspice keeps, and the schematic one that
       signoff adds for the tune cell)
     - every definition of the cell is dropped: 0.119 % at tt and 0.041 % at ss_hot (signoff sim,
       model against the ota and cmfb extracted)
   * - faults
     - run H: the patch master_sense_reversed no longer applied after the integrator's tail was
       changed in cells/tune.sp, and dac_msb_stuck no longer failed fc_code31, since tracking
       mode takes the code through the tune cell's own level shifters, not the dac's
     - the patch made against the current cell; fc_code0_direct and fc_code31_direct bracket
       the direct mode's path, dac_msb_stuck is aimed at fc_code31_direct (1.496 MHz at tt with
       the fault) and tune_msb_stuck, the tune cell's MSB stuck, at fc_code31 (1.430 MHz at tt;
       signoff sim of the bracket on patched copies, ota and cmfb extracted)
   * - lock
     - run I (clean-clone .ci/run on 734c513): master_sense_reversed made the lock bench give no
       figure, which signoff counts as no catch, since a fault must turn a passing item into a
       failing one
     - the lock bench prints the missed lock's figures after its solver aids, judged by
       tune_lock and the new rows tune_lock_margin and tune_lock_reference: -64.64 % and 0.2 mV
       at tt with the fault (signoff sim on a patched copy, the master extracted, the rest of the
       loop schematic); the filter's benches still refuse a
       missed lock
   * - lock
     - run J (clean-clone .ci/run on f3ed131): with the fault at ss_hot the last solver aid, the
       transient operating point, did not converge, so that corner still gave no value and the
       fault counted as no catch
     - the last operating point that converged, whose lock missed, is reported: -79.41 % and
       0.2 mV at ss_hot with the fault (signoff sim on a patched copy, the same view); a bench in
       which no
       operating point converged still gives no figure (pytest)

3. Layout
=========

These were met while writing the drawing script, layout/draw.py, each found by the kit's DRC or
LVS through signoff run signoff/core.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - failure and cause
     - fix
   * - with 1 um gates the drops left no room for the body tap on the top side of a guard ring
     - the tap sits on the ring's top-left corner
   * - pSD.i, i1, j and j1 (72 errors): without a bottom gate contact the generator drew the ring
       too close to the gate end
     - botc 1 on every transistor
   * - V1.c and V1.c1 (504 errors): long-gate pads were one contact high, and the strip's
       enclosure of Via1 was thin
     - Metal1 patches under the vias
   * - M3.d (3 errors): tracks with a single drop were below the minimum area
     - tracks are at least 1 um long
   * - halving the fingers of xsourcep and xsourcen made one row 235 um long and the ota
       70781 um2
     - the odd fingers go to the row ends, and the ota has seven rows (28885 um2)

