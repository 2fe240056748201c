.. ------------------------------------------------------------------------------------------------
.. layout.rst: drawn ota and cmfb of the Waitra core
.. ------------------------------------------------------------------------------------------------

==========================================
Waitra drawn core: ota and cmfb in Magic
==========================================

1. Design
=========

The core is one transconductor (cells/ota.sp, with ota_shift flattened into it) and one
common-mode feedback (cells/cmfb.sp), drawn by layout/draw.py from the kit's Magic device
generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). The script reads the device list,
the sizes and the nets from the SPICE subcircuits at run time, so a change of w, l, ng or of a
resistor or capacitor size needs no edit. The placement table layout/floorplan.py only gives
each device its row. A device that the table does not name is appended to the last row with a
note, and the script stops with an error on any device that it cannot draw, on a Magic error and
on a missing file.

Every transistor or group of transistors is one generated cell with its own guard ring. The
ring of an nMOS cell is a p+ substrate tie on vss, so every N+ area outside a well lies within a
few um of a tie (LU.b). A pMOS cell has its own n-well with an n+ ring on its body net, which
lets the followers, the fold sources and the sensing pairs keep their wells at their sources.
Transistors that share a source are drawn in one diffusion in drain units (source, drain,
source), in a mirrored order so that each device's centroid is the group's.

The matched devices are drawn as follows:

- The quad M1 to M4 (xm1a to xm4b) is a common-centroid cross-quad over two rows, xm2b xm4b
  xm3b xm1b below and xm1a xm3a xm4a xm2a above, each unit two fingers around its drain, with
  one dummy finger at each end of both rows. A dummy has drain, gate and source on tail.
- The ib mirror of the ota (xib, xtail, xlegps), the output sinks (xoutsinkp, xoutsinkn), the
  cmfb's ib mirror (xib, xsink) and the fast tail with its diode (xptdiode, xtailt) are
  interdigitated.
- The shift amplifier's pair and mirror (xampa, xampb and xampmira, xampmirb), the integrator
  mirror (xintmird, xintmiro) and the slow sensing pairs (xps1a, xps1b and xps2a, xps2b) are
  split into four fingers each and read ABBA.
- The follower sources xsourcep and xsourcen are interdigitated with their odd fingers at the
  two ends of the row.
- In the degenerated fast sensing pairs (xpf1a to xpf2b) and the trim pair (xpta, xptb) every
  device has a source of its own, so they are separate cells placed side by side.

Each rppd string of the schematic, equal straight segments of at most 50 um in series, is one
generated array with one substrate guard ring. The segments keep their schematic length and are
joined end to end by Metal1 straps, so only the two ends of the string are routed. A single rppd
longer than 50 um would be cut into equal straight segments. The generator's resistors are drawn
with bar 0, and EXTBlock (111/0) is added over every rppd body (PolyRes, 128/0) in the GDS that
Magic writes. A cap_cmim is drawn without a guard ring, so it stays a cap_cmim. Its top plate
leaves on TopMetal1 and comes down to Metal2 outside the bottom plate, which is reached through a
staircase of single vias from Metal5.

2. Routing
==========

The cells stand in rows, each with a routing channel above it. Every terminal (each source and
drain strip, each gate contact and one tap on each guard ring) rises on a Metal2 drop to the
Metal3 track of its net in the channel above its row, and a net that reaches more than one
channel is joined by a vertical Metal2 spine left of the rows. A changed netlist is routed again
without hand work. Signal wires are 0.2 um wide, the kit's minimum on Metal2 and Metal3. The
supply tracks and spines (vdd, vss) are 0.6 um wide and take two lanes, so they keep at least
0.6 um from their neighbours. Every port is labelled on its Metal3 track in the top cell. The
drawn cells hold no ideal elements.

Lanes are ordered, in every channel and among the spines. A plan may name the nets of its
positive and negative signal sides. The positive side's nets take the first lanes and the
negative side's the last, in mirror order, and every other net lies between them, so no lane of
one side runs beside a lane of the other. The ota names the low gates first, then the high gates,
the shift strings, the inputs, the fold nodes and the outputs. Alphabetical lanes had put highp
beside highn and lowp beside lown, 54 and 47 fF apart, which doubled the low gates' lag behind the
high gates at 1.5 MHz (transconductor datasheet, section 10).

3. Floorplan
============

The rows of the ota, from bottom to top, are listed below.

===  ================================================================================
row  devices
===  ================================================================================
1    ib mirror: xib, xtail, xlegps in one diffusion
2    quad lower half with dummies, the shift sinks, xncasp, xoutsinkp and xoutsinkn, xncasn and
     the shift amplifier pair
3    quad upper half with dummies, xlegamp, xrefdiode, xlegpf, xlegcp, xcasps, xcndiode
4    the level-shift strings xshiftp and xshiftn, xfollowp, xfollown and the follower feeds
5    xpcasp, xsrcp, xpsdiode, xsrcn, xpcasn
6    xpfbias, xcnfeed, xcpdiode and the shift amplifier pMOS
7    every other rppd string and the compensation capacitor xcomp
===  ================================================================================

The rows of the cmfb, from bottom to top, are listed below.

===  ================================================================================
row  devices
===  ================================================================================
1    ib mirror (xib, xsink), xleg, xdiode, the xtails1 string
2    integrator mirror, the xtails2 string
3    fast tail xtailt with its diode xptdiode
4    xtailf1, xpf1a, xpf1b, xpta, xptb, xpf2a, xpf2b, xtailf2
5    slow sensing pairs
6    every rppd string and the integrating capacitor xcint
===  ================================================================================

The sizes below are the bounding boxes of the GDS.

=====  ==========  ===========  ==============
cell   width (um)  height (um)  area (um2)
=====  ==========  ===========  ==============
ota    183.19      180.44       33055
cmfb   155.85      126.93       19782
=====  ==========  ===========  ==============

The figure below shows the ota (left) and the cmfb (right), drawn by layout/picture.py from the
GDS of the run in section 5.

.. image:: layout.png

4. Build
========

The layout is made and checked by the commands below, from the project's root with the
project's Python environment first on the path.

==============================================  ==================================================
command                                         result
==============================================  ==================================================
python3 layout/draw.py ota cmfb                 build/layout/ota.gds and cmfb.gds, with the Magic
                                                cells in build/layout/ota/ and cmfb/
python3 layout/picture.py ota cmfb              doc/layout.png
signoff extract signoff/core.toml ota           LVS and build/extracted/ota.spice, in seconds
signoff run signoff/core.toml                   DRC, LVS, extraction and the core_thd row
python3 -m waitra.rules build/layout/*.gds      the project's own LU.b and wide-metal measure
==============================================  ==================================================

5. Verification
===============

The figures below are from ``signoff run signoff/core.toml`` in the clean-clone run of
``.ci/run`` on commit 98d5b95 (run E), on layouts drawn from that commit's netlists. It ended
SIGNOFF PASS. DRC is the kit's KLayout deck (main and maximal rules). LVS is Magic's extraction
matched by netgen, and the extraction is capacitance only.

=====  ==========  ==================  =========================  ====================
cell   DRC         LVS                 devices, ports             wiring cap (fF)
=====  ==========  ==================  =========================  ====================
ota    0 errors    match               91 devices, 9 ports        2317
cmfb   0 errors    match               35 devices, 7 ports        1091
=====  ==========  ==================  =========================  ====================

The project's own measure (python3 -m waitra.rules) finds no LU.b and no wide-metal spacing
violation on either GDS (make rules in the same run). The extracted netlists hold the same rppd
segments as the schematics (46 segments, 1705.9 um in the ota; 10 segments, 401.6 um in the cmfb)
and the same cap_cmim sizes.

The core_thd bench (benches/core_thd.sp, post script waitra/core.py) drives one ota with its
cmfb alone on one ladder node. The input is the transmit DAC's 12 MS/s staircase with 5 ns
edges, 300 mVpp differential at 300 kHz, through 500 ohm a leg at vcm = 1.0 V. The node is a
floating cap_cmim of 5.4 pF in two anti-parallel halves, 2 pF of cap_cmim a side to ground and
16.7 kOhm of rppd across the outputs. vb is 0.3632 V x 1.68^(16/31) = 0.4747 V, and each block
gets 10 uA. THD of v(outp) - v(outn) is taken over four whole periods after 10 us, and the
script gives no figure if the output common mode is more than 50 mV from vcm or the output tone
is below 30 mV peak. The limit is -40 dBc at every corner. The table below holds the figure at
each corner from the extracted layout (run E). Before the phase mend the same bench gave -57.61,
-53.56, -61.41, -51.61 and -60.96 dBc (clean-clone run on 5d0a03b).

=========  ======================
corner     extracted (dBc)
=========  ======================
tt         -56.80
ss_cold    -52.99
ss_hot     -61.12
ff_cold    -51.04
ff_hot     -59.95
=========  ======================

5.1 The core in the filter
--------------------------

Both configurations simulate the drawn cells from one netlist each, build/layout/ota.spice and
cmfb.spice, which `make layout` writes: Magic's extraction (signoff extract) with the parallel
fingers of each device merged into one instance with m, and every capacitor and resistor as
extracted (layout/fingers.py). The merge keeps 239 fingers of the ota as 41 devices and 82 of the
cmfb as 24. Before the phase mend core_thd read the same to the last printed digit on Magic's
netlist and on the merged one. Every filter row of waitra.toml runs with every
ota and cmfb so extracted and the dac, vb buffer and bias cell schematic. The table below holds the
trim bench's figures at the five corners from run E, without mismatch, with the ratio table swept
on the same filter.

=========  ====  ========  ========  ===========  ============  ===========
corner     code  fc (MHz)  gd (ns)   atten (dB)   shape (dB)    cm err (mV)
=========  ====  ========  ========  ===========  ============  ===========
tt         15    1.4976    219.48    29.30        0.1411        0.968
ss_cold    18    1.4990    218.36    29.15        0.1171        0.823
ss_hot     28    1.4852    222.32    29.54        0.1593        1.038
ff_cold    0     1.4964    217.79    29.21        0.1035        0.846
ff_hot     10    1.5099    218.50    29.21        0.1636        1.127
=========  ====  ========  ========  ===========  ============  ===========

Every limit is met, the stretch row too. Before the ota's phase mend the shape error reached
0.67 dB and the group delay 238.57 ns at ss_hot (clean-clone run on 5d0a03b); the flat phase
brought them to 0.16 dB and 222.32 ns.

6. Limitations
==============

The fast sensing pairs of the cmfb and the trim pair have a degeneration resistor per side, so
they cannot share a diffusion and are placed side by side only. Antenna rules and density are
not checked for these cells. Supply current is carried on 0.6 um Metal2 and Metal3, which was
not checked against the kit's current density rules.
