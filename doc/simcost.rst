.. ---------------------------------------------------------------------------
.. doc/simcost.rst  simulation cost of the macro benches
.. ---------------------------------------------------------------------------

====================================
Simulation cost of the macro benches
====================================

1. What a cycle costs
=====================

The whole-macro benches (pattern, disturb, access and supply) simulate the
schematic of ``ns_macro``: 2,054 sg13_lv MOSFETs on the kit's PSP 103 OSDI
model, in 7,246 circuit equations. Every Newton iteration evaluates every
device, so the cost of a run follows its count of Newton iterations, and
loading the matrix takes 92 % of the transient time (factoring 4 %, solving
1 %). Parsing and the operating point add about 20 CPU s to each run, which
is 393 iterations of dynamic gmin stepping after a failed direct attempt.

The figures below come from a hand run of eight pattern cycles (four writes
of the checkerboard to addresses 0 to 3, then four reads) at typical, with
the header that ``signoff sim`` writes and ``rusage all``. With gear
integration at reltol 1e-4 one cycle took:

==========================  =========
Quantity                    Per cycle
==========================  =========
Accepted time points        321
Rejected time points        129
Newton iterations           1,763
Iterations per time point   3.9
Transient CPU time          23.0 s
==========================  =========

No time point failed Newton (the counts do not change with itl4 = 40), so
every rejected point is a truncation-error rejection, and the rejected points
take 29 % of the iterations. Inside a cycle, 152 accepted points lie in the
4 ns after the rising clock edge (decode, word line, sensing, output latch),
136 in the 4.5 ns from the falling edge, where the inputs change and a write
pulse ends, and 30 in the rest of the cycle, where the step is held at the
0.5 ns maximum. While the macro switches the step is 10 ps to 20 ps. The
four breakpoints a cycle (the two clock edges and the input edges, which
coincide with the falling clock edge) each start with a step of 0.2 ps to
1.6 ps and a first-order step, worth about four extra points each.

The step is set by the truncation error of the MOSFET terminal charges.
These are all below chgtol, so their tolerance is trtol x reltol x chgtol
(7e-18 C), and loosening the tolerance of the larger capacitor charges alone
(trtol = 14 with chgtol = 5e-15) removed only 2 % of the iterations.

2. Attempts
===========

Each attempt below ran the same eight-cycle piece of the pattern deck by
hand at typical, on the schematic column and the first-cut cell, with the
header that ``signoff sim`` writes and only the settings named changed.
The CPU time includes about 20 s of parsing and operating point, so a
cycle costs about an eighth of the rest.

===============================================  =========  ===========
Settings (against gear, reltol 1e-4, trtol 7)    CPU (s)    s a cycle
===============================================  =========  ===========
none (reference)                                 206.8      23.4
abstol 1e-10                                     200.7      22.6
itl4 40                                          205.7      23.2
maxord 3                                         216.0      24.5
vntol 1e-5                                       181.1      20.1
trtol 14                                         165.5      18.2
reltol 2e-4, trtol 3.5                           221.9      25.2
reltol 5e-4, trtol 1.4                           226.4      25.8
trtol 14, chgtol 5e-15                           253.3      29.2
stimulus as smooth tanh edges                    283.4      32.9
stimulus from B-sources, no breakpoints          228.7      26.1
maximum step 5 ns                                226.7      25.8
trapezoidal                                      184.2      20.5
trapezoidal, vntol 1e-5                          191.6      21.5
trapezoidal, trtol 14                            134.7      14.3
trapezoidal, trtol 14, chgtol 5e-15              186.2      20.8
gear, reltol 1e-5 (convergence reference)        443.4      52.9
===============================================  =========  ===========

No attempt reached 12 s a cycle. The lowest, 14.3 s, loosens the
truncation tolerance by a factor of two, and was not taken further
because chgtol and reltol looser than the reference have already flipped
cells that no word line opened (``doc/design_failures.rst``, note 4).

The candidate taken further was trapezoidal integration with vntol 1e-5,
set in each macro bench's control block. Against the reference settings it
was run on the whole disturb, access, bitline (no mismatch) and supply
benches at every corner, on the first-cut cell with the schematic column.
The disturb counts were the same at every corner and both temperatures,
and no cell or reference node moved by more than 0.002 % of VDD at any
sample time. Newton iterations fell by 26 % to 29 % in every disturb run.
The access time moved by 0.31 % at most and the bitline differentials by
0.92 % at most. Its pattern runs at every corner and the convergence run of
the access bench at reltol 1e-5 were not finished, so the setting is not
adopted, and every bench still runs gear integration at reltol 1e-4.

3. The cycle on the extracted column
====================================

The column slice is now simulated after extraction (609 capacitors in each
of the eight columns) and the cell is resized. In the run of ``.ci/run``
recorded in the README, the pattern bench at typical took 119,233 Newton
iterations for 64 cycles (1,863 a cycle, against 1,763 on the schematic
column) and 2,081 s of wall time, with ten simulations sharing eight cores,
so a cycle costs at most 32.5 s there. The target of 12 CPU s a cycle is
not met.

4. Settings in use
==================

After CI reached its 7,200 s limit (``doc/design_failures.rst``, note 14),
the attempts were made again on the extracted column and the resized cell,
eight pattern cycles at typical by hand with ``rusage all``:

======================================  =======  ==========  ========
Options (reltol 1e-4, KLU)              CPU s    iterations  rejected
======================================  =======  ==========  ========
gear, trtol 7 (before)                  269      15,544      1,134
gear, trtol 14                          217      12,799      839
gear, trtol 20                          184      11,760      751
gear, abstol 1e-10                      280      15,523      1,144
gear, vntol 1e-5                        281      15,219      1,139
gear, itl4 30                           269      15,544      1,134
trap, trtol 7                           202      11,672      721
trap, trtol 14                          163      9,421       480
trap, trtol 20                          141      8,446       357
trap, trtol 28                          146      8,168       263
trap, reltol 2e-4                       153      9,210       467
======================================  =======  ==========  ========

Runs went four to seven side by side on the eight cores. The abstol and
vntol runs shared them with more processes than cores (their wall time was
a third above their CPU time), so their CPU times read high; their
iteration counts are the figure to compare. Model
evaluation took 216 s of the 269 s of the first row (transient load time),
the factor and solve 15 s, the operating point 23 s and parsing 10 s.

The convergence reference, the access bench at slow, 0 C, 1.08 V at reltol
1e-5, gave 3.0111 ns with trap and 3.0120 ns with gear. Against it, gear at
trtol 7 read 3.0296 ns, trap at trtol 14 3.0694 ns and trap at trtol 20
3.1008 ns. Whole pattern runs and the bitline differentials are in note 14
of ``doc/design_failures.rst``: trtol 20 stopped or misread the pattern
bench, trtol 14 read all 256 bits. Every bench of
``signoff/nerve_split.toml`` now takes trap at reltol 1e-4 and trtol 14,
which runs the whole-macro pattern bench at typical in 1,236 CPU s (19.3 s
a cycle, against 31.4 s before). The 12 s target is still not met.
``signoff/column.toml`` keeps gear at trtol 7: its one bench is short.

5. Read-path benches
====================

The benches added for the read path were timed before they joined CI, each
on the deck that ``signoff sim`` wrote for it at typical, with ngspice alone
under ``/usr/bin/time`` (one thread, other runs sharing the machine):

==================================  ==========  =====================================
Bench                               CPU s       Runs in CI
==================================  ==========  =====================================
offset (one mismatch sample)        12.5        none; the model bench runs the deck
sensetrip (``column.toml``)         17          one at typ, slow and fast
replicaload                         under 1     one a corner, AC only
==================================  ==========  =====================================

The offset bench first took 25.8 CPU s a sample, with the differential a
parameter changed by ``alterparam`` and ``reset``: every reset parsed and
expanded the netlist again (0.8 s of the 1.1 s a step). Altering the two
bitline sources instead keeps the parsed circuit. With that, a search of
nine steps inside +-128 mV to 0.5 mV, and the seven other sense amplifiers
on SAE replaced by their gate load, a sample takes 12.5 s. CI ran it 240
times (48 samples at five corners) until the offset rows came to read the
model bench's 52 samples a corner of the same deck (Section 7); no row
reads the offset bench now, so CI no longer runs it.

6. Cost of a CI run
===================

The table below gives the time of every run of ``signoff/nerve_split.toml``
in the ``.ci/run`` of commit 419223a on a clean clone with an empty HOME
(run C of the datasheet), summed by bench. A run's time is the span from
the first to the last file written in its folder
(``python3 -m nerve_split.simcost build/signoff/nerve_split
signoff/nerve_split.toml``). Each run is one thread and eight ran side by
side on eight cores, so the span is the run's CPU time, stretched by the
shared caches: the bitline bench took 50 s a run there against 36 s alone.

=============  ======  =========  ===========  =======================================
Bench          Runs    Time (s)   Longest (s)  Rows
=============  ======  =========  ===========  =======================================
bitline        264     13,523     63           bitline_read0 and 1, precharge_margin,
                                               bitline_latched, model_spread_*
pattern        8       9,119      1,203        pattern_typical, pattern, pattern_1v08,
                                               pattern_0v90
model          5       5,205      1,123        model_agreement, model_table,
                                               model_code_typ
disturb        10      5,107      535          unselected_flips, reference_flips,
                                               adjacent_reads
offset         240     3,931      24           offset_sigma0_CORNER, offset_sigma1_CORNER
selftest       1       2,943      2,943        selftest_typical
hold           10      1,658      201          hold_margin
access         10      906        96           access_time
cell           400     690        2            read_snm, write_margin, wm_*, the cell
                                               comparison rows
vref           5       270        55           vref_settling, vref_droop
vreftap        120     233        3            vref_order, vref_taps
rowdec         5       201        43           rowdec_wrong_lines
supply         1       193        193          supply_current
flow           1       85         85           flow_setup, flow_hold, flow_violations
logic          1       59         59           logic_bench, logic_reset
leakage        1       13         13           standby_leakage
replicaload    5       8          2            replica_load
all            1,087   44,143
=============  ======  =========  ===========  =======================================

Rows that share a bench share its runs. The bitline bench's 264 runs are
the 240 of the differential rows (five corners, 0 C and 85 C, 24 samples),
which precharge_margin, bitline_latched and the model spread rows of slow,
sf, fast and fs read as well, and 24 at typical and 27 C for the typical
model spread rows, whose table holds that temperature. signoff's spec
stage took 5,541 s. Its faults stage then took 888 s: the model bench at
typical for reference_na_half (886 s on one core while the other seven
stood idle), the row decoder at five corners for predecoder_drops_a2
(207 s) and the logic bench for march_wrong_direction (54 s).
``signoff/column.toml`` ran beside it and took about a minute.

Where a row reads only part of its bench's runs, its share is given in
the following table, from the same command.

==================================  ======  =========
Row                                 Runs    Time (s)
==================================  ======  =========
pattern (five corners)              5       5,811
pattern_1v08                        2       2,185
pattern_typical                     1       1,155
pattern_0v90                        1       1,122
model_code_typ                      1       1,033
model_spread_*_top and _bottom      24      1,170
model_spread_*_cold (slow, sf)      48      2,550
model_spread_*_hot (fast, fs)       48      2,454
offset_sigma0_CORNER and 1          48      694 to 859
each cell comparison row            80      136 to 139
==================================  ======  =========

A whole-macro cycle cost 17.8 s in this run (the pattern bench, 1,140 s
for 64 cycles on average), against the 12 s target.

7. The 45-minute budget
=======================

The review's run of ``.ci/run`` on commit d39344f took 5,607 s and
36,696 CPU s. The locked differential rows then ran at the corner's own
temperature; they now run at 0 C and 85 C at every corner, which adds 120
bitline runs. The attempts at the budget are listed below, with what each
saved.

================================  ============================================  ==============================
Attempt                           Measured                                      Result
================================  ============================================  ==============================
Bitline rows share their runs     360 runs with the earlier row conditions,     adopted
                                  264 now, so 96 fewer (about 4,800 s at 50 s
                                  a run)
Configurations side by side       column.toml's minute no longer adds to the    adopted
                                  wall time
noopiter at the operating point   101 iterations less a run, 20.5 s to 16.5 s   adopted, outputs bit for bit
                                  of parse and operating point on the macro,    the same (access and bitline
                                  0.5 s on the bitline bench                    at typ)
Hold bench by alter, 0.5 ns step  179 s to 108 s a run at fast, 0 C, about      adopted, the same margins at
                                  2,460 s to 1,391 s for ten runs               every corner
Device bypass                     no change in iterations (OSDI devices)        dropped
itl1 500, source or spice3 gmin   664 to 866 iterations against 363             dropped
20 fF wire load on every input    1,277 time points against 1,212 on the        dropped
                                  bitline bench
Offset measured once a corner     the offset rows read the model bench's 52     adopted, the same limits
                                  samples; the offset bench's 240 runs
                                  (4,996 s in the run of 0695684) leave CI
Model decks side by side          the model bench at typ alone: 202 s of wall   adopted, figures the same
                                  time on eight cores, against 1,274 s of the
                                  faults stage in the run of 0695684
Unit tests beside the sign-off    make test's 57 s share the cores              adopted
================================  ============================================  ==============================

The run of Section 6 took 6,482 s of wall time and passed. Its runs add up
to 45,290 s (44,143 s in the spec stage, 1,147 s of faults), so a machine
with two cores would need more than six hours for the same run, and CI
there would stop at its limit. The budget of 45 minutes (2,700 s) is out
of reach for now. The spec stage alone is
44,143 s of runs over eight cores, 92 minutes, and the faults stage adds
the model bench on one core. Two costs stood out. The in-place offset ran
twice, 240 samples in the offset bench and 52 a corner inside the model
bench (782 s of its 1,033 s at typical), and the model bench was the one
long run that waited for the spec stage.

The ``.ci/run`` of commit 0695684 on a clean clone, the same benches as the
run of Section 6, took 7,660 s here, on a machine that ran them 14 %
slower (50,276 s of runs, a spec stage of 6,326 s and a faults stage of
1,274 s), and the submission of the commit after it stopped at CI's
7,200 s limit on the landing runner (``doc/design_failures.rst``, note
19). The last three rows of the table end both costs. The ``.ci/run`` of
commit 49c21a2 on a clean clone with an empty HOME then passed in 5,236 s
of wall time (exit 0): ``signoff/nerve_split.toml`` SIGNOFF OPEN with all
55 rows met, the spec stage 5,024 s, the faults stage 191 s with the three
faults caught, and ``signoff/column.toml`` SIGNOFF PASS. Its runs add up to
39,903 s by ``nerve_split/simcost.py`` (bitline 12,881 s, pattern 10,011 s,
model 5,062 s, disturb 4,875 s, selftest 2,949 s, hold 1,492 s). The model
bench's figure there is the span of its runs, no longer its CPU time,
since its decks share whatever cores stand idle. The offset rows gave the
model bench's sigmas (fast 17.66 and 28.02 mV against 20.5 and 34.4 mV).

The 45-minute budget is still out of reach: the spec stage is about 40,000
s of runs over eight cores, 83 minutes, and a machine with two cores would
still need about five and a half hours. The macro cycle is at 17.8 s. What
is left is not a setting: the four whole-macro benches and the bitline
bench hold 72 % of the runs' time (the self-test, also a whole-macro run,
7 % more), and they need fewer or cheaper device evaluations.
