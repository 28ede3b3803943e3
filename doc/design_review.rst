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
     - Each half bitline and the replica bitline carry a 64 fF cap_cmim.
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
=========================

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
     - The settled levels must rise in the order 10, 00, 01, 11 and each
       lie on its intended tap; the vreftap bench reads them as the
       operating point of each code, with the code read back from the pins.
     - project rows vref_order (vreftap.order_step_mv) and vref_taps
       (vreftap.tap_error_mv). In a hand run at typical, on the transient
       vref bench that held these rows before, of a copy with the PMOS of
       the code 01 and 10 switches exchanged, vref_settling still passed
       (10.0 ns) while order_step_mv was -45.6 mV and tap_error_mv 91.6 mV.
   * - S4
     - Taking the weaker write phase in each sample before the statistic
       hides a phase whose own mean minus 3 sigma misses 150 mV.
     - serious
     - The cell bench prints both phases as well as their minimum.
     - project rows wm_reset and wm_write, on the same 40 samples and 3-sigma
       statistic as write_margin.

3. Findings on the first cut
============================

The first cut as it landed was read netlist by netlist, with short benches
and extra decks run in a copy, and the conventional cell was run by the cell
bench's method. Each finding below names the case that failed, its
severity, the fix that the design now carries and the bench, row or run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The vref bench drove the reference rows with a 1.5 um PMOS where the
       decoder has 2.5 um. On the decoder's driver at the fast corner one
       read dipped VREF by 23.1 mV and twelve reads at 50 MHz by 27.7 mV,
       against the project's 20 mV.
     - serious
     - The reference word-line driver is one subcircuit, ns_refdriver, that
       the decoder and the vref bench both instantiate. The bench drives
       twenty reads every 20 ns, alternating the two lines, at code 01, and
       the worst dip over the train is held. The ladder units grew to 4 by
       3 um (foot 3 um), the reservoirs to 40 um square, the tap switch
       PMOS to 40 um, and the driver PMOS was cut to 1.25 um, because its
       peak current sets most of the dip (doc/vref.rst).
     - row vref_droop at every corner: 14.5 mV worst (fast), from the CI
       run of the README; vref_taps and vref_order over 24 samples at
       every corner
   * - F2
     - The disturb bench set the bitlines to 0 V by .ic, released at t = 0,
       and precharge restored them long before the first word line opened,
       so the first read passed whatever the standby scheme did.
     - serious
     - The bench holds every bitline at 0 V with a kit NMOS (4 um, gate
       through 1 kOhm) until the first rising edge, which is the last moment
       a standby that let the bitlines float could hand them over; the
       design's precharge then has only the edge-to-word-line delay to
       restore them. The post script fails unless each of the 16 bitlines
       is below 0.1 V at that edge, and prints the lowest bitline as the
       first word line crosses half the supply (first_read_bitline_mv).
       The check is made at the edge and not as the word line opens,
       because a bitline below 0.1 V under an open word line is a write of
       '0' through the very path that writes, which no cell of this kind
       survives.
     - disturb bench, first_read_errors and the rows unselected_flips and
       adjacent_reads at every corner, 0 C and 85 C, all met in the CI run
       of the README; the lowest bitline as the word line opened was
       789 mV at slow, 0 C and 947 mV at fast, 0 C (signoff sim
       signoff/nerve_split.toml disturb --corner slow,fast --at temp=0)
   * - F3
     - The disturb bench raised address bits only and never read the word
       just written, with or without an idle cycle between.
     - serious
     - Added W(8) W(7) and R(8) R(7), where A3 falls and the rest rise, with
       row 8 holding '0'; W(15) W(0) and R(15) R(0), where all four bits
       fall, with row 15 holding '0'; W(12) R(12); and W(3), idle, R(3).
     - rows unselected_flips, reference_flips and adjacent_reads at every
       corner, 0 C and 85 C, all 0 in the CI run of the README
   * - F4
     - Precharge restarted as the word line closed: in the bitline bench on
       the first cut, PCHB fell through 90 % of the supply 81 ps before the
       word line fell through 10 % at typical, 37 ps at the fast corner cold
       and 172 ps at the slow corner.
     - serious
     - The decoder drives a dummy row (its own predecoder pair fed by WLED,
       a quarter-size copy of WLE's driver, a row driver and eight access
       gates), and precharge waits for it through a low-trip inverter and
       three more stages, joined at a NOR so the edge that ends precharge
       at the start of a read passes the same gates as before. The
       bitline bench now also writes, and measures the margin from the
       word line at 10 % to PCHB at 90 % in every read and write.
     - project row precharge_margin, at least 100 ps in each of 24 samples
       at the slow corner and the fast corner at 0 C; without mismatch on
       the extracted column 337 ps at slow, 132 ps at fast and 0 C, 196 ps
       at typ and 0 C (signoff sim signoff/nerve_split.toml bitline
       --corner typ,slow,fast --samples 0 --at temp=0)
   * - F5
     - The replica bitline carried a 3.5 fF wire estimate that would not
       follow the drawn column.
     - serious once drawn
     - The replica's wire load is the extracted wiring of a half bitline,
       9.8 fF (BLT and BLB alike, from signoff extract signoff/column.toml
       ns_column, doc/layout.rst), its load capacitor takes the column's
       shape (3.14 by 13.4 um), and it carries the equaliser's junction.
     - bitline rows on the extracted column at every corner over 24
       samples, and bitline_latched
   * - F6
     - The plan asked for a rule script of the project's own for LU.b and
       the wide-metal spacing, which copies a check that signoff makes.
     - plan error
     - No rule script is written. signoff's drc runs the kit's decks, which
       hold LU.a, LU.b and the wide-metal rules, and the pending row
       rule_script says so.
     - drc of signoff/column.toml on ns_cell, ns_conv6t and ns_column
   * - F7
     - The asymmetric cell was weaker than the iso-area conventional cell:
       read SNM 115.1 mV against 139.2 mV and write margin 183.8 mV against
       197.2 mV, mean less three sigma.
     - serious
     - The cell bench runs the conventional cell on the same samples and
       prints its figures, per-corner stretch rows and goals compare the
       two, and the cell was resized within the width sum over 23 trials
       with mismatch (doc/cell.rst, Section 5). Both ratios at 1 proved out
       of reach. The sizing kept reaches 0.968 in read SNM (146.7 against
       151.5 mV at fs) and 0.956 in write margin (182.2 against 190.6 mV
       at sf), from 0.760 and 0.970.
     - stretch rows rsnm_CORNER, conv_rsnm_CORNER, wm_CORNER and
       conv_wm_CORNER with the goals rsnm_lead_CORNER_mv and
       wm_lead_CORNER_mv; the nine unmet goals stay in signoff/pending
       with their figures
   * - L1
     - The ladder draws 14 uA at typical and 26 uA at the fast corner in
       standby, far above the array's share, and no document said so.
     - minor
     - doc/vref.rst states the ladder's standby current; the datasheet will
       state the macro's standby current with the ladder's share.
     - doc/vref.rst; the datasheet is pending
   * - L2
     - R3 of this table quoted a 24 fF load where the netlist has 64 fF,
       and the plan claimed one mismatch sample for both read SNM and write
       margin.
     - minor
     - R3 now quotes 64 fF, and doc/cell.rst says that the butterfly and
       the swept cell are separate instances with their own draws.
     - reading of R3 and doc/cell.rst, Section 3

4. Findings on the complete macro
=================================

The complete macro was reviewed by running held-out sequences and a second
mismatch draw on the extracted column and by reading the layout script, the
model and its block runs. The findings on the read path, the self-test
and the fresh clone are listed below, each with the run or test that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - OUTT and OUTB crossed on two Metal2 tracks at different distances
       from the SAE and PCHB via stack (0.484 against 0.281 fF to SAE), so
       the extracted amplifier tripped 27 mV (read '0' common mode) to
       58 mV (read '1') off zero at typical, against read '1' on BLT.
     - serious
     - Each output taps track A in its own half and reaches the other
       half's latch gate on track B, so both see the same tracks; the
       lines cross once, beside the axis, where the remaining coupling of
       the turn balances (doc/layout.rst, Section 3). Trip point -0.25 mV
       at typical in place.
     - rows sense_trip_up and sense_trip_down of signoff/column.toml
       (3 mV either way at typ, slow and fast, sense trip bench); the
       column bench at strobe 0.10n reads read '1' with 20.0 mV in both
       halves right (doc/offset.rst, Section 2)
   * - G2
     - In place the first amplifier's offset sigma was 24.1 mV at the read
       '0' common mode and 45.5 mV at the read '1' common mode (16 samples,
       typical, extracted), with samples beyond 90 mV; the model's offset
       came from schematic copies on ideal sources.
     - serious
     - The offset is measured in place by benches/offset.sp, and the latch,
       which dominates at the read '1' common mode, was resized to 0.8/0.3
       and 0.6/0.3 um after eight recorded attempts (doc/offset.rst,
       Section 3). Sigma 10.3 to 16.6 mV for read '0' and 13.9 to 25.2 mV
       for read '1' over the corners in the CI run of commit 1a726c7, at
       least 7.4 times below the worst differential of the same read.
     - rows offset_sigma0_CORNER and offset_sigma1_CORNER, the model
       bench's 52 samples at every corner; the 200-sample campaign at fast
       and fs
       (make offset-campaign, doc/offset.rst, Section 5)
   * - G3
     - The strobe deck already carries a read's dip of VREF in t_ref, and
       the model took a typed-in 15 mV off every read '1' again. Counted
       once, the model chose code 10 at typical, and the margins of codes 00
       and 10 differed by less than the sampling error of 16 copies.
     - serious
     - The typed-in droop is gone: the reference line's simulated waveform
       alone sets the reference charge. The offset's mean and sigma at each
       read's common mode come from 52 samples of the in-place offset bench
       at the run's corner, and the cell-current spreads from 52 cells, so
       each sigma is known to 10 %. The model places the code again
       (doc/model.rst, Section 4).
     - model bench at every corner (figures offset0_mv, offset_sigma0_mv
       and the margins of every code); row model_code_typ; fault
       reference_na_half, which halves NA in the drawn reference cell
       and its schematic
   * - G4
     - The agreement figure compared the smaller model differential with
       the smaller transistor one at code 00 only, so an error in one half
       hid behind the other, and no spread was compared with the
       transistors.
     - serious
     - model.bl_diff_error_pct is the largest error over the four paired
       reads (each half, read '0' and '1') at code 00 and at code 11. The
       bitline bench prints each read's differential over the model's
       spread of it from the committed table of its corner, so the sigma
       over its 24 samples is the ratio of the two spreads.
     - row model_agreement read by read; rows model_spread_read0_top,
       model_spread_read1_top, model_spread_read0_bottom and
       model_spread_read1_bottom (0.55 to 1.5 at every corner)
   * - G5
     - The functional mode read a committed table that nothing compared
       with the runs, drew a failing bit afresh on every read, and no test
       caught a doubled sigma, a doubled strobe delay, swapped bitline
       capacitances or a flipped sign of the per-code shift.
     - moderate
     - One committed table a corner (make model-params), which the
       functional mode reads and the model bench compares with its own
       fit; weak bits drawn once per instance from a fixed seed. Known-
       answer tests of the fit on synthetic block runs, and planted
       mutants of the fit that the tests must catch.
     - row model_table (10 %); tests/test_model.py and
       tests/test_model_mutants.py
   * - G6
     - The controller wrote and expected only 00 and FF, so 112 of the 224
       coupling faults between two bits of one word and all 14 shorts
       between neighbouring bits passed; an AND short between bits 0 and
       1 gave PASS.
     - serious
     - March C- runs once for each of the backgrounds 00, 55, 33 and 0F,
       each with its inverse, and FAIL_ADDR keeps the first failing
       address of the whole run. The parameter BACKGROUNDS sets how many
       run; the transistor run keeps one (00 and FF) to stay within CI's
       time (doc/selftest.rst, Sections 1 and 2).
     - row logic_bench: the cocotb groups word_coupling (224 forcing and 56
       inverting couplings over all 16 addresses) and word_bridges (all 14
       shorts at 14 addresses), each expecting FAIL at its address, and
       one_background, which shows the same faults escaping with
       BACKGROUNDS = 1
   * - G7
     - The compare was ``q != expected``, so an X or Z on any bit of Q made
       the mismatch unknown and the run gave PASS.
     - moderate
     - The compare is a case inequality (``!==``), so an unknown bit is a
       mismatch in simulation. Synthesis maps it to an ordinary
       inequality, which the routed controller keeps.
     - row logic_bench: the cocotb group unknown_reads (one bit X, all bits
       X, one bit Z, at several addresses and elements, each expecting
       FAIL at its address); on a copy with ``!=`` the bench counted those
       10 cases as misses
   * - G8
     - The reset test never raised START, so a register that drives the
       macro could start unknown without an unknown output, and no failing
       run had touched the transistors.
     - moderate
     - The reset test raises START after its idle cycles and checks all 20
       output bits twice a cycle until PASS and for two cycles after.
       FAIL_ADDR is bridged out of d_cosim and printed by the self-test
       bench. ``make selftest-weakcell`` plants a cell that cannot hold a
       '1' at word 1, bit 5 in a copy of the bench.
     - row logic_reset; on copies without the reset of test_ce, test_we,
       test_a or test_d the reset test counted 1, 1, 4 and 8 unknown
       outputs (doc/selftest.rst, Section 4); the weak-cell run ended in
       FAIL with FAIL_ADDR 1 after 165 cycles, as March C- predicts
       (doc/selftest.rst, Section 7)
   * - G9
     - On a fresh clone with an empty HOME ``make test`` and ``make
       layout`` stopped for want of pytest and gdstk, and ``make pattern``
       needed the layout first.
     - moderate
     - The Makefile makes build/venv from requirements.txt on first use
       and runs every target in it, ``make pattern`` and ``make signoff``
       depend on the layout, and .ci/run calls the same ``make venv`` and
       ``make test``.
     - a clean clone with an empty HOME: ``make test`` 49 s (443 tests),
       ``make pattern`` 19.6 minutes with 256 bits at 1.2 V, 1.08 V and
       0.9 V (README, Running)
   * - D1
     - The datasheet gave the supply current without its data, and no wait
       from power-up to the first read.
     - moderate
     - Section 5 names words 5A and A5; Section 4.1 gives the wait.
     - power-up run, datasheet Section 4.1

Three lesser points of the same review are closed as follows. The flow
script prints the lower of its own setup and hold slack and the flow
report's, and fails when the two differ by more than 20 ps
(tests/test_run_flow.py; 0.0907 ns against its own 0.0973 ns in the CI run
of 419223a). The time step that stopped the pattern bench at sf and 0.85 V
is explained in ``doc/design_failures.rst``, note 18, and the pattern bench
runs to its end at 0.9 V at every corner with the settings in use. CI's
wall time is measured by bench and row in ``doc/simcost.rst``, Sections 6
and 7, where the 45-minute budget is recorded as not met (6,482 s).
