.. ------------------------------------------------------------------------------------------------
.. dac.rst: datasheet of the trim dac
.. ------------------------------------------------------------------------------------------------

=====================
Waitra trim dac (dac)
=====================

1. Design
=========

The dac turns the 5-bit trim code d[4:0] from the 1.2 V core domain into vdac, the voltage that
the vb buffer copies to the vb input of every transconductor. It contains five level shifters, a
constant-gm reference with its start-up circuit, a geometric rppd string and a 32-tap nMOS switch
tree. Only the reference and the string draw static current, about 30 uA from vdd at tt.

1.1 Constant-gm reference
-------------------------

The string is fed by the current of a beta multiplier, so that vb follows the passives and not
the mobility. The multiplier is built from the quad's own 5 um / 2 um fingers: m1 is a diode of
two fingers and m2 has sixteen, a ratio of 1 : 8, with the rppd resistor R_ref (1 um by 50.5 um,
13.0 kOhm at tt) in the source of m2. Self-cascodes of 10 um / 1 um hold the drains of m1 and m2
at nearly the same voltage, and a 1 : 1 pMOS mirror of 10 um / 4 um devices closes the loop. In
square law the current is

   I_ref = 2 (1 - 1/sqrt(8))^2 / (K_1 R_ref^2)

where K_1 is the square-law factor of m1. A third mirror device copies I_ref into the string, so
vb = I_ref R_string(k) and the transconductance 2 K Vb of the quad is proportional to
(K / K_1) (R_string / R_ref) / R_ref. The mobility cancels in K / K_1, the sheet resistance
cancels in R_string / R_ref, and the corner frequency follows 1 / (R_ref C). The reference takes
7.2 uA (ff_cold) to 13.7 uA (ss_hot).

1.2 Start-up circuit
--------------------

The beta multiplier has a second stable state with no current. A stack of four long pMOS devices
(0.5 um / 10 um, a diode and three in series with their gates at vn) pulls the sense node up,
and a 5 um / 2 um nMOS with its gate at vn pulls it down. With the reference dead, vn sits at vss,
the sense node rises, and a 1 um / 1 um injector pulls the pMOS gate line vp down until current
flows. Once the reference runs, the sense device holds the injector's gate at a few mV, so the
injector carries less than 2e-5 % of I_ref. The pull-up stack then conducts 0.15 % to 2.3 % of
I_ref into the sense device. This current does not enter the reference. The pull-up gates sit at
vn rather than at the cascode node, so the stack conducts a little in every state and Newton
finds the operating point of the whole filter without gmin or source stepping.

The injector is needed even though a fast supply ramp can start the multiplier by itself
through the 0.3 pF of the pMOS gate line. A 10 us ramp couples about 0.1 uA into the line, while
a line card's 10 ms ramp couples about 0.1 nA, which leaves the multiplier dead (section 3.5).

1.3 Geometric string
--------------------

Tap k of the rppd string lies at 0.3632 V r^k with r = 1.68^(1/31) for 10 uA, so each code
moves vb, and with it the corner frequency, by the same ratio of 1.69 %. The span of 1.68 : 1
covers the corner-frequency spread of the five corners with 10 % to spare at each end. The
bottom resistor is 141 um long and the 31 segments run from 2.11 um to 3.67 um, at 257 Ohm per
um plus 70 Ohm of heads, all 1 um wide.

1.4 Switch tree and level shifters
----------------------------------

A binary tree of 1 um / 0.45 um sg13_hv nMOS switches selects the tap, with d0 at the taps and
d4 at the output. Vb stays below 0.77 V at every corner, so the switches pass it with more than
2 V of gate drive. The tree settles vdac within 1 mV of the new tap about 100 ns after a code
step, into 0.2 pF.

Each code bit passes through a latch-type level shifter. An sg13_lv inverter on vddd makes the
complement, and two 10 um / 0.45 um sg13_hv nMOS pull-downs driven by the bit and by its
complement set a cross-coupled pair of 0.5 um / 2 um sg13_hv pMOS pull-ups on vdd. The wide
short pull-downs against the narrow long pull-ups let the latch flip with vddd = 1.08 V against
vdd = 3.6 V at ss, -40 C. The output hN follows dN and hNb is its complement.

While both supplies come up together the latches resolve before vddd is high enough to drive
them, and they settle against their inputs. They flip to the code once vddd passes about
0.7 V (ss_cold). The code is therefore undefined during power-up, and vb reaches its coded
value only after that point.

2. Ports
========

The dac has the ports listed below.

======  =========  ===================================================================
port    direction  function
======  =========  ===================================================================
d0      input      code bit 0 (LSB), 0 or vddd
d1      input      code bit 1
d2      input      code bit 2
d3      input      code bit 3
d4      input      code bit 4 (MSB)
vdac    output     tap voltage, to the in pin of the vb buffer (gate load only)
vdd     supply     3.3 V (3.0 to 3.6 V)
vddd    supply     1.2 V core supply of the code inputs (1.08 to 1.32 V)
vss     supply     ground
======  =========  ===================================================================

3. Results
==========

Every figure below comes from the schematic without mismatch. The block decks were run directly
in ngspice from a folder that holds the corner header, and the startup bench through the
sign-off command with --schematic.

3.1 Codes and reference
-----------------------

The deck dac_codes solves the operating point at all 32 codes with the code inputs driven from
vddd through 1 kOhm and vdac loaded by 0.2 pF. It also measures the square-law factor K of one
5 um / 2 um quad finger between 9 and 11 uA, so 2 K vb at code 16 stands for the quad's gain
factor at that code. The table below gives its results at the five corners (dac_codes,
schematic).

=======  ========  =========  =========  =======  ===========  ======  ======  ==========
corner   vb0 (V)   vb16 (V)   vb31 (V)   span     step (%)     I_ref   I_vdd   2 K vb16
                                                               (uA)    (uA)    (uS)
=======  ========  =========  =========  =======  ===========  ======  ======  ==========
tt       0.3618    0.4729     0.6078     1.680    1.685-1.691  9.95    29.9    205.3
ss_cold  0.2991    0.3907     0.5020     1.678    1.681-1.689  7.54    22.7    202.8
ss_hot   0.4545    0.5945     0.7645     1.682    1.688-1.697  13.72   41.2    196.1
ff_cold  0.2867    0.3745     0.4812     1.678    1.681-1.688  7.23    21.9    215.9
ff_hot   0.4349    0.5689     0.7316     1.682    1.688-1.697  13.14   39.6    207.8
=======  ========  =========  =========  =======  ===========  ======  ======  ==========

Every one of the 31 steps is positive at every corner, so the dac is monotonic. The quad's K
spreads 1.75 : 1 over the corners (165 to 288 uA/V2) while 2 K vb16 stays within 196 to 216 uS,
which shows the mobility cancelling. The current from vdd at code 16 is at most 41.2 uA (ss_hot)
against the budget of 60 uA.

3.2 Level shifters
------------------

The deck level_shift steps the code from 15 to 16 and back with 5 ns edges through 1 kOhm. It
measures the delay from each input edge of d0 and d4 at vddd / 2 to the shifter outputs at
vdd / 2, and then repeats the run with vdd = 3.6 V and vddd = 1.08 V. The table below gives the
worst of the eight delays (level_shift, schematic). The requirement is 100 ns at vddd = 1.08 V
against vdd = 3.6 V at ss, -40 C, the second run at ss_cold.

=======  ===========================  =============================  ===================
corner   worst delay at the corner's  worst delay, vdd = 3.6 V,      vdac settle, 1 mV
         supplies (ns)                vddd = 1.08 V (ns)             (ns)
=======  ===========================  =============================  ===================
tt       4.39                         4.64                           95
ss_cold  5.20                         4.83                           102
=======  ===========================  =============================  ===================

The shifters switch in 4.83 ns in the required case, about 20 times faster than needed. The
slowest edge is always the rising output, where the 0.5 um / 2 um pull-up charges the tree gates.

3.3 Reference start-up alone
----------------------------

The deck reference_start runs the dac alone with its supplies through 1 Ohm and 100 pF. It starts
the reference from zero current at full supply (nMOS gates held at vss and pMOS gates at vdd,
released at t = 0), from a 10 us ramp of both supplies and from a 10 ms ramp of vdd with vddd
up. Each start time is the last time at which tap 31 is more than 1 % from its operating-point
value. The table below gives the results (reference_start, schematic, one ngspice run a corner
of the deck with Backward Euler; the start from hold read 0.137 to 0.153 us with trap).

=======  ===========  ============  ===================  ===================  ==================
corner   I_ref (uA)   pull-up (%    start from hold (us)  10 us ramp, from     10 ms ramp, from
                      of I_ref)                           t = 0 (us)           t = 0 (ms)
=======  ===========  ============  ===================  ===================  ==================
tt       9.95         0.68          0.149                 6.51                 6.65
ss_cold  7.54         0.15          0.160                 7.25                 7.36
ss_hot   13.72        0.17          0.151                 7.94                 8.01
ff_cold  7.23         2.31          0.154                 5.41                 5.78
ff_hot   13.14        1.16          0.144                 5.98                 6.18
=======  ===========  ============  ===================  ===================  ==================

On both ramps the reference settles while vdd passes 1.95 to 2.4 V, well before the end of the
ramp.

3.4 Start-up of the whole filter
--------------------------------

The startup bench runs the whole IP with its fixture at code 16 and gives the figure of the
locked row cm_startup. A case has settled when every node's common mode is within 20 mV of vcm
and vb is within 1 % of its final value. The bench gives no figure when that final vb lies
outside 0.5 to 2 times its tt design value of 0.4747 V. It has four cases, and a fifth, the
slow ramp, runs in its own deck, slowramp, outside the sign-off run.

- ramp10u: both supplies ramp from 0 V in 10 us, judged from t = 0.
- railhi and raillo: every node of the ladder is held at vdd or at vss while vdd ramps in 1 us,
  and released at 10 us, from which the case is judged.
- refdead: full supply, the reference held at zero current (nMOS gates at vss, pMOS gates at
  vdd) and released at 0.2 us, from which the case is judged.
- ramp10m (slowramp deck): vdd ramps from 0 V in 10 ms with vddd up, judged from the end of the
  ramp, with the same settling rule and the same checks on vb. Each run takes about 40 minutes
  through the common-mode oscillation at low supply (failures log, section 1.8), and the sign-off
  runs its rows in the order of the specification, so this deck would start last and hold the
  whole run for those 40 minutes. It therefore runs by `make slowramp` at the five corners, and
  stands in signoff/pending.

The hold switches are bench elements outside the IP that reach its nets by name. The table below
gives each case's settle time at the five corners, from the sign-off run of the clean-clone
``.ci/run`` on commit 5d0a03b (startup, ota and cmfb extracted), and the slow ramp from ``make
slowramp``. That commit came before the tracking mode, so the table holds for the IP powering up
with the dac's tap driving vb, which is today's direct mode. The IP now powers up in tracking
mode, where the same 10 us ramp settles later; the datasheet's row cm_startup gives the worst
figure of the IP as it is.

=======  ==========  ==========  ==========  ==========  ==========  ===========
corner   ramp10u     railhi      raillo      refdead     ramp10m     settle_us
         (us)        (us)        (us)        (us)        (us)        (limit 50)
=======  ==========  ==========  ==========  ==========  ==========  ===========
tt       14.89       4.63        9.04        2.31        0 (a)       14.89
ss_cold  16.91       3.55        9.64        0.69        0 (b)       16.91
ss_hot   16.40       4.26        9.76        3.27        0 (c)       16.40
ff_cold  12.79       5.01        7.54        0.56        0 (c)       12.79
ff_hot   12.64       5.26        8.03        2.64        0 (d)       12.64
=======  ==========  ==========  ==========  ==========  ==========  ===========

The worst figure of that commit is 16.91 us at ss_cold, from the 10 us ramp. settle_us is the
row's figure over the four cases of the startup deck. In ramp10m the filter has settled before the ramp ends at
every corner, with vb at tap 16 within half an LSB. Its runs were made as follows.

- (a) make slowramp at tt on the extracted core and the deck as committed, with its 1 TOhm node
  shunts (commit a263ff4): 33.5 minutes.
- (b) the sign-off run of the clean-clone .ci/run on commit dd8eb0a, which held the slowramp deck
  at ss_cold, on the schematic and the deck before the shunts.
- (c) make slowramp on the schematic, on the deck before the shunts.
- (d) the same make run stopped at ff_hot with 'timestep too small' at node ibias near vdd =
  1.6 V. A copy of that run's deck with rshunt=1e12 added ran through and gave 0 (schematic).

Only tt has run ramp10m on the extracted core. The slow ramp takes far longer than the startup
deck's four cases (181 to 238 s of wall time a corner in the clean-clone run on a263ff4),
because the node common modes oscillate while vdd passes about 1.3 to 2.15 V (failures log,
section 1.8).

3.5 Start-up circuit disconnected
---------------------------------

To show that the start-up circuit, and not a capacitive kick, starts the reference, the refdead
and ramp10m cases were run at tt on a copy of the dac with the six start-up devices removed,
in a scratch folder and not in the product. The table below compares them with the same cases
on the dac as designed (startup cases refdead and ramp10m, tt, schematic).

=========  ==================  =================  =================================
case       start-up circuit    final vb (V)       startup bench
=========  ==================  =================  =================================
refdead    in place            0.4728             figure
refdead    removed             0.0183             no figure (vb outside 0.24 to 0.95 V)
ramp10m    in place            0.4728             figure
ramp10m    removed             0.0183             no figure (vb outside 0.24 to 0.95 V)
=========  ==================  =================  =================================

Without the start-up circuit the reference stays at zero current in both cases, and vb sits at
the 18 mV floor of the vb buffer, so the bench gives no figure. The 10 us ramp was not run on
that copy.

4. Simulation notes
===================

The level-shifter latches flipping mid-ramp and the reference snapping on near vdd = 1 V stop
ngspice with 'timestep too small' at some corners, in second-order gear and in trap alike. In the
two failures traced on the dac alone, the failing step lay where an off device of the switch
tree or a latch output node crossed Vds = 0 during a fast edge. The supply-ramp cases and the rail cases therefore integrate with
backward Euler (gear of order 1), set after each reset because reset restores the options of the
deck. In a copy of the deck holding ramp10u alone at ss_hot (schematic), backward Euler gave
14.45 us and second-order gear 14.49 us. The rail
cases ramp vdd under the hold instead of starting at full supply, because the operating point
with every node held at a rail fails at the slow corners and ngspice's transient fallback then
costs minutes. In ramp10m vddd is up before vdd, since latches flipping during the slow ramp
still stopped backward Euler at ss_cold. The ramp10u case keeps both supplies ramping together.

5. Not run
==========

The dac is simulated as a schematic only, with no wire loads of its own and no mismatch. The
start-up bench ran at the five locked corners only, not at the supply crossings of the function
row. The level shifters were run at tt and ss_cold only. The start-up circuit was disconnected
at tt only, and not for the 10 us ramp. The offset of the string against the reference and the
noise of the dac were not run.
