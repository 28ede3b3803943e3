.. ---------------------------------------------------------------------------
.. doc/design_failures.rst  failures met during design, causes and fixes
.. ---------------------------------------------------------------------------

=========================
nerve-split design notes
=========================

Each note below is a failure seen in simulation while the first cut was
built, with its cause and the fix that the design now carries. Failures of
the cell and of the reference supply are kept in their own notes
(``doc/cell.rst`` and ``doc/vref.rst``).

1. Precharge on during the write pulse
======================================

Seen in a hand run of one column with the whole control at typical: a '0'
write pulled BLT only to 0.55 V, and the cell kept its '1'. The gate that
turns precharge off for the write took its third input from a tap of the
pulse-width chain with the same polarity as the pulse end, so precharge never
turned off. The input now comes from a tap of the opposite polarity.

2. Reference and replica rows opened before the data row
=========================================================

Seen in the same run: the reference word line rose 250 ps and the replica
word line 150 ps before the data word line, because their paths skipped the
predecoder. The differential at SAE was 80 mV to 90 mV at typical. REFE and
the replica word line now pass as many gates as the data path, and the
differential rose to 247 mV.

3. Precharge restarted under an open word line
==============================================

Seen in the column run after the row decoder's word-line driver was sized:
the word line fell 0.35 ns after the write pulse ended, and precharge
restarted before it had closed. A freshly written '0' rose to 0.08 V before
it recovered. Precharge now waits six more gates after the pulse, about
0.6 ns at typical.

4. Cells flipped by the integration, not by the circuit
=======================================================

Seen three times. In the column run with trapezoidal integration at reltol 1e-3,
ngspice took one 0.42 ns step across the end of the write pulse, and a cell
holding '1' came out of it at '0'. In the whole macro at typical and 85 C
with gear integration at reltol 1e-3, all eight cells of row 4 flipped in
the second half of a write to row 2, while neither of row 4's word lines
rose above 16 mV. The same four cycles at reltol 1e-4 kept every cell.

A third case came from an attempt to shorten the runs with chgtol = 1e-13,
which loosens the step control on small charges such as a cell's nodes. In
the pattern bench at typical, two cells on a bitline that a write pulled to
0 V flipped from '1' to '0' while their word lines stayed at -10 mV, and the
disturb bench lost whole rows at fast, 0 C and at sf, 85 C. Every run then
took gear integration at reltol 1e-4 with the default chgtol, and the KLU
solver (note 14 moved to trapezoidal steps at the same reltol). Against the default solver, KLU moved the differentials of the
bitline bench by 0.3 mV at most and the access time by less than 1 ps, both
at typical.

5. No operating point at the slow corner
========================================

The bitline bench at the slow corner stopped when gmin stepping, source
stepping and the transient operating point all failed, with NaN on every
node. The timing block alone failed the same way, and passed once the read
loop (SAE, SEEN, the replica word line and the replica bitline) and the
dummy register had starting guesses. The generated array files now give
every register, latch and node of that loop a .nodeset, and the simulator
option rshunt = 1e12 (1 pA at 1 V on every node) lets source stepping
finish.

6. Bitline too fast for the replica timing
==========================================

With the final cell sizes a cell sinks about 90 uA at typical, and with a
24 fF load capacitor the data bitline fell 2.5 mV/ps. SAE fired with the
lower sense input at 0.54 V at typical (bitline bench, typ). Each half
bitline and the replica bitline now carry 64 fF, the replica discharges
through three cells instead of two, and the first gate of the SAE chain
trips high (0.9 um PMOS over 0.15 um NMOS), so SAE fires earlier in the
swing. In the bitline bench without mismatch the lower input at SAE is then
0.74 V at slow, 0.85 V at typical and 0.95 V at fast, and the smaller
differential 131 mV (fast, read '0').

7. A flip in one dc sweep moved another cell's figure
======================================================

Seen when the conventional cell first joined the cell bench, its write
sweep on the same dc analysis as the asymmetric cell's. The slow corner's
wm_reset_mv read 283.6 mV instead of 252.7 mV. Swapping the conventional
cell's bitlines under an open word line in a single step of the sweep made
Newton fail, ngspice fell back to dynamic gmin stepping for the whole
circuit, and the solution it returned had flipped the asymmetric cell
early. Each write sweep now has its own dc analysis, the conventional
cell's bitlines are swapped over a 0.2 V gap with the word line closed, and
the asymmetric cell's figures equal those of the bench without the
conventional cell (252.65 mV at slow on the first-cut sizes, from a hand run of the deck as it was before the change).

8. The dummy row slowed the word lines
======================================

Seen in the bitline bench at typical, 0 C: with the precharge dummy row's
two predecoders hanging on WLE, the data word line rose 12 ps later while
SAE, timed by the replica, did not move, and the read '0' differential fell
from 148 mV to 118 mV (136 mV after WLE's driver was widened by a quarter).
The dummy row now has its own enable, WLED, from a quarter-size copy of
WLE's driver, so WLE carries the same eight predecoders as before.

9. Inner nets of the extracted column
=====================================

Seen on the first runs of the macro benches after the column's layout key
was set: ngspice refused every .ic line on a cell's node, such as
v(xdut.xcol0.xc3.q), and the runs were void. The extracted column is flat,
so a cell's Q inside it is xc3_q, and signoff rewrites only paths that start
at the column instance of the deck itself. The stimulus generator now
writes the flat names (v(xdut.xcol0.xc3_q)), which serve only the extracted
column, as every macro bench now simulates.

10. Icarus stepped back in time
===============================

Seen on the first run of the self-test bench: ngspice stopped at 85.5 ns
with "time reversal in Icarus Shim VPI". The d_cosim model advances Icarus
with every analog step and can't take a step back, and with the
controller's output delay at 10 ps an analog step rejected just after an
output event fell behind the time Icarus had reached. The controller now
takes 100 ps and the clock bridge the rest of the 0.5 ns launch delay, and
the whole March C- ran without a reversal.

11. XSPICE devices halved the time step
=======================================

Seen on the same bench: the first 200 ns (ten cycles) cost 398 CPU s,
against about 23 s a cycle for the pattern bench. ngspice lowers the
truncation tolerance trtol to 1 whenever an XSPICE device is present. The
deck sets ``xtrtol`` to 7, the default that every other bench uses, and the
first 300 ns then took 247 CPU s.

12. The model assumed one reference charge time
===============================================

Seen when the taps were moved: the first model kept the reference cell's
charge time the same for every margin code and placed the balanced tap two
units lower. The strobe run showed that the reference line rises more
slowly at a lower VREF, because its driver sources from VREF, so the time
is now measured for each code, and the balance came out one unit lower
(unit 17), which the transistors confirm (``doc/model.rst``, Section 4).

13. A balanced tap latched a wrong read
=======================================

Seen in the CI run of commit 09ff50b: with the reference taps one unit
lower (15, 17, 19, 21 of 30), where the read-failure model balances read '0'
and read '1' at typical, mismatch sample 1 of the bitline bench latched a
wrong read '1' in the top half at the sf and fs corners, with 157 mV and
172 mV at SAE. A probe of the sense outputs at sf showed the latch
resolving the wrong way with 153 mV at its inputs as SAE passed 0.35 V, so
that sample's offset exceeds 150 mV. The taps went back to 16, 18, 20 and
22, where the same sample resolves with 169 mV and every sample of the
earlier CI run latched right. The model's Gaussian offset of 24.7 mV does
not reach that tail (``doc/model.rst``, Section 4).

14. CI over its time limit
==========================

Seen when commit 3e1ba9a was submitted: CI stopped at its 7,200 s limit,
and the clean-clone run of 09ff50b had taken 9,386 s on eight cores. signoff
starts runs in the order of the locked rows, so the self-test (79 minutes
of one core) waits until the pattern, disturb, access, bitline, cell,
supply, vref and model runs have all started, about 4,400 s in. The cause is
the cost of the whole macro: 2,159 PSP transistors at about 14 ms of model
evaluation a Newton iteration, 92 % of the CPU time, and gear steps at
trtol 7 of which 29 % were rejected.

Two fixes. The rows vref_order and vref_taps read operating points
(``benches/vreftap.sp``, ``doc/vref.rst``) in place of 120 transient runs
of about 70 s. And the integration was chosen by measurement. Eight cycles
of the pattern deck at typical (rusage, one core each, run side by side):

======================================  =======  ==========  ========
Options (reltol 1e-4, KLU)              CPU s    iterations  rejected
======================================  =======  ==========  ========
gear, trtol 7 (before)                  269      15,544      1,134
gear, trtol 14                          217      12,799      839
gear, trtol 20                          184      11,760      751
trap, trtol 7                           202      11,672      721
trap, trtol 14                          163      9,421       480
trap, trtol 20                          141      8,446       357
trap, trtol 28                          146      8,168       263
======================================  =======  ==========  ========

abstol 1e-10, vntol 1e-5 and itl4 30 changed neither the iterations nor the
rejections. Access time at slow, 0 C, 1.08 V (``signoff sim ... access
--corner slow`` on copies of the configuration; the reltol 1e-5 runs were
finished by hand in their run folders and read by nerve_split/access.py):

======================================  ==========
Options                                 tcq0_ns
======================================  ==========
trap, reltol 1e-5 (reference)           3.0111
gear, reltol 1e-5 (reference)           3.0120
gear, trtol 7                           3.0296
gear, trtol 14                          3.0497
trap, trtol 14                          3.0694
trap, trtol 20                          3.1008
======================================  ==========

Every looser setting reads the delay long. On the bitline bench at sf
over 24 samples, trap at trtol 14 moved diff0_mv and diff1_mv from gear at
trtol 7 by -2.0 to +2.6 mV and the precharge margin by -7.7 to +14.9 ps;
trtol 20 moved them by -2.7 to +4.3 mV.

The first CI attempt took trtol 20 on the pattern, disturb and selftest
benches, whose figures are bits. Its pattern run at typical stopped at
876.6 ns with "Timestep too small ... trouble with node clk", and a hand
run of the same deck stopped at the same point after 44,385 iterations.
Whole pattern runs at typical by hand (64 cycles, one core each, seven side
by side) then gave:

======================================  =======  ============
Options (reltol 1e-4, KLU)              CPU s    correct bits
======================================  =======  ============
gear, trtol 7 (CI run of 09ff50b)       2,010    256
gear, trtol 28                          1,345    256
trap, trtol 10                          1,356    256
trap, trtol 14                          1,236    256
trap, trtol 14, xmu 0.4                 1,239    256
trap, trtol 20, xmu 0.4                 1,131    252
trap, trtol 20                          797      stopped at 876.6 ns
======================================  =======  ============

With xmu 0.4 at trtol 20 the first read of the inverse pattern (address 0,
984 ns) returned '1' on the four bits that hold '0'. Every run now takes
trap at trtol 14 ([spice] options, and xtrtol 14 in the selftest deck),
1.9 % on the access time. The self-test stops 80 ns sooner, four cycles
after its result. Note 4 still holds: reltol stays at 1e-4 and chgtol at
its default.

The CI run of commit ea23103 with these settings passed in 5,084 s: every
row met, 256 bits at every pattern corner, no flip or misread in the
disturb runs, and the self-test passed after 165 cycles and 2,435 CPU s,
starting 2,470 s in.

15. Sense amplifier with a built-in offset
==========================================

The drawn column's cross-coupling ran OUTT and OUTB on two straight Metal2
tracks at different distances from the SAE and PCHB via stack, so OUTT
carried 0.484 fF to SAE and 0.206 fF to PCHB where OUTB carried 0.281 fF
and 0.028 fF. The schematic tripped at 0 mV, the extracted column at
+27.4 mV and +58.3 mV (read '0' and read '1' common mode, offset bench,
typical), always against read '1' on BLT, and no row saw it because the
column bench's fixed strobe left 76 mV or more. Balancing the couplings in
a copy of the netlist showed that SAE's kick alone set the offset. The
outputs now swap tracks at one crossing, whose place was chosen on the
extracted column (doc/layout.rst, Section 3), and the sense trip bench of
``signoff/column.toml`` holds the trip point to 3 mV.

16. Sense amplifier offset in place
===================================

The model's offset came from sixteen schematic amplifiers on ideal sources
(24.7 mV rms), and in place the first sizing gave 24.1 mV and 45.5 mV
sigma at the read '0' and read '1' common modes. Threshold shifts showed the
latch NMOS, at 0.6/0.13 um, dominating at the high common mode of a read
'1'. Eight sizings were tried (doc/offset.rst, Section 3), and the latch
grew to 0.8/0.3 um (NMOS) and 0.6/0.3 um (PMOS), which brought the sigmas
to 10.3 to 16.6 mV and 13.9 to 25.2 mV over the corners (CI run of commit
1a726c7), at least 7.4 times below the worst differential of the same read
at each corner.

17. Precharge margin under the extracted column loads
=====================================================

When the bitline bench took the extracted wiring of the seven other
columns (``benches/columnloads.sp``), the precharge margin at fast, 0 C,
fell to 98.9 ps in mismatch sample 16, below its 100 ps row, because the
dummy row still carried a 5 fF wire estimate where a real word line now
carries about 12.3 fF, so DWL closed before the word lines. The dummy row's
wire is now eight columns of the extracted row wiring (12.3 fF), and the
CI run of commit 1a726c7 gave 120.7 ps there.

18. Time step too small on the clock pin
========================================

The pattern bench at sf and 0.85 V stopped at 1.269 us with "Timestep too
small ... trouble with node clk" on the macro of commit 753c583 (trap at
trtol 14). A run of the same deck by hand with CLK and the first clock
inverter's output saved shows the cause. CLK is the bench's 1 kOhm source
resistor into the gate of XCK1 in ``ns_timing`` (about 2 fF), a pole near
2 ps, while the steps are 20 ps to 500 ps. Trapezoidal integration does
not damp a pole that is far faster than the step, so CLK and CK1 swapped
sign from one step to the next by 0.1 mV for the whole run, and when SAE
fired at 1.2686 us, 3.6 ns after the clock edge, the step was cut on
that ringing until it fell to 6e-22 s. trtol 20 had stopped the pattern
bench at typical on the same node (note 14).

The ringing is still there on the present macro, at 0.08 mV in the
bitline bench at typical, but it no longer stops a run. The pattern bench
at sf and 0.85 V on the present macro ran to the end and read 180 of 256
bits, below the macro's working supply, and at 0.9 V it read all 256 bits
at slow, sf, fs and fast without a stop (``signoff sim ... pattern --corner
slow,sf,fs,fast --at vdd=0.9``, 1,051 CPU s a run at most), as at typical
in the pattern_0v90 row. The settings stay trap at reltol 1e-4 and trtol
14. Damping the trapezoidal steps (xmu below 0.5) or a wire load on the
clock pin would end the ringing, but each moves every figure, and xmu 0.4
at trtol 20 misread four bits (note 14).

19. CI past its time limit on the landing runner
================================================

The submission of commit 5362a21, which changed documents only, stopped at
CI's 7,200 s limit on the landing runner. The same ``.ci/run`` on a clean
clone of commit 0695684 took 7,660 s here: a spec stage of 6,326 s with
every core busy (50,276 s of runs by ``nerve_split/simcost.py``, 14 % more
than the same benches in the run of 419223a), then a faults stage of
1,274 s, nearly all of it the model bench at typical on one core for the
fault reference_na_half. Two costs had no reason to be there. The in-place
offset ran twice in CI, 240 runs of the offset bench (4,996 s) and 52
samples inside each of the five model runs, and the one fault that reruns
the model bench waited for the spec stage and then ran the bench's decks
one after another while seven cores stood idle.

The offset rows now read the model bench's sigma over its 52 samples a
corner, the same deck with the same limits (``doc/offset.rst``, Section 4),
so CI no longer runs the offset bench. The model bench runs its decks side
by side once its read currents are known, starting a deck only on an idle
core: alone on eight cores it took 202 s at typical (``signoff sim``),
with the same figures, where that run's faults stage, the same bench one
deck after another, took 1,274 s (``doc/model.rst``, Section 10). ``make
test`` runs beside the sign-off. The ``.ci/run`` of commit 49c21a2 on a
clean clone then passed in 5,236 s, with a faults stage of 191 s
(``doc/simcost.rst``, Section 7).
