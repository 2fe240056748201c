.. ------------------------------------------------------------------------------------------------
.. design_note.rst: changes from the original transconductor
.. ------------------------------------------------------------------------------------------------

=====================================
Waitra design note: changes from seed
=====================================

1. Origin
=========

The transconductor and the filter structure come from "Design of Low Voltage Operational
Transconductance Amplifiers for Analog Applications" (M.Sc. thesis, University of Calgary, 2001).
Its OTA-2 (sections 3.2.1 and 3.5) is a fully differential cell built from four matched devices in
two cross-coupled pairs whose gate drives differ by a control voltage Vb. In square law the output
current is I_o = (I2 + I3) - (I1 + I4) = 2 K Vb (Vx - Vy), so the odd-order terms cancel and gm
carries no threshold term. The thesis filter (chapter 5) is a leapfrog third-order Butterworth on
that cell. Waitra keeps both and makes three changes.

2. Changes
==========

The three changes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - change
     - original
     - Waitra
   * - output load
     - a negative-resistance load raised the output resistance (section 3.2.2); the extracted
       first chip was unstable (section 6.1)
     - no negative resistance; wide-swing cascodes give G Rout above 300 with no positive
       feedback
   * - control voltage
     - Vb from a pin, set by hand
     - Vb from an on-chip 5-bit geometric rppd dac fed by a constant-gm reference, buffered to
       every cell, and trimmed once at code 16
   * - devices
     - the bulk CMOS devices of the thesis
     - IHP SG13G2 thick-oxide sg13_hv devices at 3.3 V, rppd resistors and cap_cmim capacitors

3. Consequences
===============

The thick-oxide devices have thresholds near 0.7 V and a strong body effect, so the cell lifts
its inputs with pMOS source followers whose wells are tied to their sources, and the Vb offset of
the quad is made inside the cell as a ratio of matched rppd resistors carrying a current set by
vb. The quad shares one source node with a tail current from the bias cell, so its standing
current is set by the bias and not by the common mode less a threshold. The common mode of the
ladder is 1.0 V, set by 10 uA into an rppd resistor, where the Waitra architecture (section 4) put it near 1.9 V. The pMOS
followers lift the inputs to the quad, so the lower common mode leaves room at 3.0 V and -40 C
for the quad drains below their pMOS loads and for the wide-swing output cascodes.

The vb buffer has its inverting input on a port of its own (fb), tied to its output in the top
level, so that its loop can be opened in a bench with the real loads in place.

The constant-gm reference makes vb proportional to 1 / (K_ref R_ref), so gm follows the rppd and
not the electron mobility, and the corner frequency follows 1 / (R C) over temperature.

The measured spread of fc over the five corners is 1.38 : 1, so the dac spans 1.68 : 1 in 31
geometric steps of 1.7 %, with at least 10 % to spare at each end (bracket deck, schematic).
