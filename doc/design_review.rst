.. ------------------------------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ------------------------------------------------------------------------------------------------

==========================
Waitra design review table
==========================

1. Review of the plan
=====================

The plan was reviewed once before any design work, by calculation from the kit's model cards
and with no simulation. Each finding below carries its fix, the test or run that covers it and its
status now, on the filter as signed off (ota and cmfb extracted from their layouts, the other
cells schematic). Figures come from the sign-off run of CI on a clean clone of 5d0a03b unless a
block deck or another run is named, and name the bench and the corner that gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - Trim range 3.0 : 1 against a corner spread of 3.2 to 3.7 : 1, since the mobility of
       sg13_hv nMOS falls 2.07 : 1 from -40 C to 85 C.
     - blocks binding rows
     - The rppd string is fed by a constant-gm reference matched to the quad, so gm follows
       1 / R_ref. The dac span was then set from the measured spread.
     - bracket at the five corners: the spread is 1.38 : 1 at code 0 and 1.36 : 1 at code 31, and
       the span is 1.68 : 1 with at least 10 % at each end. gm(vb) at ss_hot and ff_cold is
       recorded in the transconductor datasheet, section on gm against vb. Met.
   * - R2
     - A start-up row that measures settling to its own final value passes a latched filter or
       a stuck code.
     - blocks the check
     - Settled means every node common mode within 20 mV of vcm and vb within 1 % of a final
       value that lies within 0.5 to 2 times its tt design value. The figure is the worst of a
       supply ramp and of node common modes started at either rail.
     - startup bench, cases ramp10u, railhi and raillo, five corners: worst 14.56 us against
       50 us (ss_hot, ramp10u). Met.
   * - R3
     - No row ran the whole circuit with its code inputs in transient beyond tt, and the weakest
       level-shifter case (vddd 1.08 V against vdd 3.6 V at ss, -40 C) was in no corner.
     - blocks the check
     - Row function_corners loads codes 16, 0 and 31 in turn from power-up at every corner and at
       vdd 3.0 and 3.6 V.
     - function bench, five corners at both supplies: gain -6.049 to -6.069 dB, vb stepping
       by the design ratios at every load. Met.
   * - R4
     - A model that runs its own trim, or lacks the ota's excess phase, disagrees with the
       transistors by a code step or by 4 to 9 %.
     - blocks a locked row
     - The model is compared at the transistor trim's code and carries one fitted pole.
     - model bench at the five corners: 0.041 to 0.119 % in run K, model against the ota and
       cmfb extracted. Met.
   * - R5
     - At ss_cold and 3.0 V a Wilson or plain cascode output clips below vcm.
     - blocks binding rows at ss_cold
     - Wide-swing cascodes only, body effect in the lower stack, vcm window shown with swing.
     - operating point of one ota at ss_cold, code 31, recorded in the transconductor datasheet:
       smallest margin 0.23 V on the output sink. thd at ss_cold -48.8 dBc, function at ss_cold
       -6.063 dB. Met.
   * - R6
     - vb driving a source node makes the buffer's load change 23 : 1 between codes 0 and 31.
     - degrades margin
     - vb loads only gates. The quad's shift current comes from a loop inside the ota.
     - buffer bench: at least 81.8 degrees at codes 0 and 31, five corners. supply at tt
       1.666 mA. Met.
   * - R7
     - Quad gates at vcm over a grounded source draw 2.3 to 2.9 mA in seven cells.
     - blocks supply_current
     - The quad runs from a 100 uA tail copied from ib.
     - supply at tt 1.666 mA against 2.5 mA. Met.
   * - R8
     - A one-point trim corrects scale only, so a vb offset costs 0.13 % of fc per mV at code 0.
     - degrades margin
     - Buffer offset budget 3 mV (3 sigma), Vb(0) at least 0.30 V, mismatch row at tt, ss_cold
       and ff_hot.
     - trim known-answer tests with 3 mV on vb at codes 0 and 31 (pytest). vbbuf_offset over 20
       seeds at tt: 3 sigma 2.02 mV. fc_trimmed_mismatch, 20 samples at tt,
       ss_cold and ff_hot: 1.4862 to 1.5177 MHz. Met.
   * - R9
     - Floating cap_cmim adds no common-mode load, so nodes 1 and 2 see an 11 : 1 spread of
       common-mode crossover.
     - degrades margin
     - 2 pF a side of grounded cap_cmim at nodes 1 and 2.
     - cmloop at the five corners: smallest margin 74.1 degrees (ff_cold, node 2). Met.
   * - R10
     - A row with samples runs only its mismatch samples, so one fc row would leave the nominal
       corners unjudged.
     - blocks the check
     - Two rows, fc_trimmed at every corner and fc_trimmed_mismatch with the samples.
     - the sign-off run's table lists both rows. Met.

2. Second review of the plan
============================

A second reading of the plan found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - S1
     - The beta multiplier has a stable state at zero current. A 10 us supply ramp draws about
       100 nA through the pMOS gate line's capacitance and can start the loop with a start-up
       circuit that does not work, while a 10 ms ramp gives 0.1 nA and can leave vb dead.
     - blocks the check
     - The startup bench adds full supply with the reference released from zero current (nMOS
       gates at vss, pMOS gates at vdd) and a 10 ms supply ramp.
     - startup bench, case refdead, five corners, and the slowramp deck (ramp10m) by make
       slowramp at the five corners, outside the sign-off run: refdead settles in 1.4 to
       3.7 us, and ramp10m is settled at the end of the ramp with vb inside its window. With
       the start-up devices removed from a copy of the dac both cases give no figure (dead
       reference, tt). Fixed.

3. Review of the first cut
==========================

A reading of the first cut's netlists, benches and block records, with short operating-point and
AC runs on copies, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - V1
     - The cmfb's slow path could only take current from the cmc diode (about 0 to 6 uA), while
       each ota's output-branch current is the difference of 29 bias-leg copies and half the tail,
       so leg mismatch is multiplied about 3.5 times. With mismatch, about half the samples left a
       node common mode 50 to 550 mV off vcm with the integrator at a rail.
     - blocks the check
     - The cmfb steers a 35 uA tail into or away from its cmc diode against a fixed 10 uA sink, so the
       correction adds and removes ota sink current (cmfb_range: +11.9 to +20.0 and -17.5 to
       -19.0 uA a sink over the five corners). The ota's tail, fold sources and bias leg are copies
       of one 5/2 finger, which cut the output-branch spread from 3.32 to 1.05 uA sigma at tt
       (ota_branch, 40 seeds).
     - Row node_cm_error_mismatch of the project's configuration (trim.cm_err_mv at most 20 mV,
       20 samples at tt, ss_hot and ff_cold): 0.93 to 8.72 mV over the 60 samples, the worst at
       ss_hot sample 4. thd with 20 samples at ss_cold, its worst corner (make samples, ota and
       cmfb extracted): -53.10 to -54.96 dBc, every sample a figure. The ss_cold samples of the fc row that read a node
       far off vcm had taken an unsettled state from ngspice's 10 us transient fallback. The
       fallback now runs 200 us (failures log, section 2). Fixed.
   * - V2
     - The function bench accepted a code load within 5 % of the design ratio (one LSB is 1.69 %),
       and codes 16, 0 and 31 toggle no bit in both directions. The startup bench accepted any
       final vb from 0.5 to 2 times its design value.
     - bench could pass a broken circuit
     - The function bench loads codes 16, 15, 0, 31, 21 and 10, so every bit is set and cleared,
       and holds vb at each load to the design ratio against code 16 within half an LSB. The
       startup bench holds the final vb to the string's own tap 16, probed, within half an LSB.
     - function at every corner and both supplies: -6.040 to -6.0545 dB, vb within 0.049 LSB of
       the design ratio at every load. A stuck bit gives no figure (pytest, test_post_function).
       Fixed.
   * - V3
     - cmloop broke the loop with a voltage source only, which is wrong above a few MHz, and on
       node 2 reported 78 degrees for a loop whose phase crosses -180 degrees at 100 kHz with
       27 dB of gain.
     - bench could pass a broken circuit
     - Double injection at each node's break, one node at a time on one copy of the IP; no
       figure where the loop phase passes -180 degrees below crossover or starts outside -90 to
       +30 degrees at 1 uHz. A 2 uA common-mode step on every node with a 10 uA load an ota output
       into and out of the node (the two ends of the correction range) must settle within 1 mV of
       its final value.
     - cmloop at the five corners: 67.7 to 70.2 degrees, steps settled in at most 2.3 us (node 2 is
       the lowest everywhere). Fixed.
   * - V4
     - The buffer, cmloop and startup decks reached their operating point only by ngspice's
       transient fallback, and cmloop printed a margin without checking the state it reached.
     - bench could pass a broken circuit
     - The buffer and cmloop decks check every node common mode within 20 mV of vcm and vb at the
       loaded code's tap within half a step before they print. Both now run one copy of the IP, and
       every whole-filter bench starts its operating point with the ladder nodes at vcm, from which
       gmin stepping converges (failures log, 1.6). The multi-copy decks never converged by Newton
       at ss_cold, and the cause in the circuit was not found. Where the transient fallback is
       still used it runs 200 us, long enough for the cmfb's slow integrator to settle.
     - buffer at the five corners: 81.8 to 89.6 degrees with the state checked. Partly fixed: the
       whole filter converges by gmin stepping, except the buffer deck at ss_cold, which reaches
       its state through the transient fallback with 1 TOhm node shunts. The cause is gmin
       stepping itself, and a power-up transient reaches the same state (failures log, section
       1.16, and X3 below).
   * - V5
     - A part trimmed at 27 C keeps its code, and fc drifts about -700 ppm/K at a fixed code
       because the quad's gm tracks the constant-gm reference imperfectly.
     - degrades margin (product use)
     - A datasheet figure of fc against temperature at a fixed code, from a make target outside
       the sign-off run.
     - make drift, recorded in the datasheet, section 7. The drift is about -2000 ppm/K on the
       drawn core, not -700 (failures log, section 1.12). Recorded.
   * - V6
     - The bench, trim and ratio-table modules imported each other in a circle.
     - style
     - The table's reader (waitra/table.py) stands apart from its sweep (waitra/ratios.py), and
       the kit setting of a bench moved into waitra/bench.py.
     - pytest imports each module alone. Fixed.

4. Review of the plan's modes
=============================

The signed-off filter and the plan's section on its two modes were read again, and one extracted
ota was run over temperature and vb. The findings below carry their status on the filter as it
stands. W2 to W4 belong to the tracking mode, which is built (tune cell, doc/tune.rst), and W5 to
power-down, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - W1
     - A loop that holds G at DC does not hold fc, since the ota's phase at 1.5 MHz moved with
       vb: +2.66 to -4.95 degrees over vb 0.30 to 0.78 V at tt, and +0.48 to -2.07 degrees at
       G = 60 uS over the corners. The ladder moves fc about 1.7 % a degree.
     - blocks the tracking mode's hold of fc
     - The ota's layout keeps the two signal sides' lanes apart, the shift current is doubled
       through half the string, and the followers are fed with 1.75 times the shift current
       (transconductor datasheet, section 10).
     - Rows ota_phase and ota_phase_codes of the project's configuration: at G = 60 uS -0.66 to
       -1.135 degrees against -0.94 at tt, and at most 0.40 degrees over codes 0 to 31 at a
       corner (ota_phase, five corners, commit 709166e). A planted fault that undoes the mend fails
       ota_phase at ss_hot and ff_cold. Fixed.
   * - W2
     - The master's input offset against its Vd is about 4 % sigma of G, and the code's span
       does not cover the alpha that tracking needs with its spread.
     - blocks the tracking mode's mismatch row
     - Offset taken out, or the code's span widened.
     - The span is widened. The tune_offset deck over seeds 1 to 20 at tt gave a G error of 5.57 %
       sigma (-8.6 to +8.0 %), so the span needs 1.57 (1 + 3 sigma) / (1 - 3 sigma) 1.1^2 = 2.66,
       which the tune string now has (a step of 3.2 %; the ratio table spans 2.75 at tt). The row
       fc_trimmed_mismatch runs in tracking mode over 20 samples at tt, ss_cold and ff_hot, and
       all 60 trimmed to 1.4612 to 1.5295 MHz in runs H to K (README), after every filter session
       was given 1 TOhm node shunts (failures log, section 1.18). Span fixed; taking the offset
       out is not built (W3).
   * - W3
     - A Vd made from the constant-gm reference's current drifts with temperature, so the
       trimmed offset error returns.
     - bench could pass a broken circuit
     - Vd and the reference current from one temperature-flat current, and the hold row with
       mismatch samples.
     - Vd and the reference current come from one output of the bias cell (ib14, a copy of
       ibias), so that current cancels from G. The row fc_hold_temperature_mismatch runs 10 samples
       at tt. The tune_offset deck shows the master's error drifting by 0.92 % sigma from 27 to
       -40 C and 0.72 % to 85 C, 5 of 20 seeds by more than 1 %. In run H two of the ten samples
       missed 1 % (1.997 and 1.079 %). A split on samples 1 to 3 puts most of the drift in the
       master's offset against Vd, little in the reference mirrors. Three attempts are recorded in
       the failures log (section 1.18): the cell as built, Vd doubled (the master's third order
       then sets G and the loop leaves its lock at 85 C), and Vd raised by a quarter (sample 1
       still 1.436 %). Chopping, judged there as two static phases and not built, would bring the
       three samples to 0.47 to 0.83 % by estimate. Open, in signoff/pending with its best
       figure.
   * - W4
     - The mode change read only a gain, the wake compared vb with itself, and a dead reference
       parks the loop at a bound inside the old start-up window.
     - bench could pass a broken circuit
     - The lock itself is judged, and mode changes compare vb with the locked value of the same
       mode.
     - The trim and hold benches judge the lock (current error within 0.2 %, both margins at
       least 50 mV, reference current 4.5 to 10.5 uA) and give no figure when it fails; the lock
       bench, the loop alone, prints the three figures as they stand, and the rows tune_lock,
       tune_lock_margin and tune_lock_reference hold them to the same windows; the
       function deck judges it at codes 16, 15 and 10 and after the mode change, and compares vb
       after track 1 to 0 with the dac's tap and after 0 to 1 with its tracking value, within half
       an LSB of each law; the startup deck judges it at the end of every case. Planted cases give
       no figure: the dead reference never released (tt) and the integrator held at its upper
       bound (ff_cold), both pytest runs of the startup deck. The fault master_sense_reversed
       parks the loop at its lower bound and fails tune_lock (-64.64 %) and tune_lock_margin
       (0.2 mV) at tt, and -79.41 % and 0.2 mV at ss_hot (signoff sim of the lock bench on a
       patched copy). In runs I and J it gave no figure at one or more corners, which signoff
       counts as no catch; the lock bench now prints the missed lock (failures log, section 2),
       and in run K (6d90271) the fault failed tune_lock with the filter's other five faults
       caught as well.
       Built; wake belongs to power-down, not built.
   * - W5
     - Nothing in the 3.3 V domain watches vdd, so a slow ramp with rst_n held biases the IP
       through the low-supply common-mode oscillation.
     - degrades margin
     - pd resets to 1, a vdd-good detector ORed into pd, the pd shifter rests without vddd, and
       the start-up held in power-down.
     - Open: power-down is not built.
   * - X1
     - The datasheet's temperature section told an application to hold fc with the master-slave
       loop, which the IP did not have.
     - wrong document
     - The sentence goes until the tracking mode is built.
     - The tracking mode is built and measured, and the datasheet's temperature section now gives
       both modes with their runs (section 7). Fixed.
   * - X2
     - Margins on the drawn core were thin: cm_phase_margin 67.74 degrees (ss_hot), group delay
       238.57 ns (ss_hot), attenuation at 4.5 MHz 26.28 dB (ff_cold), fc at code 0 at ff_cold
       1.4063 MHz.
     - degrades margin
     - Record each margin after the phase mend.
     - After the mend (the clean-clone sign-off runs on e78debc and 98d5b95, README): cm_phase_margin
       67.41 degrees (ss_hot), group delay 222.32 ns (ss_hot), attenuation 29.15 dB at the worst
       corner (ss_cold; 29.21 dB at ff_cold in signoff sim on 584c26c), fc at code 0 at ff_cold
       1.4951 MHz and at code 31 at ss_hot 1.5481 MHz (bracket). The flat phase removed the lead and lag
       that had widened the code span, so the range now keeps little margin at its ends against the
       10 % aim (failures log, section 1.15). Recorded; the range's margin is open.
   * - X3
     - The buffer bench reached its operating point only through the transient fallback, and
       at ss_cold gmin and source stepping failed even with node shunts.
     - degrades margin
     - Find the cause, or show with a power-up transient that the state is the same.
     - Cause found: gmin stepping's node conductance puts the constant-gm reference on a
       low-current branch that ends in a fold at 0.52 uS, at ss_cold only (reference_gmin). A
       300 us power-up at ss_cold, code 0 reached the bench's state within 2.3 uV on vb (failures
       log, section 1.16). Fixed (recorded, no circuit change).
   * - X4
     - At a crossing of process, temperature, vdd and vddd outside the five corners, the function
       bench stopped with 'timestep too small' at a register load edge, so that run gave no
       figure.
     - bench could fail to run
     - Find the cause and mend it; make crossings then runs the function bench at vdd 3.0 and
       3.6 V against vddd 1.08 and 1.32 V at each corner's process and temperature.
     - Cause found: a NaN in a Newton iterate of the kit's models while a register input crossed
       its cells' thresholds in steps of 0.3 to 1 ns. The host's edges are now cut into 20
       breakpoints, the same ramp (failures log, section 2). make crossings runs the 20 supply
       crossings; on the ota and cmfb of commit db78682 all 20 ran, -6.0400 to -6.0545 dB. On the
       mended ota they were not run, and doc/crossings.rst still holds the crossings of the
       earlier core. Fixed; the record on the mended core is open.
   * - X5
     - Tracking loop: 7 degrees of phase margin at ff_cold, unstable in mismatch samples; no bench
       opened it.
     - blocks function
     - Integrator tail copies vb / R_vi; rppd zero.
     - Loop bench rows: 69.67 degrees worst, 78.0 over the ff_cold samples. Fixed.
   * - X6
     - Direct mode drew 2.77 mA at tt, over 2.5 mA: the master's unbiased shift amplifier drove its
       followers. The supply row ran in tracking mode only.
     - binding row missed
     - vdn lifted to vdd in direct mode, turning the followers off.
     - supply_current_direct at tt: 2.1662 mA. Fixed; the master is not fully off.
