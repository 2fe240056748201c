.. ------------------------------------------------------------------------------------------------
.. cmfb.rst: datasheet of the common-mode feedback
.. ------------------------------------------------------------------------------------------------

===================================
Waitra common-mode feedback (cmfb)
===================================

1. Design
=========

Each of the three integrating nodes of the ladder has one cmfb. It senses both sides of its
node against vcm and drives cmc, the gate line of the output sinks of every ota on that node
(three ota at node 1, two at nodes 2 and 3). The cmc diode is 10/2, 1.5 times smaller than an
ota sink, so a diode current of about 12.7 uA holds each sink at its 18.5 uA at tt.

The cmfb has three parts, all fed from the cmfb's own ib pin.

- The fast path is a differential-difference pair. Each node side is compared with vcm in a
  degenerated pMOS pair, and the vcm sides of the two pairs sum into the cmc diode. It sets the
  common-mode loop's crossover.
- The slow path is a pair of small pMOS pairs at about 0.12 uA each with an nMOS mirror load. It
  integrates the common-mode error on cint (1.5 pF). Its offset is the static error of the
  node, since the integrator takes the fast path's error out.
- The trim pair is a degenerated pMOS pair with a 35 uA tail. It compares int with vcm and
  steers its tail into the cmc diode or away to ground. A fixed 10 uA sink on cmc takes the fast
  path's standing current and more. The diode current then runs from zero, where every sink on
  the node is off, to about 33 uA, so the correction can add and remove sink current.

The sense of the slow path is chosen for start-up. A node held low pulls int down, and int can
always fall, because the mirror sinks it. A node held high lifts int toward one Vsg above vcm,
which does not depend on the node. In the first sense tried (int on the cmc side of the trim
pair) int could rise only to one Vsg above a node that was held low, the diode stayed on, and a
node loaded toward the low end of the range was held near ground in the cmloop testbench at tt.

The first cut's slow path could only take current from the diode (about 0 to 6 uA), which left
node common modes off vcm by up to 546 mV under mismatch ("Review of the first cut", V1).

2. Ports
========

The cmfb has the ports below.

======  =========  ===========================================================
port    direction  function
======  =========  ===========================================================
outp    input      positive side of the node
outn    input      negative side of the node
vcm     input      common-mode reference, 1.0 V from the bias cell
cmc     output     gate line of the output sinks of every ota on the node
ib      input      10 uA bias current from the bias cell
vdd     supply     3.0 to 3.6 V
vss     supply     ground
======  =========  ===========================================================

3. Sizes
========

The main devices are listed below. Every pMOS tail is a whole number of 2.5/4 fingers of the
vpt diode (two fingers at about 2.9 uA), and every rppd is a straight 1 um wide segment of at
most 50 um, so the layout can repeat one unit.

==============================  ====================  ===============================================
device                          size                  reason
==============================  ====================  ===============================================
fast pairs (xpf1a/b, xpf2a/b)   4/4, 2 x 38.7 um      degenerated for +-200 mV a side, tail 4.4 uA
                                rppd a side
cmc diode (xdiode)              10/2                  1.5 times smaller than an ota sink (15/2)
slow pairs (xps1a/b, xps2a/b)   4/8                   low offset, tail of two 1/10 in series
slow mirror (xintmird/o)        2/8                   equal to the pairs' current
cint                            31.62 x 31.62 um      1.5 pF, one cap_cmim
trim pair (xpta, xptb)          20/2 in 4 fingers,    full steering within the range of int
                                46 um rppd a side
trim tail (xtailt)              60/4 in 24 fingers    about 35 uA
fixed sink (xsink)              10/1 in 4 fingers     10 uA, a copy of the ib diode
==============================  ====================  ===============================================

The slow tail and the trim degeneration set the slow path's gain against the fast path's, and
with it the common-mode phase margin. Three 1/10 devices in series with 8 kOhm of degeneration
gave 66.9 degrees at tt (cmloop), but the whole filter's operating point then failed in Newton's
method at ss_cold (gmin and source stepping both failed). ngspice's transient fallback left int
near 0.9 V in every cmfb and node 2 at 1.91 V, so the trim bench found a passband gain of
-1.95 dB and gave no figure. Two devices in series with 12 kOhm, the final choice, converge at
ss_cold through gmin stepping in the trim bench. One device with 20 kOhm also converged there
but cut the upward range to 11.5 uA at tt.

4. Correction range
===================

The range that the cmfb must cover is the spread of the ota's output-branch current, which is
the difference of its fold source and half its quad tail. The block deck cmfb_spread holds the
outputs of 40 ota at vcm, each with its own mismatch draw (mismatch header, seed 1), sets a common
cmc at which the mean branch error is zero, and prints the standard deviation of the branch
error a side. The figures below are from the schematic.

==========================================  ======  =======  =======
branch spread a side (cmfb_spread)          tt      ss_hot   ff_cold
==========================================  ======  =======  =======
first-cut ota, sigma (uA)                   3.17    2.74     3.74
first-cut ota, worst of 40 (uA)             6.23    5.39     7.29
ota in the tree at the final runs (uA)      0.94    0.85     1.05
same, worst of 40 (uA)                      2.17    1.99     2.39
==========================================  ======  =======  =======

The block deck cmfb_range loads a two-ota node with a bench current per side and sweeps it. The
range is the load, counted per ota sink, at which the node common mode leaves vcm by 20 mV. The
figures below are from the schematic at vb = 0.4777 V.

==========================================  ======  =======  ======  =======  ======
figure (cmfb_range)                         tt      ss_cold  ss_hot  ff_cold  ff_hot
==========================================  ======  =======  ======  =======  ======
nominal ota sink current (uA)               18.5    17.7     19.3    17.6     19.3
range, more sink current (uA)               +15.5   +17.6    +11.9   +20.0    +12.8
range, less sink current (uA)               -18.5   -17.5    -19.0   -17.5    -19.0
==========================================  ======  =======  ======  =======  ======

The lower end is the sink's own nominal current less about 1 uA, so it is set by the ota, and
no cmfb can take more from a sink than it carries. Against the ota now in the tree the narrowest
end (+11.9 uA at ss_hot) is 14 sigma of its branch spread. Against the first-cut ota it is 4.3
sigma of one ota, or 6.1 sigma of the mean of a two-ota node, which is what one cmc line
corrects.

5. Common-mode loop
===================

The cmloop testbench holds three copies of the whole IP at code 16. In copy k the loop of node k
is broken between the cmfb's cmc and the ota sinks and is injected there with a voltage and with
a current in two AC runs (Middlebrook), so the sink gates and the cmfb's diode both load the
break exactly. The sweep starts at 1 uHz, where the phase lies near 0, so the phase needs no
wrap. A node whose phase passes -180 degrees anywhere below crossover gives no figure.

Before any figure is printed the testbench checks its operating point: every node common mode
within 20 mV of vcm and vb within half a code step of dac tap 16 (xdac.t16). It then loads each
node's common mode with 10 uA per ota output into the node, and then out of it, which takes the
cmfb toward either end of its range, and applies a 2 uA step a side at 5 us. Each step must stay
within 1 mV of its final value over the last 5 us, and the node must sit within 20 mV of vcm
before and after it. pm_deg is printed only if every check passed.

The figures below are from cmloop on the schematic. The phase margin and crossover are those of
the node named, the gain is the lowest at 1 kHz, and the step figures are the worst of the six
steps (three nodes, two ends).

=========================================  ===========  ===========
figure (cmloop)                            tt           ss_hot
=========================================  ===========  ===========
node common mode at rest, worst (mV)       0.63         0.70
phase margin, node 1 (deg)                 74.5         78.8
phase margin, node 2 (deg)                 65.6         64.6
phase margin, node 3 (deg)                 76.4         81.8
crossover, lowest (MHz)                    1.44         1.18
loop gain at 1 kHz, lowest (dB)            67.1         62.6
lowest phase below crossover, node 2 (deg) -169.2       -172.3
step peak, worst (mV)                      76.6         86.3
step settling to 1 mV, worst (us)          1.60         2.27
=========================================  ===========  ===========

At ss_hot the load into the nodes moves them 15.8 mV from vcm, close to the 20 mV gate, because
the upward range is narrowest there.

At ss_cold the run reached signoff's 30-minute limit and printed no figure. Every operating point
of the three-copy circuit there (two AC runs and two transients) came only through the transient
fallback, about six minutes each. Its log shows the state check passed (3.1 mV, vb on tap 16),
node 2 at 66.4 degrees, and the three steps with the load into the nodes settled (peak 71 mV,
1.7 us); the run stopped in the second transient.

Node 2 carries no resistor ota, so its loop gain is the highest and its phase comes closest to
-180 degrees between the node pole and the slow path's zero. In an earlier cut of the slow path
node 2 at ff_cold showed a phase that rose from 0 to +250 degrees over the sweep (a right
half-plane pole near 700 Hz in the loop broken at cmc2), which this testbench now reports with
no figure.

6. Figures in the filter
========================

The figures below come from the sign-off benches on the whole filter (schematic), run with
`signoff sim` at the corner named. cm_err_mv is the largest |node common mode - vcm| of the three
nodes at the trimmed code.

=====================  ========  ========  ========  ========  ========
trim, no mismatch      tt        ss_cold   ss_hot    ff_cold   ff_hot
=====================  ========  ========  ========  ========  ========
fc after trim (MHz)    1.5048    1.4874    1.4998    1.5176    1.4932
code                   14        18        25        2         7
cm_err_mv              0.627     0.535     0.713     0.537     0.731
=====================  ========  ========  ========  ========  ========

The trim bench was also run on 20 fixed-seed mismatch samples. The table below gives cm_err_mv
of every sample (mV). The ff_cold run was stopped at the hand-back with 18 of its 20 samples done.

======  ======  ======  =======
sample  tt      ss_hot  ff_cold
======  ======  ======  =======
1       4.952   5.063   4.615
2       2.295   2.491   1.977
3       2.764   2.919   2.537
4       4.354   4.557   4.027
5       4.603   4.834   4.237
6       3.211   3.234   3.084
7       3.370   3.388   3.199
8       2.185   2.143   2.182
9       5.598   5.805   5.230
10      3.293   3.466   3.062
11      3.806   4.009   3.493
12      3.949   4.135   3.660
13      3.168   3.343   2.920
14      1.362   1.567   1.081
15      3.403   3.509   3.259
16      6.147   6.312   5.762
17      2.656   2.659   2.561
18      1.448   1.392   1.423
19      3.293   3.458   not run
20      3.553   3.731   not run
======  ======  ======  =======

The supply bench gives 1.9548 mA at tt for the whole IP (limit 2.5 mA).

The buffer and startup benches were not run on the final design (section 8).

7. Budgets
==========

The design budgets of the cmfb ("Waitra architecture", section 4) are compared below with the
figures above.

==================================  ===================  ==========================================  =======
quantity                            budget               figure (schematic)                          status
==================================  ===================  ==========================================  =======
supply current                      50 uA                44.6 to 50.1 uA, and 10 uA into ib          not met
                                                         (cmfb_lin, five corners; 50.1 at ff_cold)   at ff_cold
linear range                        200 mV a side        7.5 mV common-mode shift, ff_cold           met
                                                         (cmfb_lin)
loop gain                           40 dB                62.6 dB at 1 kHz, ss_hot (cmloop)           met at tt, ss_hot
phase margin                        60 degrees           64.6 degrees, node 2, ss_hot (cmloop)       met at tt, ss_hot
correction range                    6 sigma a direction  +11.9 / -17.5 uA a sink at the narrowest      met
                                                         corner, 14 sigma of the ota in the tree
node common mode under mismatch     20 mV                6.31 mV, worst of 58 samples (trim)         met
==================================  ===================  ==========================================  =======

8. What was not run
===================

Every figure here is from the schematic. No layout has been drawn or extracted. The following
were not run on the final design.

- cmloop to a figure at ss_cold (time-out, section 5), ff_cold and ff_hot, so
  cm_phase_margin is judged at tt and ss_hot only. An earlier cut of the slow path (int on the cmc side of
  the trim pair, three slow tail devices in series) gave 69.1 degrees at ss_hot, which is not a
  figure of this design.
- startup at any corner, so cm_startup is not judged for this design.
- buffer at tt and ss_cold, samples 19 and 20 of the ff_cold mismatch trim, and trim with
  mismatch at ss_cold and ff_hot.
- thd with the mismatch samples, which the review of the first cut also asks for (V1).
- The block decks cmfb_loop and cmfb_start. cmfb_loop still breaks the loop at cmc with its
  own phase reference and is superseded by cmloop.

The operating point of the three-copy cmloop circuit at ss_cold is reached only through
ngspice's transient fallback (gmin and source stepping fail), while the one-copy trim bench
converges by gmin stepping at every corner. The cause was not found. The testbench checks the
state that the fallback reaches before it prints.
