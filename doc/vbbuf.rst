.. ------------------------------------------------------------------------------------------------
.. vbbuf.rst: datasheet of the vb buffer
.. ------------------------------------------------------------------------------------------------

==========================
Waitra vb buffer datasheet
==========================

1. Design
=========

The vb buffer copies the tap voltage of the trim dac (vdac) to vb, the control voltage of all
seven transconductors. It is a two-stage Miller-compensated amplifier in unity gain. A pMOS pair
with an nMOS mirror load forms the first stage, and an nMOS common-source device with a pMOS
current source forms the second. A cap_cmim capacitor with an rppd zero resistor compensates it.
The pMOS pair takes inputs down to ground, which covers vb from 0.29 V (ff_cold, code 0) to
0.76 V (ss_hot, code 31).

The buffer is biased from one 10 uA ib pin of the bias cell. The tail carries 20 uA and the
output stage 60 uA. The load is the vb input of every transconductor, which is one pMOS gate per
cell with no DC current, plus an estimated 100 fF of wire. In the top level fb is tied to out.

The offset of the buffer matters because the trim procedure corrects the scale of vb at code 16
only. An offset left at code 0 moves the corner frequency by about 0.13 % per mV.

2. Ports
========

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - port
     - direction
     - function
   * - in
     - input
     - non-inverting input, from the dac tap vdac
   * - fb
     - input
     - inverting input, tied to out in the top level
   * - out
     - output
     - vb to every transconductor
   * - ib
     - bias
     - 10 uA sunk from the bias cell
   * - vdd
     - supply
     - 3.3 V (3.0 to 3.6 V)
   * - vss
     - supply
     - ground

3. Sizes
========

The input pair is 80 um / 2 um a side. With the kit's pMOS threshold mismatch this gives 0.5 mV
sigma of offset from the pair, and the long 20 um / 8 um mirror adds 0.4 mV referred to the
input, about 0.65 mV in all. The 20 uA tail puts the pair in moderate inversion at 0.12 mS, so the
10 pF Miller capacitor sets the unity-gain frequency near 1.9 MHz. The output device runs at
0.55 mS, which keeps the output pole far above that. The zero resistor (about 3 kOhm) is larger
than 1/gm of the output device, so the zero lies in the left half plane near 13 MHz and adds
phase at crossover.

4. Loop-gain bench
==================

The bench buffer opens the loop between out and fb in a copy of the top level. The real dac
is set to code 0 or code 31 with its code inputs driven from vddd through 1 kOhm. The real bias
cell supplies ib, and out drives the vb pins of the seven transconductors of the real ladder. At
each code one copy takes a voltage injection and another a current injection at the break, and
the loop gain follows from both by Middlebrook's method. A voltage injection alone is not enough
here. In a run of this bench at ff_hot on the schematic that also wrote the curves, the loop gain
crosses 0 dB once and stays below -28 dB above 30 MHz. The voltage injection alone agrees within
0.2 dB at crossover but crosses 0 dB again near 280 MHz, where the fb gate (about 0.43 pF) no
longer loads the break lightly.

The bench prints pm_deg, the smaller phase margin of codes 0 and 31, together with each code's
margin, unity-gain frequency and loop gain at 1 Hz. It prints no figure when a measure fails or
when vb at code 31 over vb at code 0 lies outside 1.4 to 2, as it would with a code that did not
load.

5. Results
==========

5.1 Loop stability
------------------

The specification requires a phase margin of at least 60 degrees at every corner. The table
below gives the bench buffer on the schematic at each corner with no mismatch. The worst margin
is 81.8 degrees at ff_hot, code 31.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 14 17 17

   * - corner
     - vb code 0 (V)
     - vb code 31 (V)
     - margin code 0 (deg)
     - margin code 31 (deg)
     - unity gain code 0 / 31 (MHz)
     - loop gain code 0 / 31 (dB)
   * - tt
     - 0.3618
     - 0.6077
     - 87.2
     - 85.6
     - 1.87 / 1.87
     - 87.6 / 93.3
   * - ss_cold
     - 0.2990
     - 0.5019
     - 91.3
     - 89.6
     - 1.93 / 1.92
     - 86.8 / 92.9
   * - ss_hot
     - 0.4544
     - 0.7644
     - 84.9
     - 83.7
     - 1.49 / 1.49
     - 89.3 / 94.4
   * - ff_cold
     - 0.2866
     - 0.4811
     - 89.7
     - 87.5
     - 2.43 / 2.40
     - 85.8 / 92.0
   * - ff_hot
     - 0.4348
     - 0.7315
     - 83.4
     - 81.8
     - 1.90 / 1.89
     - 88.4 / 93.4

The same bench was also run on the schematic at two supply crossings outside the locked corners.
At ff_hot with vdd = 3.0 V the margins are 83.2 and 81.7 degrees (codes 0 and 31). At ss_cold
with vdd = 3.6 V they are 91.5 and 89.7 degrees.

At ss_cold and ss_hot ngspice reaches the operating point of this bench by its transient
operating point, after gmin and source stepping fail on the whole circuit. The vb ratio of 1.679
at ss_cold and 1.682 at ss_hot matches the other corners of the same resistor corner, so both
codes loaded there.

5.2 Offset and supply current
-----------------------------

The offset budget is 3 mV (3 sigma) and the supply budget 120 uA at tt. The deck vbbuf_offset
runs the buffer alone in unity gain at tt on the schematic, with 10 uA into ib from the bench.
The table below gives its offset (out minus in) over 20 mismatch samples with the fixed seeds 1
to 20, at the tt tap voltages of codes 0, 16 and 31.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - vb (V)
     - no mismatch (mV)
     - mean (mV)
     - sigma (mV)
     - 3 sigma (mV)
     - worst sample (mV)
   * - 0.3696
     - -0.10
     - -0.15
     - 0.67
     - 2.02
     - -1.20
   * - 0.4777
     - -0.10
     - -0.15
     - 0.67
     - 2.02
     - -1.20
   * - 0.6076
     - -0.10
     - -0.15
     - 0.67
     - 2.02
     - -1.20

The mean and 3 sigma together stay within 2.2 mV, so the offset budget is met at tt. A sigma
from 20 samples is known only to about 16 %, which still leaves the estimate below 3 mV.

The same deck without mismatch draws 93.6 uA from vdd. With the 10 uA taken at ib from the bias
cell, the buffer uses 103.6 uA against the budget of 120 uA. Over the 20 samples the current
from vdd lies between 89.6 and 95.8 uA.

6. Not run
==========

The buffer is simulated as a schematic only, since it is not drawn. The offset was run at tt
alone, and the buffer's share of the corner-frequency error at ss_cold and ff_hot is left to the
mismatch row of the whole filter. The step response and settling of vb after a code load, and
the noise of the buffer, were not run on their own here.
