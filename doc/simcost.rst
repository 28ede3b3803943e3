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
