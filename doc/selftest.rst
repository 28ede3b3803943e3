.. ---------------------------------------------------------------------------
.. doc/selftest.rst  March C- self-test controller and its logic bench
.. ---------------------------------------------------------------------------

==================================
March C- self-test controller
==================================

1. Controller
=============

``rtl/ns_selftest.sv`` (module ``ns_selftest``) is a synthesisable
SystemVerilog controller that runs March C- once over the 16 words of the
macro and reports the first failing address. It also holds the input
multiplexer, so the functional pins reach the macro whenever START is low.
Every register is loaded on the rising edge of CLK, and START low clears the
controller synchronously.

The ports are listed in the following table.

=============  =====  =========================================================
Port           Dir    Function
=============  =====  =========================================================
clk            in     clock, every register loads on the rising edge
start          in     low clears the controller, high runs March C- once
ce_in, we_in   in     functional chip and write enable, passed on while START is low
a_in[3:0]      in     functional address, passed on while START is low
d_in[7:0]      in     functional write data, passed on while START is low
ce, we         out    chip and write enable to the macro
a[3:0]         out    address to the macro
d[7:0]         out    write data to the macro
q[7:0]         in     read data from the macro
pass           out    high once a run ends with every read correct
fail           out    high once a run ends with a wrong read
fail_addr[3:0] out    address of the first wrong read, valid while FAIL is high
=============  =====  =========================================================

2. March sequence
=================

The controller uses word-wide backgrounds, so every bit of a word holds
the same value (00 or FF). The elements run in the order below, each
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
the next read. The controller compares Q with the expected background at the
rising edge after that, two edges after the launch, so two reads are in
flight at once and a read needs no idle cycle.

A run takes 165 rising edges from the first edge that samples START high to
the edge that sets PASS or FAIL. One edge leaves the idle state, 160 edges
launch the operations back to back, and four more edges drain the compare
pipeline and load the result. PASS and FAIL are both low while the test
runs, and the result, FAIL_ADDR included, holds until START goes low.

4. Logic bench
==============

``tb/selftest_bench.py`` is a cocotb bench run in Icarus Verilog around the
controller. A model of the macro port is built on the functional mode of
``nerve_split/model.py`` (``FunctionalMemory``). It takes CE, WE, A and D at
the rising edge, writes or reads the memory and drives Q 3 ns later, held
until the next read. Cell faults are placed in front of that memory by
``nerve_split/march.py``, which also runs March C- in Python to give each
case its expected verdict and first failing address. The expected values
thus come from the fault and the March order, never from the RTL.

Every case also checks that the macro sees exactly the 160 operations of
March C- in order, that PASS and FAIL stay low until the 165th edge and that
the result then holds. A case whose verdict, address, operation sequence or
timing is wrong counts as a miss. The cases are listed in the following
table.

=============  =====  ==========================================================
cocotb test    Cases  Contents
=============  =====  ==========================================================
clean          1      memory at 1.2 V and code 00, expects PASS
stuck_at       64     stuck-at-0 and stuck-at-1 at every address, two bits each
transition     32     rising and falling transition faults at every address
coupling       180    idempotent (to 0 and to 1) and inversion coupling on a rising
                      and a falling aggressor, with the aggressor below and above
                      every victim
read_failures  9      the model's own read failures at 0.8 V code 11 (expect FAIL)
                      and at 0.8 V and 1.2 V code 00 (expect PASS), three seeds
                      each
pass_through   29     functional pins with START low, before and after a run
=============  =====  ==========================================================

In the coupling test, 60 of the 180 faults are found only because elements
3 and 4 run down, so a March with every element up passes them. One of
these is an aggressor below its victim whose rising edge forces the victim
to 0. Element 3 writes the victim to 1 and then the aggressor, and element
4 reads the victim wrong. For a read-failure case the expected first
failing address comes from the same seed replayed through March C- in
Python, and the case also requires the model to have flipped at least one
bit (none at 1.2 V code 00).

``tb/reset_tb.sv`` is a plain SystemVerilog testbench in Icarus. START and
every input are unknown at power-up, START is then held low for two clock
edges, and the functional inputs are driven with a new value every cycle.
Each of the 20 output bits is compared with X and Z by ``===`` twice a
cycle for eight cycles, and every bit found unknown at least once is
counted.

``tb/run_logic.py`` runs both and prints ``failures`` (missed cases) and
``unknown_outputs``, which signoff reads as the figures ``logic.failures``
and ``logic.unknown_outputs``. It stops with a non-zero exit and prints no
figure when iverilog, vvp, cocotb or ``nerve_split.model`` is missing, when
a simulation ends abnormally, or when a case record is missing or garbled.

5. Results
==========

The bench was run with ``signoff sim signoff/nerve_split.toml logic`` on
the RTL in ``rtl/ns_selftest.sv`` and the model's typical table
(``nerve_split/model_typ.toml``). The table reaches down to 0.8 V, and
there the strongest screen code fails 1.5e-2 of the reads of a '0' against
4.3e-5 at code 00, so one March at 0.8 V code 11 is all but certain to see a
failure. Seeds 1, 2 and 3 each flip at least one bit there.
The results are given in the following table.
Both figures come from an RTL simulation and from neither the schematic nor
an extracted layout.

=====================  ======  ===================================
Figure                 Value   Run
=====================  ======  ===================================
logic.failures         0       315 cases, 7 s of wall time
logic.unknown_outputs  0       16 samples of 20 output bits
=====================  ======  ===================================

The planted fault ``tests/faults/march_wrong_direction.patch`` makes
element 3 run up. On a patched copy the bench counted 286 misses. Every
case saw the wrong operation order, and 30 coupling faults that need the
down order were passed instead of failed.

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

The bench prints ``passed`` (1 only when PASS is high and FAIL low at the
end of the run), ``cycles`` (clock periods from START rising to PASS or FAIL
rising) and ``cpu_s``. ``signoff sim signoff/nerve_split.toml selftest
--corner typ`` gave
passed = 1 after 165 cycles and 4,254 CPU s (about 26 s a cycle) with gear
steps at trtol 7, before the settings of note 14. With trapezoidal steps at
trtol 14 the CI run of commit ea23103 gave passed = 1 after 165 cycles and
2,435 CPU s (about 15 s a cycle).
