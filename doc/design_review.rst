.. ---------------------------------------------------------------------------
.. doc/design_review.rst  design review findings and their coverage
.. ---------------------------------------------------------------------------

==========================
nerve-split design review
==========================

1. Findings on the plan
=======================

The plan was reviewed before any design work by reading it against the
specification and working failing cases by hand. Each finding below names the
case that fails, its severity, the fix that the design carries, and the bench
case or run that covers it. Rows, benches and figures are those of
``signoff/nerve_split.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write of '0' leaves its bitlines at 0 V, and the read of the next
       address opens NA onto them, writing '0' into a stored '1'.
     - fatal
     - The write word line is a self-timed pulse in the second half, and
       precharge runs whenever no word line is open.
     - disturb bench, cycles W(5) R(6), W(7) R(8) and W(15) R(0); rows
       unselected_flips and adjacent_reads at every corner, 0 C and 85 C.
       The self-test run (selftest_typical) is not built yet.
   * - R2
     - First-half lines gated by the raw clock open on the previous address
       while the address registers and predecoders settle.
     - fatal
     - WLEN comes from a dummy register slave stage and a dummy predecoder
       gate, and every predecoder output stays low until its enable.
     - disturb bench, W(2) W(3) with row 2 holding '0', and R(9) R(10),
       R(12) R(13), R(4) R(11) with the first row holding '0'; rows
       unselected_flips and adjacent_reads.
   * - R3
     - A bare half bitline falls too fast for a replica-timed StrongARM: the
       lower input drops below the input pair's threshold at the slow corner,
       and the read window shrinks below the replica's delay at the fast one.
     - fatal at slow
     - Each half bitline and the replica bitline carry a 24 fF cap_cmim.
     - bitline bench over 24 mismatch samples at every corner (rows
       bitline_read0 and bitline_read1, with low_input_mv printed beside
       them); pattern rows.
   * - R4
     - One decoupling capacitor on VREF, recharged through the ladder, misses
       one-cycle settling at the slow corner and droops 37 mV on a read.
     - serious
     - Each tap has its own cap_cmim reservoir, so a code change only shares
       the charge of the VREF node, and a read draws from the reservoir.
     - vref bench at every corner over all twelve code steps (row
       vref_settling), with droop_mv held by the project row vref_droop.
   * - R5
     - The self-test at about 10 s a cycle reaches the per-run time-out, and
       the rows add up beyond the CI budget.
     - serious
     - The cost of a whole-macro cycle is measured and recorded in the
       README, whole-macro benches set their minutes to twice their
       measured run, and array states are set with .ic where the write is
       not under test.
     - README record of the measured cost per cycle and the CI wall time.
   * - R6
     - The fast corner runs only at 85 C, so the fastest case (ff, 1.32 V,
       0 C) never runs a functional sequence.
     - minor
     - The disturb rows run at 0 C and 85 C at every corner.
     - rows unselected_flips, reference_flips and adjacent_reads.
   * - R7
     - The cell leaks over its budget at ff and 85 C from precharged lines.
     - serious
     - The budget is 6 nA a bit with reference and replica cells counted
       against the 128 data bits. In this kit a longer NMOS leaks more, so
       gate length is not used as a lever.
     - leakage bench at the fast corner (row standby_leakage).

2. Findings on the design
========================

A second reading of the plan found the cases below. Each held for the plan
as written, and each is covered by a bench case of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a long standby the floating bitlines leak towards 0 V, and the
       first read opens its word line on them, which is the write-'0'
       condition for a stored '1'.
     - fatal
     - Precharge stays on whenever no word line is open, standby included,
       and BLR is held at VDD, so no line floats in standby.
     - disturb bench, whose first cycle reads a '1' word with every bitline
       set to 0 V by .ic (first_read_errors, counted in adjacent_reads and
       unselected_flips).
   * - S2
     - Precharge restarted by SAE equalises the bitlines before the sense
       amplifier has resolved, so a sample whose offset opposes the
       differential can latch the wrong value.
     - serious
     - SAE closes the word lines through the SEEN latch, and precharge waits
       for SEEN delayed by five gates, longer than the latch takes to
       resolve at the slow corner.
     - bitline bench, project row bitline_latched: every mismatch sample
       must latch the right output.
   * - S3
     - Swapped or stuck margin-code switches leave every settling time
       unchanged, and no bench reads at another code.
     - serious
     - The vref bench checks that the settled levels rise in the order 10,
       00, 01, 11 and that each lies on its intended tap.
     - project rows vref_order (order_step_mv) and vref_taps
       (tap_error_mv). In a hand run at typical of a copy with the PMOS of
       the code 01 and 10 switches exchanged, vref_settling still passed
       (10.0 ns) while order_step_mv was -45.6 mV and tap_error_mv 91.6 mV.
   * - S4
     - Taking the weaker write phase in each sample before the statistic
       hides a phase whose own mean minus 3 sigma misses 150 mV.
     - serious
     - The cell bench prints both phases as well as their minimum.
     - project rows wm_reset and wm_write, on the same 40 samples and 3-sigma
       statistic as write_margin.
