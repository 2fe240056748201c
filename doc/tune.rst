.. ------------------------------------------------------------------------------------------------
.. tune.rst: datasheet of the tune cell
.. ------------------------------------------------------------------------------------------------

=======================
Waitra tune cell (tune)
=======================

1. Design
=========

The tune cell sets vb in tracking mode. A ninth copy of the ota, the master, with its own cmfb,
sits in a slow loop that forces its transconductance to a ratio of rppd resistances chosen by the
code, so that the corner frequency follows the passives and not the quad's mobility, threshold
or supply. In direct mode (track = 0) the cell passes the dac's tap to the vb buffer, as before
the tracking mode existed, and switches the master off.

1.1 Master locked to a resistor string
--------------------------------------

A flat current of 10 uA enters at ibt (ib14 of the bias cell, a mirror of the bench's ibias) and
is cut into units of 1.25 uA. Four units (5 uA) flow down a geometric rppd string, and the
master's differential input Vd is the drop across R(k), the part of the string between vdn and
the tap that the code selects:

   Vd = 4 I_u R(k)

Six units (7.5 uA) form the reference current. An nMOS sink takes it out of the master's output
mop and a pMOS source returns it into mon, each through a 25 kOhm rppd sense resistor, and
rload, four of the same 25 kOhm units (100 kOhm), lies between mop and mon. The master's output
current G Vd flows into mop, so the voltage across rload is the difference of the master's
current and the reference current times 100 kOhm, and the loop drives that difference to zero:

   G Vd = 6 I_u,   so   G = 1.5 / R(k)

The unit current cancels, so G follows the string alone; the flat current only has to stay
within the master's input range. The current of the dac's constant-gm reference would also
cancel in the ideal, but it moves with vb over temperature (architecture, section 9.2), and with
it Vd and the master's offset error; a flat current keeps Vd, and with it that error, fixed over
temperature. At code 16 R(16) is 25.55 kOhm at tt, so G is 58.7 uS and Vd is about 129 mV. The
integrator's output drives the vb buffer, and the buffer drives vb of the master as well as of
the filter's seven otas, so the buffer's offset lies inside the loop.

1.2 Code-selected tap
---------------------

R(k) is 15.92 kOhm times 2.66^((31 - k) / 31), so each code moves G, and with it the corner
frequency, by the same ratio of 3.2 %, and the span from code 0 to code 31 is 2.66 : 1 (section
4.4 gives the reason). The string is one rhigh of 3 um by 1.10 um (0.57 kOhm), one rppd body of
59.49 um and 31 rppd segments from 4.85 um (xs0) down to 1.71 um (xs30), all rppd 1 um wide at
257 Ohm per um plus 70 Ohm of heads. A binary tree of 1 um / 0.45 um sg13_hv nMOS switches, d0
at the taps, connects tap k to vdp, the master's positive input, which draws no current. The
code bits come from the 1.2 V domain through five level shifters of the dac's design.

The string returns its 5 uA to vss through 7 x 97.2 um + 47.39 um of rppd, the same material and
the same current density as the bias cell's vcm divider, so vdn sits Vd(16) / 2 below vcm at
every corner and the master's input common mode stays within 50 mV of vcm over the codes.

1.3 Temperature balance of the string
-------------------------------------

The corner frequency follows G / C, so a string whose resistance does not move with temperature
holds the corner frequency as well as cap_cmim (+3.6 ppm/K) does. The kit gives the rppd body
+170 ppm/K (with +0.4 ppm/K2), each rppd head -950 ppm/K, and rhigh -2300 ppm/K (with +2.1
ppm/K2) in body and heads alike. R(k) holds one rhigh, one long rppd body and 31 - k rppd
segments, so it mixes the three coefficients: the rhigh share (2.2 % of R(16)) and the heads'
share (4.4 % of R(16), 16 segments of 70 Ohm) pull the body's +161 ppm/K (its mean coefficient
from -40 to 85 C) down to +60 to +85 ppm/K. The short segments are mostly heads, so the balance
moves a little with the code. Section 4.2 gives each coefficient as ngspice applies it.

1.4 Current comparison and error integrator
-------------------------------------------

At lock mop and mon sit within a few mV of each other near vcm, so one wide pMOS pair in weak
inversion compares them (80 um / 4 um a side, 320 um2), with a cascoded nMOS mirror of 40 um /
16 um devices (640 um2) as its load. The integrating capacitor (8 pF with 150 kOhm of rppd in
series, a zero near 130 kHz) lies between the output o1 and the mirror's diode node eax rather
than ground, so o1 starts up beside eax, inside the steering range of the output stage. The
pair's tail follows vb (section 1.7).

The integrator's input offset sets a voltage across rload that the loop holds, so it reads as
current error: 1 mV of offset is 1 mV / (7.5 uA x 100 kOhm) = 0.13 % of G. Under mismatch this
term is part of the master's G error of section 4.3, and it moves the lock row's current-error
figure by the same amount. rload is four units, not one, so that this term stays within the lock
row's 0.2 % window: with one unit (25 kOhm) and a mirror of 10 um / 4 um devices, the current
error under mismatch was 0.88 % sigma and 17 seeds of 20 left the window (section 4.3).

1.5 Bounded steering output
---------------------------

o1 against eax steers a tail current, through two 50 kOhm degeneration resistors, between two
pMOS mirrors whose outputs are vint and vint2. Each of these nodes, and a replica node vlo, also
takes half a unit (0.63 uA) and returns it through 240 kOhm of rppd, so vlo sits at 0.15 V and

   vint - vlo = 240 kOhm x I_a,   vint2 - vlo = 240 kOhm x (I_tail - I_a)

where I_a is the share of the tail that o1 steers to vint. vint is therefore bounded to vlo at
the bottom and to vlo + 240 kOhm x I_tail at the top, whatever o1 does, and vint - vlo and
vint2 - vlo are the margins to the two bounds that the lock check reads.

The tail is a copy of the dac's constant-gm reference (0.24 of its string feed, taken from the
dac's pMOS gate line at the port vp). The vb at which the master locks at code 16 moves with the
quad's mobility, from 0.28 V at ff_cold to 0.74 V at ss_hot (section 4.1), and the reference's
current moves the same way, since the reference is built so that vb = I_ref R_string gives the
quad a fixed gm. The top of the range therefore rises at the hot corners and falls at the cold
ones (0.64 V at ff_cold to 0.88 V at ss_hot), and stays below the vb at which G peaks (0.90 to
0.95 V). A quad driven past that peak loses the sign of dG/dvb, and the master can also settle
there with its level shift collapsed; an integrator that could reach that region would latch at
its rail. A fixed top would have to sit above the slow hot corner's need and would then leave the
cold corners free to reach it. The collapsed state also exists below the peak: with vint at the
top, Newton finds it at tt (vb 0.75 V), ss_hot and ff_cold (section 4.1), although no transient
from a supply step reached it there.

1.6 Mode multiplexer
--------------------

track comes from the 1.2 V domain through a sixth level shifter of the dac's design, whose
outputs are ht and htb. With track = 1, a 5 um / 0.45 um nMOS switch passes vint to vbin, the
vb buffer's input. With track = 0, a second switch passes the dac's tap vdac instead, and two
2 um / 0.45 um nMOS devices shunt ibm and ibt to vss. The master's quad and fold and every current
cut from ibt (string feed, reference current, tune_vi, integrator and steering loads) then stop.
The master's shift amplifier loses its tail with ibm, its output falls and its feeds turn on, and
they would drive the master's input followers hard, since the string carries no current and vdp
and vdn sit near vss. A 2 um / 0.45 um pMOS device lifts vdn to vdd, and vdp follows through the
string and the tap switches to about a threshold below it, which turns the followers off. The
master's cmfb keeps its bias in direct mode. Section 3 gives the current that remains. vb is
below 1 V in both modes, so the switches pass it with more than 2 V of gate drive.

1.7 Loop gain
-------------

The loop runs from the master's vb through its G, the integrator, the steering stage and the mux
to the vb buffer, whose output drives the master's vb again. The master's G is proportional to
vb, so its output current moves by I_ref / vb for a volt of vb, and the gain of that stage alone
falls about 4 : 1 from the lowest vb that the loop locks at (ff_cold, low codes, 0.17 to 0.28 V)
to the highest (ss_hot, code 16, 0.74 V). With a tail fixed in current, or copied from the dac's
reference as in the first cut, the loop crossed over at 69 kHz at ss_hot and at 591 kHz at
ff_cold, where the master's own shift loop had already turned the phase past -170 degrees.

The integrator's tail is therefore a copy of vb itself. A small amplifier (tune_vi, a pMOS pair
with one unit in its tail, a wide nMOS output device and 0.5 pF at its output) holds vb across
R_vi, 368 kOhm at tt, and a pMOS mirror passes 0.375 of that current to the pair's tail: 0.46 uA
at tt and code 16. The pair's gm in weak inversion is its tail current over n U_T, so the
product of the two stages no longer depends on vb, neither across codes nor across corners. The
remaining 1 / T of the pair's gm is mostly taken out by R_vi, half of which is rhigh (-2300
ppm/K): its current rises with temperature and with the bcs resistors of the hot corners. The
80 um / 4 um pair, W / L 20 in the first cut's gate area, stays nearer weak inversion at the
largest tail (1.13 uA at ss_hot, vb 0.88 V) than a 40 um / 8 um pair, whose gm tracked its tail
less closely.

The crossover then lies at 64 to 180 kHz over the five corners and the codes that lock
(section 4.6), below the master's shift loop, which lags 26 degrees at 112 kHz at ff_cold and 41
degrees at ff_hot, code 0. The zero at 130 kHz adds 25 to 55 degrees there; it is rppd, so it does not move with
the rhigh share of the resistor corners as the first cut's rhigh zero did. In direct mode (track
= 0) the amplifier's output is pulled down, so the tail and the integrator stop with the master.

2. Ports
========

The tune cell has the ports below.

======  =========  ===================================================================
port    direction  function
======  =========  ===================================================================
d0      input      code bit 0 (LSB), 0 or vddd
d1      input      code bit 1
d2      input      code bit 2
d3      input      code bit 3
d4      input      code bit 4 (MSB)
track   input      mode, vddd for tracking, 0 for direct
vdac    input      the dac's tap, passed to vbin in direct mode
vp      input      pMOS gate line of the dac's constant-gm reference (gate load only)
vbin    output     to the in pin of the vb buffer
vb      input      vb from the vb buffer, the master's gm control
vcm     input      common-mode reference, 1.0 V from the bias cell
ibm     input      10 uA from the bias cell (ib12), the master ota's ib
ibc     input      10 uA from the bias cell (ib13), the master cmfb's ib
ibt     input      10 uA from the bias cell (ib14), the flat current of Vd and I_ref
vdd     supply     3.3 V (3.0 to 3.6 V)
vddd    supply     1.2 V core supply of the code and mode inputs (1.08 to 1.32 V)
vss     supply     ground
======  =========  ===================================================================

3. Bias and supply current
==========================

The cell takes three 10 uA currents from the bias cell: ibm for the master ota, ibc for its cmfb
and ibt for the flat current. Out of ibt, 8 units feed the nMOS diode, 6 units the reference
current, 4 units the string, one unit the tail of tune_vi's amplifier and half a unit each vint,
vint2 and vlo. The steering tail is a copy of the dac's reference and carries about 2.4 uA at tt.
tune_vi's output carries vb / R_vi (1.25 uA at tt, code 16) and the integrator's tail 0.375 of it.

The table below gives the cell's own current from vdd in tracking mode at code 16, read from a
separate source on the cell's vdd port (tune_offset on cells/tune.sp sha256 f0d64fda67eb, no
mismatch). The three bias currents (30 uA) come from vdd through the bias cell and are not in
these figures.

=======  ============  ============  ============
corner   -40 C (uA)    27 C (uA)     85 C (uA)
=======  ============  ============  ============
tt       283.1         298.9         316.7
ss_cold  274.1         288.8         305.4
ss_hot   293.2         314.7         339.5
ff_cold  no figure     288.8         no figure
ff_hot   293.7         311.3         331.3
=======  ============  ============  ============

Each corner's own temperature is the column that matches it (ss_cold and ff_cold at -40 C, ss_hot
and ff_hot at 85 C). The ff_cold run gave no figure at -40 C, where its loop had not settled
(section 4.3), and so none at 85 C. With its bias currents the cell takes 329 uA at tt, 27 C,
above the 300 uA that the architecture (section 9.2) allows it; the master ota and its cmfb take
most of it.

In direct mode the master's quad and fold and every current cut from ibt stop, but the master is
not off. Its shift amplifier takes its tail from ibm as well, so its output falls and its feeds
stay on, and with the followers turned off (section 1.6) they pass only what the shift resistors
carry. The master's cmfb keeps its bias. The table below gives the cell's current from vdd at
code 15, the direct mode's trimmed code at tt, read from a separate source on the cell's vdd port
in a copy of the top level (one operating point a corner, no mismatch, on cells/tune.sp sha256
269726c7e74e). The three bias currents (30 uA), which come from vdd through the bias cell, are
not in these figures.

=======  ==================  ==================
corner   direct mode (uA)    tracking mode (uA)
=======  ==================  ==================
tt       184.34              298.76
ss_hot   175.30              339.19
ff_cold  191.32              276.93
=======  ==================  ==================

About 17 uA of the direct mode's figure is vdn's pull-up into the string's 190 kOhm return to
vss. Before the followers were turned off, the IP drew 2.7716 mA at tt in direct mode against
2.2780 mA in tracking mode (supply bench). A pMOS switch that cut the master's supply took the
cell to a few uA, but the master then needs more than 10 us to start when track returns to 1,
and the loop winds up meanwhile (failures log, section 1.20), so the master keeps its supply.

4. Results
==========

Every figure below comes from a block deck in benches/blocks, run with ngspice from a folder
that holds the corner header, on the ota and cmfb extracted from their layouts (make layout) and
the other cells as schematics. Without a seed the decks run without mismatch. The lock and
resistor decks ran on commit 4b0bdc3, whose cells/tune.sp has the sha256 6aee9b33877b. The
supply current and G error runs were made on commit 7590f1e with cells/tune.sp not yet
committed, in two versions: f0d64fda67eb, which differs from the committed cell in the string
alone (2.2 : 1, with R(16) the same within 0.02 %), and 05310ba63edd, which also had a bounded
output stage of twice the current (section 4.3). The G error is taken at code 16 against the
measured Vd and I_ref, so the string's span does not enter it.

4.1 Lock at the five corners
----------------------------

The deck tune_lock drives the cell with the bias cell, the dac and the vb buffer, loaded by the
master alone, and solves the operating point at codes 16, 0, 15 and 31 in turn. The current
error is the voltage across rload over four times the mean drop of the two sense resistors, and
the margins are vint - vlo (lower bound) and vint2 - vlo (upper bound). Newton starts from
nodesets (o1 at 1.5 V, vb, vbin, vint and the master's shift reference at 0.46 V), and a state
whose current error reads more than 1 % is solved again from a 200 us transient after a supply
step. The table below gives its results on the 2.66 : 1 string (tune_lock on commit 4b0bdc3, one
ngspice run a corner); the last column marks the points that took the transient.

=======  ====  ======  ========  =======  =======  =====  =======  ========
corner   code  vb      current   lower    upper    top    Vd       transient
               (V)     error     margin   margin   (V)    (mV)
                       (%)       (mV)     (mV)
=======  ====  ======  ========  =======  =======  =====  =======  ========
tt       16    0.4593  -0.000    304.4    284.0    0.743  129.2    no
tt       0     0.2720  +0.004    117.2    469.4    0.742  214.1    no
tt       15    0.4440  +0.000    289.1    299.2    0.743  133.4    no
tt       31    0.7535  -5.973    598.6    0.0      0.754  80.5     yes
ss_cold  16    0.3280  +0.002    159.4    330.2    0.658  140.5    no
ss_cold  0     0.1969  +0.005    28.3     460.1    0.657  232.1    no
ss_cold  15    0.3174  +0.002    148.8    340.6    0.658  145.0    no
ss_cold  31    0.5519  -0.004    383.3    108.1    0.660  88.0     no
ss_hot   16    0.7356  -0.011    596.4    139.3    0.875  116.4    no
ss_hot   0     0.4248  +0.003    285.6    446.7    0.872  193.3    no
ss_hot   15    0.7083  -0.009    569.1    166.3    0.875  120.2    no
ss_hot   31    0.8823  -29.129   743.0    0.0      0.883  72.2     yes
ff_cold  16    0.2839  +0.002    112.6    357.8    0.642  142.6    no
ff_cold  0     0.1713  +0.230    0.0      469.0    0.641  235.5    yes
ff_cold  15    0.2748  +0.002    103.5    366.8    0.642  147.1    no
ff_cold  31    0.4732  -0.001    301.9    170.2    0.644  89.3     yes
ff_hot   16    0.6262  -0.004    485.1    219.3    0.846  117.8    no
ff_hot   0     0.3645  +0.003    223.5    477.5    0.842  195.6    no
ff_hot   15    0.6040  -0.003    462.9    241.3    0.846  121.6    no
ff_hot   31    0.8584  -22.084   717.4    0.0      0.859  73.0     yes
=======  ====  ======  ========  =======  =======  =====  =======  ========

Code 16 locks at every corner within the windows of the architecture (section 9.2; current error
within 0.2 %, both margins at least 50 mV), with margins of at least 112.6 mV and a current
error of at most 0.011 %, and so does code 15. The ends of the code range do not. At code 31 the
loop parks at the top bound at tt, ss_hot and ff_hot, the master 6.0 %, 29.1 % and 22.1 % short
of the reference: code 31 asks for G = 1.5 / R(31), 94 uS at tt and 105 uS with the bcs sheet
resistance, which no vb below the top gives. At code 0 it parks at the bottom bound at ff_cold,
and the lower margin is 28.3 mV at ss_cold. At the five points that took the transient, Newton's
state read a 22 % shortfall (ff_hot, code 31) or the collapsed state (-74 to -99 %), and the
transient reached the lock at one of them (ff_cold, code 31). The trim at each corner picks the
code that its fc needs, so a lock row judged at the trimmed code meets the parked cases only if
the trim reaches an end of the range.

The deck's reference current is the drop of the sense resistors over 25 kOhm, which follows the
rppd corner: 7.535 uA at tt, 8.157 and 8.251 uA at the cold corners (wcs) and 6.824 and 6.886 uA
at the hot ones (bcs). The current itself, from the sense resistors' own current, is 7.49 to
7.58 uA at the five corners (section 4.3).

4.2 Temperature coefficients of the string
------------------------------------------

The deck resistor_tc reads each resistance from a 1 uA current at -40, 27 and 85 C and compares
it with the value that the kit's model cards give by hand (resistors_mod.lib: rsh of the corner,
the width offsets, tc1, tc2, tc1rc, tc2rc and the head resistance rz, rzspec / w: 35 Ohm for rppd
at 1 um and 26.7 Ohm for rhigh at 3 um). It measures the string inside an unpowered tune cell,
with a current into tap k and vdn held at 0 V, so R(k) is wired as the cell wires it; its hand
values hold the cell's segment lengths, so a change of the string fails the deck until they
follow. It fails when any value departs from its hand value by more than 0.01 %. The coefficient
is the mean one, (R(85 C) - R(-40 C)) / (125 K R(27 C)). The table below gives the results at tt
(resistor_tc on commit 4b0bdc3 with this deck's lengths, tt).

==================  ===========  ===========  ===========  ===========  ===========  ==========
resistor            -40 C        27 C         85 C         coefficient  by hand      largest
                    (Ohm)        (Ohm)        (Ohm)        (ppm/K)      (ppm/K)      departure
                                                                                     (%)
==================  ===========  ===========  ===========  ===========  ===========  ==========
rppd 1 x 59.49 um   15211.8      15354.0      15521.4      +161.3       +161.3       6e-7
rppd 1 x 1.71 um    509.57       509.33       510.39       +13.0        +13.0        2e-8
rhigh 3 x 1.10 um   658.16       565.66       494.20       -2318.9      -2318.9      5e-9
R(0)                42188.1      42332.3      42580.1      +74.1        +74.1        6e-4
R(16)               25488.0      25553.2      25687.4      +62.4        +62.5        4e-4
R(31)               15869.9      15919.6      16015.6      +73.2        +73.2        3e-4
==================  ===========  ===========  ===========  ===========  ===========  ==========

ngspice applies every coefficient of the cards: the single resistors agree with the hand values
to 1e-6 %, and R(k) to 6e-4 %, the rest being the leakage of the unpowered cell's switches and
the deck's 1 TOhm node shunts. The short segment's coefficient is small because its two heads
(70 Ohm at -950 ppm/K) weigh against a body of only 440 Ohm. R(0) / R(31) is 2.659.

The sheet resistances of rppd and rhigh move separately at the resistor corners (rppd 234 to 286
Ohm, rhigh 1020 to 1700 Ohm), so the balance moves with them. The table below gives the
coefficients of R(k) at the other corners (resistor_tc, same run; ss_cold and ff_cold share the
wcs resistors, ss_hot and ff_hot the bcs ones; each pair agreed within 0.1 ppm/K, and the table
gives ss_cold and ss_hot).

=============  ============  ============  ============  =======
resistors      R(0)          R(16)         R(31)         R(0) /
               (ppm/K)       (ppm/K)       (ppm/K)       R(31)
=============  ============  ============  ============  =======
typ (tt)       +74.1         +62.4         +73.2         2.659
wcs (cold)     +75.4         +60.4         +63.8         2.641
bcs (hot)      +72.6         +64.9         +84.7         2.682
=============  ============  ============  ============  =======

So R(k) rises by +60 to +85 ppm/K, and with cap_cmim's +3.6 ppm/K the corner frequency that the
string sets falls by about 64 to 88 ppm/K: 0.8 to 1.1 % of fc from -40 to 85 C, before any other
error, against the 1 % of the hold row (architecture, section 9.4). The string does not cancel
the first order. The 2.2 : 1 string before it (rhigh 2 um by 0.93 um, body 64.79 um, segments
3.48 to 1.48 um) read +42 to +70 ppm/K over the same corners in the same deck.

4.3 G error of the filter's otas against the lock
-------------------------------------------------

The loop forces the master's large-signal G, its input offset included, to I_ref / Vd. The
filter's seven otas see the same vb but none of the master's offset, third order or residual
current error, so the G that sets the corner frequency is theirs. The deck tune_offset adds a
second ota with its own cmfb, biased from the bias cell like the filter's, with its outputs
shorted by a 0 V source and its G taken from a +-5 mV step at the loop's vb, and gives

   G error = G_ota Vd / I_ref - 1

with Vd read across the tap and I_ref as the mean current of the two sense resistors. It runs at
code 16 and at 27, -40 and 85 C in that order within one ngspice run, since the kit's models draw
their mismatch once, when the deck is read; each run reads back one drawn threshold shift and one
drawn sheet-resistance factor at every temperature and gives no figure if they changed. The drift
is the error at -40 or 85 C less the error at 27 C, which is what a part trimmed at 27 C keeps.
A solution counts as locked when its current error (rload's current over I_ref) lies within 5 %,
both margins are at least 50 mV and the reference current lies within 4.5 to 10.5 uA, and the
solutions at +5 and -5 mV must agree on vb within 0.1 mV. Newton solves first, and a solution
outside these windows is solved again from a 100 us transient after a supply step. The window on
the current error is wider than the lock row's 0.2 % for the reason of section 1.4.

python3 -m waitra.tune_seeds ran the deck without mismatch at the five corners and with the
header of ``python3 -m waitra.corner tt --seed N`` for seeds 1 to 20, three runs at a time, on a
copy of the deck and its cells taken before the first run. For each seed the script checks that
the header selects the mismatch section of every kit library that has one (cornerMOSlv,
cornerMOShv, cornerRES, cornerCAP and cornerHBT; cornerDIO has no mismatch section), and that no
two seeds drew the same devices. These runs were made on cells/tune.sp sha256 05310ba63edd,
which differs from f0d64fda67eb (section 3) in the bounded output stage alone: twice its
currents into half its resistors, for the same bounds. On f0d64fda67eb the corners tt, ss_cold,
ss_hot and ff_hot gave the same G errors and drifts within 0.003 %, and ff_cold gave no figure:
at -40 C the transient start left vb 9.6 mV apart between the two inputs, the loop not having
settled in 100 us. The table below gives the corners without mismatch (tune_offset through
tune_seeds, 05310ba63edd).

=======  ===========  =======  ==========  ===========  ===========  ===========
corner   vb 27 C      Vd       I_ref       G error      drift        drift
         (V)          (mV)     (uA)        27 C (%)     -40 C (%)    85 C (%)
=======  ===========  =======  ==========  ===========  ===========  ===========
tt       0.4592       129.23   7.538       +0.480       +0.256       -0.099
ss_cold  0.4484       141.04   7.499       +0.552       +0.254       -0.029
ss_hot   0.5544       115.63   7.492       +0.422       +0.169       -0.015
ff_cold  0.3852       142.91   7.576       +0.571       +0.349       -0.161
ff_hot   0.4772       117.15   7.569       +0.427       +0.233       -0.098
=======  ===========  =======  ==========  ===========  ===========  ===========

Without mismatch the filter's otas run 0.42 to 0.57 % faster than the lock's target, which is
the master's third order at Vd = 116 to 143 mV (its large-signal G is below its small-signal G,
so the loop raises vb); the drift is +0.17 to +0.35 % at -40 C and -0.02 to -0.16 % at 85 C.

The table below gives each seed at tt (tune_offset through tune_seeds, mismatch seeds 1 to 20,
05310ba63edd). The lock error is the current error at 27 C. Every seed locked, each operating
point from Newton.

=======  ===========  ===========  ===========  ===========  ===========
seed     vb 27 C      lock error   G error      drift        drift
         (V)          27 C (%)     27 C (%)     -40 C (%)    85 C (%)
=======  ===========  ===========  ===========  ===========  ===========
1        0.4154       -0.050       -8.476       -1.347       +1.174
2        0.4854       +0.108       +7.386       +0.233       -0.084
3        0.4418       -0.073       -1.517       +0.077       +0.148
4        0.4610       +0.210       +1.666       +0.474       -0.276
5        0.4359       +0.121       -5.845       -1.118       +0.896
6        0.4352       +0.001       -5.621       -0.429       +0.235
7        0.4810       -0.078       +6.608       +0.535       -0.367
8        0.4244       +0.092       -6.721       -0.415       +0.393
9        0.4906       +0.012       +6.360       +0.122       -0.214
10       0.4782       +0.109       +4.495       +0.765       -0.654
11       0.4222       +0.047       -6.113       -0.814       +0.608
12       0.4786       -0.107       +8.025       +2.314       -1.746
13       0.4628       -0.085       +3.696       +1.332       -0.917
14       0.4481       +0.009       -3.748       -0.426       +0.389
15       0.4435       +0.097       -1.118       +0.175       -0.115
16       0.4614       -0.085       +0.296       +0.033       -0.011
17       0.4800       -0.098       +3.729       +0.291       -0.232
18       0.4385       -0.054       -5.359       -1.598       +1.303
19       0.4124       +0.108       -8.615       -0.695       +0.649
20       0.4464       -0.019       -1.521       +0.537       -0.463
=======  ===========  ===========  ===========  ===========  ===========

The statistics over the 20 seeds are listed below.

=================================================  ==============
figure                                             value
=================================================  ==============
G error at 27 C, mean                              -0.62 %
G error at 27 C, sigma                             5.57 %
G error at 27 C, range                             -8.62 to +8.02 %
drift at -40 C, mean and sigma                     +0.00 %, 0.92 %
drift at 85 C, mean and sigma                      +0.04 %, 0.72 %
largest drift                                      +2.31 % (seed 12, -40 C)
lock error, sigma at each temperature              0.09 %
seeds whose lock error leaves 0.2 % somewhere      1 of 20 (seed 4, 0.21 %)
=================================================  ==============

The master's G error is 5.6 % sigma, more than the 4 % that the architecture (section 9.2)
estimated, equal to 7.2 mV sigma of input offset at Vd = 129 mV. It also carries the ota's own
gain mismatch against the master, which the seven otas of the filter average in part. The trim at
27 C removes the static part; the drift does not go. It is 0.92 % sigma at -40 C, and 5 seeds of
20 (1, 5, 12, 13 and 18) move by more than 1 %, the bound of the hold row (architecture, section
9.4), from this term alone.

An earlier version of the cell, with rload one 25 kOhm unit and a mirror of 10 um / 4 um devices
in the integrator (cells/tune.sp sha256 1eaf01470882, seeds 1 to 20, whose draws differ with the
device list), gave a G error of -0.54 % mean and 5.62 % sigma and the same drifts within 0.1 %,
but a lock error of 0.88 % sigma, with 17 seeds of 20 outside 0.2 %. The larger rload and mirror
bring the integrator's part down to 0.09 % sigma; the G error itself barely moves, since the
master's offset dominates it.

4.4 Code span needed
--------------------

The string's span has to cover the R C spread of the corners (about 1.57 : 1, architecture,
section 9.2) and +-3 sigma of the master's G error, with 10 % at each end:

   span = 1.57 x (1 + 3 sigma) / (1 - 3 sigma) x 1.1^2

With sigma = 5.57 % this gives 2.66 : 1, a step of 3.2 % a code. The string was 2.2 : 1 when the
runs of section 4.3 were made, which covers +-3 sigma of a G error of at most 2.4 % sigma with
10 % at each end; it is now 2.66 : 1 (2.64 to 2.68 over the resistor corners, section 4.2). A
step of 3.2 % leaves +-1.6 % of code step in the trimmed fc, against the 1.4 % that the fc error
budget of the architecture (section 5) allows. The other way is the one that the architecture
(section 9.2) names: taking the offset out (Vd and the output sense chopped together, or
auto-zero), which would also remove most of the drift of section 4.3 and let the span return to
about 1.9 : 1.

4.5 Drift of the filter under mismatch
--------------------------------------

The row fc_hold_temperature_mismatch trims the whole filter at 27 C and reads fc at -40 and 85
C over 10 mismatch samples at tt; one of them misses 1 % (1.601 %, sample 1, README). On the
cell before its integrator's tail followed vb, whose devices after the master drew other
mismatch, two missed (1.997 and 1.079 %). Copies of that hold bench's netlist for samples 1 to 3
and tt without mismatch (ota and cmfb extracted, the other cells schematic, as in run H), each at
its trimmed code, printed at each temperature the lock's target drop / Vd, the master's small-signal G at 300 kHz
with its outputs shorted by 1 uF, and fc. The table below gives each change from 27 to -40 C less
the change of tt without mismatch (failures log, section 1.18, where the runs are named).

========  ==============  ===============  ========
sample    drop / Vd (%)   master's G (%)   fc (%)
========  ==============  ===============  ========
1         -0.09           -1.52            -1.88
2         -0.09           +0.20            -0.29
3         -0.13           -0.66            -0.94
========  ==============  ===============  ========

The master's small-signal G moves against its lock target by the drift of its offset against
Vd (sample 1: -1.43 %); fc moves against the master's G by the gain mismatch of the filter's
otas (sample 1: -0.35 %), and the reference mirrors and resistors move little. Raising Vd
shrinks the offset's share but raises the third order's: at Vd = 161 mV sample 1 still moved
1.436 %, and at 258 mV the loop left its lock at 85 C. Chopping Vd and the output sense
together cancels the offset; judged as two static phases it would leave 0.47 to 0.83 % on
these three samples. It is not built.

4.6 Loop gain
-------------

The loop bench (waitra/loop.py) trims the whole IP at 27 C, 3.3 V and vddd 1.2 V with the corner's
process and passives, holds the code, moves to the corner's temperature and supplies, and breaks
the loop with a series source between the vb buffer's output and the master's vb input, the
filter's seven otas staying on the buffer's output. T is -v(buffer side) / v(master side) from
10 Hz to 100 MHz; the phase margin is the worst over its 0 dB crossings and the gain margin the
worst over its -180 degree crossings. The table below gives the trimmed code and codes 0 and 31
at each corner (signoff sim of the loop bench on commit e143556, ota and cmfb extracted, the
other cells schematic). A code that parks the loop at a bound has no crossover.

=======  ====  =============  ==============  ===========  ======================
corner   code  phase margin   crossover       gain margin  lock
               (deg)          (kHz)           (dB)
=======  ====  =============  ==============  ===========  ======================
tt       16    86.68          119.7           11.57        locked (trimmed)
tt       0     79.21          103.6           13.25        locked
tt       31    none           none            none         parked at the top
ss_cold  22    94.71          148.9           9.93         locked (trimmed)
ss_cold  0     90.86          65.0            15.56        locked, 28.3 mV margin
ss_cold  31    102.83         95.9            11.40        locked
ss_hot   16    88.74          63.6            15.33        locked (trimmed)
ss_hot   0     77.97          89.4            13.70        locked
ss_hot   31    none           none            none         parked at the top
ff_cold  16    82.60          179.8           9.19         locked (trimmed)
ff_cold  0     none           none            none         parked at the bottom
ff_cold  31    93.95          170.7           8.74         locked
ff_hot   10    76.17          114.1           12.01        locked (trimmed)
ff_hot   0     69.67          111.9           12.37        locked
ff_hot   31    none           none            none         parked at the top
=======  ====  =============  ==============  ===========  ======================

Over the 20 fixed-seed mismatch samples at ff_cold, each at its trimmed code (14 to 20), the
phase margin reads 78.01 to 88.23 degrees, the gain margin 8.17 to 10.72 dB and the crossover
138.5 to 215.6 kHz (same run). The first cut of the cell read 7.01 degrees at ff_cold and -3.53
to 22.69 degrees over the same samples (failures log, section 1.19).

tune_vi's own loop is opened between vix and its sense input in the block deck tune_vi
(Middlebrook's voltage and current injection, vb held at 0.15, 0.46 and 0.88 V). At the five
corners it reads 86.8 to 88.6 degrees at 0.41 to 0.85 MHz with 36 to 42 dB of DC gain, and vix
stands 0.4 to 7.4 mV below vb (ngspice on commit 2f86714, one run a corner).

5. Simulation notes
===================

The loop has a second DC state, with the master's level shift collapsed, its current near zero
and vint at the top bound. Newton reaches it from ngspice's default start, and tune_lock's
nodesets do not always lead it away: on commit 4b0bdc3 Newton's state was the collapsed one at
four of the deck's twenty points, and the deck's 200 us transient from a supply step reached the
lock at one of them (section 4.1). In tune_offset every operating point on cells/tune.sp sha256
05310ba63edd came from Newton, and on f0d64fda67eb two of the corner runs needed one transient
start each (at -40 C); on the earlier 1eaf01470882, 7 of the 150 operating points left the
windows after Newton, all at -40 C, and every one locked from the transient start. On
f0d64fda67eb a 100 us transient start at ff_cold, -40 C, left vb 9.6 mV apart between two
solutions that differ only in the test ota's input (section 4.3), so the loop there is slower
than at the other corners; its settling was not run.

KLU met NaN in the first Newton step of tune_offset at seeds 2 and 3, with the unused bias
outputs open or tied, so that deck uses the default sparse solver; it also ties every unused
bias output to 0.8 V, about where an ota's ib diode holds it. tune_lock leaves ib2 to ib7, ib9
and ib10 open and keeps KLU; it ran at the five corners without mismatch only.

The kit's mismatch sections of rppd and rhigh draw each resistor's number of standard deviations
as gauss(1, 1, 1), a mean of one sigma, not zero: 60 draws of a 1 um by 1.48 um rppd gave a mean
of 1.21 and a sigma of 0.91. Every resistor under mismatch is therefore shifted by its own
one-sigma mismatch on average (about 1.2 % of sheet resistance for a string segment, 0.15 % for a
97 um sense resistor). The G error of section 4.3 reads Vd and I_ref as they are, so the shift
does not enter it, but it enters a mismatch run's ratio of R(k) to the sense resistors.

6. Not run
==========

The tune cell is simulated as a schematic only, with the ota and cmfb extracted. The loop's
margins are run by the loop bench (section 4.6) and its settling from power-up by the IP's
startup deck; its settling after a code step alone, the level shifters of the cell, the noise of
Vd and of the reference, and the supply rejection were not run. The G error was run over mismatch at tt only,
at code 16 only, and its drift at -40 and 85 C only; it was not run at ss_cold or ff_hot with
mismatch, nor at other codes, and the G error and supply current were not run again on the
committed cell. The lock deck ran without mismatch only, and the direct mode only as one operating
point at tt. The filter's fc in tracking mode (the trim and hold rows of
architecture, section 9.4) was not run here.
