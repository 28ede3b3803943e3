.. ---------------------------------------------------------------------------
.. doc/selftest.rst  March C- self-test controller and its logic bench
.. ---------------------------------------------------------------------------

==================================
March C- self-test controller
==================================

1. Controller
=============

``rtl/ns_selftest.sv`` (module ``ns_selftest``) is a synthesisable
SystemVerilog controller that runs March C- over the 16 words of the macro
once for each data background and reports the first failing address. It
also holds the input multiplexer, so the functional pins reach the macro
whenever START is low. Every register is loaded on the rising edge of CLK,
and START low clears the controller synchronously.

The ports are listed in the following table, in the order of the module.

==============  =====  =========================================================
Port            Dir    Function
==============  =====  =========================================================
clk             in     clock, every register loads on the rising edge
start           in     low clears the controller, high runs the test once
ce_in, we_in    in     functional chip and write enable, passed on while START is low
a_in[3:0]       in     functional address, passed on while START is low
d_in[7:0]       in     functional write data, passed on while START is low
ce, we          out    chip and write enable to the macro
a[3:0]          out    address to the macro
d[7:0]          out    write data to the macro
q[7:0]          in     read data from the macro
pass            out    high once a run ends with every read correct
fail            out    high once a run ends with a wrong read
fail_addr[3:0]  out    address of the first wrong read, valid while FAIL is high
==============  =====  =========================================================

The controller has one parameter, given in the following table.

===========  =======  ======  ==========================================================
Parameter    Default  Range   Function
===========  =======  ======  ==========================================================
BACKGROUNDS  4        1 to 4  data backgrounds run, taken in the order of Section 2
===========  =======  ======  ==========================================================

A value outside the range stops elaboration with an error. With
BACKGROUNDS = 1 the controller writes and expects only 00 and FF and gives
its result 165 edges after START, as the single-background controller did.
The run on the transistor macro (Section 6) compiles it that way to stay
within the CI time.

2. March sequence
=================

Each background is a word written by element 0, and every '1' operation of
the March uses its inverse. One whole March C- runs on each background in
turn, back to back, in the order of the following table.

==========  ==========  =======  ================================================
Background  Word ('0')  Inverse  Separates
==========  ==========  =======  ================================================
1           00          FF       every bit equal to its neighbours
2           55          AA       even bits from odd bits
3           33          CC       bit pairs 0-1, 4-5 from 2-3, 6-7
4           0F          F0       the low nibble from the high nibble
==========  ==========  =======  ================================================

Any two bits of a word hold equal values in the first background and
opposite values in at least one of the others, so a coupling fault between
two bits of one word sees both the state that sensitises it and the state
that shows it. The elements of each March run in the order below, each
operation taking one clock cycle.

=======  =========  ==============  =========
Element  Direction  Operations      Cycles
=======  =========  ==============  =========
0        up         w0              16
1        up         r0, w1          32
2        up         r1, w0          32
3        down       r0, w1          32
4        down       r1, w0          32
5        up         r0              16
=======  =========  ==============  =========

The two down elements are what find a coupling fault whose aggressor is
written after its victim only in the down order (Section 4).

3. Compare timing
=================

The controller launches each operation on a rising edge. The macro samples
it at the next rising edge, presents Q about 3 ns later and holds Q until
the next read. The controller compares Q with the expected word at the
rising edge after that, two edges after the launch, so two reads are in
flight at once and a read needs no idle cycle. The expected word travels
with the read, so a read near the end of one background is compared against
its own background after the next one has started.

A run takes 1 + 160 B + 4 rising edges from the first edge that samples
START high to the edge that sets PASS or FAIL, where B is BACKGROUNDS. One
edge leaves the idle state, 160 B edges launch the operations back to back,
and four more edges drain the compare pipeline and load the result. The
cycle counts are given in the following table.

===========  ==========  =============  ============================
BACKGROUNDS  Operations  Rising edges   Time at 50 MHz
===========  ==========  =============  ============================
1            160         165            3.3 us
4            640         645            12.9 us
===========  ==========  =============  ============================

The compare uses case inequality, so an X or a Z on any bit of Q is a wrong
read in simulation and fails the test at that address. Synthesis maps it to
an ordinary inequality, since a gate has no unknown level. FAIL_ADDR holds
the first failing address of the whole run, whichever background it came
in. PASS and FAIL are both low while the test runs, and the result,
FAIL_ADDR included, holds until START goes low.

4. Logic bench
==============

``tb/selftest_bench.py`` is a cocotb bench run in Icarus Verilog around the
controller. A model of the macro port is built on the functional mode of
``nerve_split/model.py`` (``FunctionalMemory``). It takes CE, WE, A and D at
the rising edge, writes or reads the memory and drives Q 3 ns later, held
until the next read. Cell faults are placed in front of that memory by
``nerve_split/march.py``, which also runs March C- over the same backgrounds
in Python to give each case its expected verdict and first failing address.
The expected values thus come from the fault and the March order, never
from the RTL.

Two kinds of fault act inside one word. A coupling fault inside a word
acts when a write moves its aggressor bit. The write stores the whole word
first, and the effect then sets or inverts the stored victim bit, so it
wins over the value that the same write gave the victim. A short between
bits i and i + 1 holds both cells at the AND (or the OR) of their two values
after every change of the word. The Python reference and the bench's memory
use the same code, so both follow these rules.

Every case also checks that the macro sees exactly the operations of the
March in order (640, or 160 with one background), that PASS and FAIL stay
low until the last edge of the run and that the result then holds. A case
whose verdict, address, operation sequence or timing is wrong counts as a
miss. The cases are listed in the following table. Except for
one_background, every group runs on the controller with four backgrounds.

==============  =====  ==========================================================
cocotb test     Cases  Contents
==============  =====  ==========================================================
clean           1      memory at 1.2 V and code 00, expects PASS
stuck_at        64     stuck-at-0 and stuck-at-1 at every address, two bits each
transition      32     rising and falling transition faults at every address
coupling        180    idempotent (to 0 and to 1) and inversion coupling between
                       words on a rising and a falling aggressor, with the
                       aggressor below and above every victim
word_coupling   280    all 224 idempotent couplings between two bits of one word
                       (56 ordered bit pairs, rising and falling, to 0 and to 1)
                       and one inversion coupling for each ordered pair, spread
                       over all 16 addresses, each expecting FAIL
word_bridges    14     AND and OR shorts between every pair of neighbouring bits,
                       at 14 different addresses, each expecting FAIL
unknown_reads   8      one read returns X on one bit, X on all bits, Z on one
                       bit or Z on all bits, in elements 1 to 5 of all four
                       backgrounds, from the first read of the run to the last
read_failures   9      the model's own read failures at 0.8 V code 11 (expect FAIL)
                       and at 0.8 V and 1.2 V code 00 (expect PASS), three seeds
                       each
pass_through    29     functional pins with START low, before and after a run
one_background  13     controller built with BACKGROUNDS = 1, 165 edges and 160
                       operations, stuck-at, transition, coupling between words,
                       an unknown read, and two couplings and two shorts inside a
                       word of which three pass there
==============  =====  ==========================================================

With the 00 background alone, 112 of the 224 idempotent couplings inside a
word and all 14 shorts pass the test, and the one_background group holds
three such cases, which must give PASS as the reference says. Two
backgrounds leave 48 of the couplings, three leave 16 and four leave none.
Every inversion coupling inside a word is found with one background. These
counts come from the Python reference and are held by
``tests/test_march.py``.

In the coupling test, 60 of the 180 faults are found only because elements
3 and 4 run down, so a March with every element up passes them. One of
these is an aggressor below its victim whose rising edge forces the victim
to 0. Element 3 writes the victim to 1 and then the aggressor, and element
4 reads the victim wrong. For a read-failure case the expected first
failing address comes from the same seed replayed through the March in
Python, and the case also requires the model to have flipped at least one
bit (none at 0.8 V and 1.2 V code 00).

``tb/run_logic.py`` builds the controller twice in Icarus, with
BACKGROUNDS = 4 for every group but one_background and with
BACKGROUNDS = 1 for that group, and requires each build to run exactly its
own groups.

``tb/reset_tb.sv`` is a plain SystemVerilog testbench in Icarus. START and
every input are unknown at power-up, START is then held low for two clock
edges, and the functional inputs are driven with a new value every cycle
for eight cycles. START then rises and the functional inputs return to
unknown, so any of them that reached an output would be counted. A
behavioural macro in the testbench writes at the rising edge and drives Q
3 ns after a read, from the words the March has written. Each of the 20
output bits is compared with X and Z by ``===`` twice a cycle, from the
idle cycles through the whole run until PASS or FAIL rises and for two
cycles after, and every bit found unknown at least once is counted. The
testbench stops with an error and no figure when neither PASS nor FAIL
rises within 1,400 edges, or when the fault-free macro gives FAIL.

``tb/run_logic.py`` runs both and prints ``failures`` (missed cases that
are not listed) and ``unknown_outputs``, which signoff reads as the figures
``logic.failures`` and ``logic.unknown_outputs``. It stops with a non-zero
exit and prints no figure when iverilog, vvp, cocotb or
``nerve_split.model`` is missing, when a simulation ends abnormally, or when
a case record is missing or garbled.

5. Results
==========

The bench was run with ``signoff sim signoff/nerve_split.toml logic --out
build/logic/bench`` on the RTL in ``rtl/ns_selftest.sv`` and the model's
typical table (``nerve_split/model_typ.toml``). All figures of this section
come from RTL simulations and from neither the schematic nor an extracted
layout. The results are given in the following table.

=====================  ======  ==============================================
Figure                 Value   Run
=====================  ======  ==============================================
logic.failures         0       630 cases, one listed miss, 51 s of wall time
logic.unknown_outputs  0       1,311 samples of 20 output bits, PASS after
                               645 edges
=====================  ======  ==============================================

The model's table reaches down to 0.8 V, and there the strongest screen
code makes 5.8e-3 of the bits weak for a read of '0', against 5.9e-6 at
code 00. A weak bit fails every read of that value. Seeds 1 and 3 each draw
one weak bit at code 11, and seed 2 draws none, so the case "screen code 11
at 0.8 V seed 2" passes where it should fail. It stays in the bench as a
listed miss with that reason. More backgrounds do not change it, because
every bit is read as '0' with the 00 background already.

The planted fault ``tests/faults/march_wrong_direction.patch`` makes
element 3 run up. On a patched copy the bench counted 600 misses, every
case but the 29 pass-through cases and the listed one. Every case saw the
wrong operation order. Four coupling faults (three in the coupling group
and one in one_background) were passed instead of failed. With four
backgrounds the others are still found, because element 4 still runs down
and the backgrounds with the victim bit at 1 swap the roles of the rising
and falling writes. The three in the coupling group have their victim on
bit 7, which is 0 in every background.

With the case inequality replaced by ``!=`` on a copy of the RTL, the bench
counted 10 misses, all eight unknown_reads cases and the two unknown reads
of one_background, each of them a PASS where FAIL was expected.

The reset test was checked once by hand on copies of the RTL, each with
the reset of one register that drives the macro removed. The counts are
given in the following table. Each unknown bit was first seen 1 ns after
START rose, when the multiplexer selects a register that the idle state
does not load.

===================  =========================  =====================
Reset removed        Outputs found unknown      logic.unknown_outputs
===================  =========================  =====================
none                 none                       0
test_ce              ce                         1
test_we              we                         1
test_a               a[0] to a[3]               4
test_d               d[0] to d[7]               8
===================  =========================  =====================

The routed netlist of the controller (``6_final.v`` of the flow run in
``doc/flow.rst``) was also run once through ``tb/reset_tb.sv`` with the
kit's Verilog cell models and no timing. It gave PASS after 645 edges and
no unknown output.

6. Run on the transistor macro
==============================

The command bench ``selftest`` (``python3 -m nerve_split.selftest``)
compiles the controller with Icarus Verilog and runs it inside ngspice as a
``d_cosim`` instance (``simulation="ivlng"``) against the whole macro at the
typical corner, with the column extracted and the other blocks as
schematics. The deck is ``benches/selftest.sp``. CLK, START and the margin
code reach the circuit through 1 kOhm with 250 ps ramps. Each controller
output drives a ``dac_bridge`` with 250 ps edges and then 1 kOhm into its
macro pin, and Q comes back through an ``adc_bridge`` at half the supply.
The functional pins are held low, and each Q carries 20 fF.

The controller's outputs start to change 0.5 ns after CLK crosses half the
supply. That delay stands for the clock tree, flip-flop and multiplexer of
the routed controller at typical. It is an estimate and was not taken from
the routed netlist's timing, so this bench does not judge the hold race.
The hold margin is measured on the kit cells' transistors by the ``hold``
bench (``doc/flow.rst``). The bench sets ngspice's ``xtrtol`` to 14, the
truncation tolerance of every other bench, because ngspice
otherwise drops it to 1 for any XSPICE device and doubles the steps of the
analog macro (``doc/design_failures.rst``, note 14). The run stops at
3.42 us, four cycles after the result.

The bench prints ``passed``, ``cycles``, ``fail_addr`` (on a FAIL only) and
``cpu_s``, as Section 7 lists them. ``signoff sim signoff/nerve_split.toml
selftest --corner typ`` gave
passed = 1 after 165 cycles and 4,254 CPU s (about 26 s a cycle) with gear
steps at trtol 7, before the settings of note 14. With trapezoidal steps at
trtol 14 the CI run of commit ea23103 gave passed = 1 after 165 cycles and
2,435 CPU s (about 15 s a cycle). With the controller of four backgrounds
compiled for one, the CI run of commit 419223a gave passed = 1 after 165
cycles and 2,917 CPU s, with every core busy.

7. Failing address and a planted weak cell
==========================================

The controller's FAIL_ADDR[3:0] leaves ``d_cosim`` through the same
``dac_bridge`` model as PASS and FAIL, with 250 ps edges, onto four unloaded
nodes FA3 to FA0 that the deck saves with PASS and FAIL. The command reads
all six result pins at the end of the run. Any of them that ends between a
tenth and nine tenths of the supply stops the bench with an error and no
figure. The controller is compiled with ``-P ns_selftest.BACKGROUNDS=1``, so
the run on transistors keeps the single 00/FF background. The bench stops
when iverilog rejects the parameter or reports on it, or when the compiled
image does not hold BACKGROUNDS = 1.

The figures of the bench are listed in the following table.

=========  ===========================================================
Figure     Meaning
=========  ===========================================================
passed     1 only when PASS ends high and FAIL low
cycles     clock periods from START rising to PASS or FAIL rising
fail_addr  FA3 to FA0 at the end of the run, printed only when FAIL
           ends high, so a PASS or a run that never ends prints none
cpu_s      CPU seconds of the ngspice run
=========  ===========================================================

``make selftest-weakcell`` shows that the transistor run can fail. It
copies the tracked files into ``build/selftest-weakcell``, applies
``tests/faults/selftest_weak_cell.patch`` to the copy, builds the layout
there, runs ``signoff sim signoff/nerve_split.toml selftest --corner typ``
in the copy and then checks the run's figures with ``python3 -m
nerve_split.selftest expect-fail 1 LOG``. The target fails unless the run
ends in FAIL at address 1. The product is not changed, and the defect
exists only in the patched copy of the bench.

The patch ties storage node Q of word 1, bit 5 to ground through 5 kOhm.
In a 20 ns hold test of the schematic cell at typical, a '1' survived
18 kOhm and was lost with 17 kOhm, so this cell cannot keep a '1' and acts
as a stuck-at-0 cell. A run of the patched deck cut short at 0.52 us, with
the cell's nodes saved, showed its Q rising to 0.19 V during the w1 of
element 1 and falling back to 0 V, while bit 4 of the same word went to
1.2 V (extracted column, 375 CPU s).

``nerve_split/march.py`` replays March C- with one background on a
stuck-at-0 cell at word 1, bit 5. The first wrong read is then the r1 at
address 1 in element 2, and element 4 reads the cell wrong once more, so
the run must end in FAIL with FAIL_ADDR at 1 on the 165th edge.

The run of ``make selftest-weakcell`` on the extracted column at typical
gave the results in the following table. It took 44 min 40 s of wall time
in all, on a machine shared with other simulations.

==========  ========  ========
Figure      Expected  Run
==========  ========  ========
verdict     FAIL      FAIL
fail_addr   1         1
cycles      165       165
cpu_s                 2,669
==========  ========  ========

FA0 rose at 1,105.65 ns, on the edge that compares the r1 of address 1 in
element 2, and FAIL at 3,325.65 ns, on the 165th edge. The CPU time is 10 %
above the 2,435 s of the passing CI run of commit ea23103, on the same 165
cycles.
