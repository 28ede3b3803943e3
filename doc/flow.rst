.. ---------------------------------------------------------------------------
.. doc/flow.rst  self-test controller through the stock flow
.. ---------------------------------------------------------------------------

=====================================
Self-test controller physical design
=====================================

1. Design
=========

The March C- controller and its input multiplexer (``rtl/ns_selftest.sv``,
module ``ns_selftest``) are built with the stock OpenROAD-flow-scripts of
this machine on the ihp-sg13g2 platform. ``flow/run_flow.py`` runs the flow
from synthesis through detailed route and the final report, then times the
routed database (``6_final.odb`` with the flow's ``6_final.spef``) in
OpenROAD once with the kit's slow Liberty and once with its fast Liberty,
each with a 5 % derate (early 0.95, late 1.05). It prints the worst setup
and hold slack over both corners and the count of detailed-route markers
plus antenna violations. The flow's own final report
(``6_report.json``) gives a worst setup and hold slack as well, and each
printed slack is the lower of the two. The script exits non-zero and
prints no figure when the flow fails, a figure is missing, or its own
slack and the report's differ by more than 20 ps.

The flow writes only below its work folder, which is ``$SIGNOFF_DIR/orfs``
under signoff and ``build/flow`` for ``make flow``. Each run starts from an
empty folder.

The controller's registers launch on the rising edge of clk through the
flow's clock tree, and ``start`` selects between them and the functional
pins in the combinational multiplexer ahead of the macro.

2. Constraints
==============

``flow/constraint.sdc`` holds one clock of 20 ns (50 MHz) on clk, with
0.2 ns setup and 0.05 ns hold uncertainty, and the 5 % derate. Every input
has 200 ps transitions, as the bench's 1 kOhm source gives. The port
budgets, all against the clk port, are listed below.

=====================================  ========  ========  =====================================
Ports                                  max (ns)  min (ns)  Represents
=====================================  ========  ========  =====================================
ce, we, a, d (out)                     1.0       -0.3      macro input registers, setup and hold
q (in)                                 6.0       0.5       macro read data, access-time limit
start, ce_in, we_in, a_in, d_in (in)   5.0       1.0       tester drive
pass, fail, fail_addr (out)            5.0       0.0       tester strobe
=====================================  ========  ========  =====================================

The macro's input registers sit behind its own clock buffer, which is not
part of the controller's tree, so their budget counts from the clk port.
The -0.3 ns output delay asks that a[0] and its neighbours hold for 0.3 ns
after the edge. The macro-side outputs carry 10 fF, the tester outputs
20 fF.

3. Flow settings
================

``flow/config.mk`` sets the following beside the platform's defaults.

============================  ============================  ========================================
Setting                       Value                         Reason
============================  ============================  ========================================
CORNERS                       slow fast                     repair at both Liberty corners
SLOW_LIB_FILES                kit's slow_1p08V_125C
FAST_LIB_FILES                kit's fast_1p32V_m40C
SYNTH_HDL_FRONTEND            slang                         SystemVerilog front end built into Yosys
CORE_UTILIZATION              30 %                          short run, easy routing
PLACE_DENSITY                 0.60
CTS_CLUSTER_SIZE              8                             Liberty's fanout limit of 8
CTS_BUF_DISTANCE              100 um                        buffers the root's wire
SKIP_CTS_REPAIR_TIMING        1                             repair runs in POST_CTS_TCL instead
POST_CTS_TCL                  flow/post_cts.tcl             SDC read again with the built tree
HOLD_SLACK_MARGIN             0.1 ns
SETUP_SLACK_MARGIN            0.1 ns
MAKE_TRACKS                   flow/make_tracks.tcl          0.48 um by 0.42 um on Metal1 to Metal5
IO_CONSTRAINTS                flow/io_pins.tcl              macro pins on top, tester pins below
FASTROUTE_TCL                 flow/fastroute.tcl            layer adjustment 0.3
FILL_CELLS                    sg13g2_fill_1, sg13g2_fill_2  no decap cells
USE_FILL                      0                             no metal fill
MAX_REPAIR_ANTENNAS_ITER_DRT  5
NUM_CORES                     2
============================  ============================  ========================================

The pins are kept off the side edges. In a run without
``flow/io_pins.tcl`` the clk pin sat on Metal3 at the right edge, beside a
VDD shape of the power grid, and the detailed router needed 19 iterations
and 137 s to clear that one spacing violation, which took the run past the
bench's 3 minutes. The flow's
``make lvs`` fails as installed and is not used. The GDS is not streamed by
the script, which stops at the final report.

4. Routed results
=================

The figures below come from one run, ``signoff sim
signoff/nerve_split.toml flow --out build/logic/flow``, of the controller
with four backgrounds (``BACKGROUNDS`` at its default). It took 80 s of wall
time and 86 s of CPU. The figures are taken from the routed layout and the
flow's own extraction.

==================================  =====================
Item                                Value
==================================  =====================
die                                 164.5 um by 164.5 um
core area                           16,106 um²
standard-cell area                  5,804 um² (36.0 %)
cells, without fill                 419
flip-flops (sg13g2_dfrbpq_1)        49
clock-tree buffers (sg13g2_buf_4)   9
port and repair buffers             64
fill cells                          2,911
==================================  =====================

The slack at each Liberty corner, with the 5 % derate, is given in the
next table. The flow's final report gives 12.067 ns of setup slack and
0.091 ns of hold slack, so the printed figures are
``flow.setup_slack_ns`` = 12.0674 and ``flow.hold_slack_ns`` = 0.0907.

======================  ==========  ==========  =====================================
Corner                  setup (ns)  hold (ns)   Worst hold path
======================  ==========  ==========  =====================================
slow, 1.08 V, 125 C     12.067      0.349       check1_valid to check2_valid
fast, 1.32 V, -40 C     13.059      0.097       test_d[1] register to d[1]
======================  ==========  ==========  =====================================

The worst setup path at both corners is the feed-through from start to d[3]
through the multiplexer. Detailed route finished with 0 markers and
check_antennas reported 0 violating nets, so the route count is 0.

Synthesis merged test_a with check1_addr, because both registers load the
same address, and built the multiplexer of each a bit from sg13g2_and2_1
and sg13g2_a21o_1 rather than a sg13g2_mux2_1. The eight bits of test_d
carry different values with the 55, 33 and 0F backgrounds, so each has its
own register and sg13g2_mux2_1. The case inequality of the compare is
mapped as an ordinary inequality. The slow Liberty of the kit is
characterised at 125 C, above the specification's 85 C, so its setup slack
is pessimistic.

5. Hold margin at the macro
===========================

``benches/hold.sp`` races four of the controller's launch paths against
the macro's input registers in one transient. Each path is built from the
kit's transistor netlists of the cells that the routed netlist uses
between clk and the macro-side port, and every net carries its wire
capacitance from the flow's extraction. The other sinks of each net are
given their typical Liberty input capacitance. The four paths are listed
below, with the cell names of the run in Section 4.

=====  ===============  =====================================================  ================
Port   Launch register  Cells after the register                              Macro register
=====  ===============  =====================================================  ================
a[0]   check1_addr[0]   sg13g2_and2_1 _258_ (start high), sg13g2_a21o_1        A0
                        _259_, buf_1 output73
we     test_we          sg13g2_mux2_1 _289_ (start high, we_in low),           WE
                        buf_1 output92
ce     test_ce          sg13g2_mux2_1 _288_ (start high, ce_in low),           CE
                        buf_1 output77
d[1]   test_d[1]        sg13g2_mux2_1 _251_ (start high, d_in[1] low),         D1
                        buf_1 output79
=====  ===============  =====================================================  ================

All four registers are sg13g2_dfrbpq_1 cells behind the root clock buffer
clkbuf_0_clk and their own leaf buffers (clkbuf_3_1__f_clk,
clkbuf_3_3__f_clk, clkbuf_3_7__f_clk and clkbuf_3_2__f_clk, all
sg13g2_buf_4), so the root drives four simulated leaves and four leaf
inputs as capacitors. Each is the path of its kind with the least hold
slack in the flow's fast-corner timing, as listed in the next table.

=====================  ==============  ====================================
Kind                   Simulated       Fast-corner hold slack (ns)
=====================  ==============  ====================================
address                a[0]            0.154 (a[1] to a[3] 0.156 to 0.158)
write enable           we              0.117
chip enable            ce              0.107
write data             d[1]            0.097 (others 0.098 to 0.129)
=====================  ==============  ====================================

ce and we leave through the same cells from different leaves, and ce now
has 11 ps less slack, more than the bench's 8 ps step, so both are
simulated. An inverter from Q to D makes each register toggle every cycle
and stands in for the next-state gate on its output. Each port drives 5 fF
of estimated wire to its macro pin. The macro side is the schematic
``ns_timing`` block with its clock buffer and ``ns_dff`` input registers.
CE and WE toggle together, so the block alternates a write cycle with an
idle one, and it drives no array. AQ0 and DB1 are each loaded by 5 fF for
the predecoder and the write drivers.

The bench clock is a 50 MHz pulse with 250 ps ramps (200 ps from 10 % to
90 %) through 1 kOhm into the controller's clk. The macro's CLK gets the
same pulse delayed by a skew s through its own 1 kOhm. A skew passes for a
path when its macro register keeps the old value at both the rising and
the falling data edge. Both ends of the bracket from -0.5 ns to 1.5 ns are
run first, where every path must pass at the low end and fail at the high
end. Each path then gets eight bisection steps of its own, which resolve
its largest passing skew to 8 ps, and paths whose brackets have the same
centre share a run. That skew is the margin the launch path can lose
before the macro takes the new value in the old cycle. The bench prints
the four margins and their minimum, ``hold.margin_ps``, which the
project's row hold_margin holds to at least 200 ps. A failed measure, a
bracket end that does not hold or a port that does not toggle prints an
error and no figure.

Each step moves the macro clock's pulse with ``alter`` and runs again with
a 0.5 ns maximum step. A first version of the deck rebuilt the circuit
with ``reset`` for each step and held the step to 50 ps. On the ten runs
below both versions gave the same margins to the last digit, and the
present one took 1,391 CPU s in all (``signoff sim signoff/nerve_split.toml
hold -j 5 --out build/probe/hold_all``, five runs side by side) against
about 2,460 CPU s, and 108 s against 179 s for one run at fast, 0 C.

The margin of each path at each corner and temperature is given below,
with the printed minimum in the last two columns. All figures come from
the schematic of the macro's timing block and the kit cells' netlists, on
the routed controller of Section 4, from the run ``signoff sim
signoff/nerve_split.toml hold --corner typ,slow,fast,sf,fs -j 2 --out
build/logic/hold_all``. The run ``signoff sim signoff/nerve_split.toml hold
--corner fast --at temp=0 --out build/logic/hold`` gave the same fast 0 C
figures.

======  ======  ========  =========  ======  =======  ======  =======  ========  =========  =========  ==========
Corner  VDD     a[0] 0 C  a[0] 85 C  we 0 C  we 85 C  ce 0 C  ce 85 C  d[1] 0 C  d[1] 85 C  worst 0 C  worst 85 C
======  ======  ========  =========  ======  =======  ======  =======  ========  =========  =========  ==========
typ     1.20 V  547       555        508     516      484     492      461       469        461        469
slow    1.08 V  914       906        852     844      813     805      773       766        773        766
fast    1.32 V  359       383        336     352      328     344      313       328        313        328
sf      1.08 V  703       695        656     648      625     625      594       594        594        594
fs      1.08 V  695       695        641     641      617     609      594       586        594        586
======  ======  ========  =========  ======  =======  ======  =======  ========  =========  =========  ==========

The project's row of 200 ps is met on every path at every corner. The
least margin is on d[1] at the fast corner cold, 312.5 ps, where the
controller's clock tree and register are fastest against the macro's
two-inverter clock buffer and the mux2 is the shortest gate after a
register. A run needed 13 to 21 transients, and the ten runs took 189 s
(fast, 0 C) to 259 s (sf, 0 C) of wall time each, two side by side.

Should a later change of the tree or the multiplexer take a margin below
200 ps, the fix belongs in the launch path or in the macro's input
registers, not in the bench. In the launch path a larger output -min
budget in the SDC makes the flow insert hold buffers ahead of the
macro-side ports. In the macro a delay stage on each input register's D,
or a clock buffer with less delay, widens the margin at the cost of setup
time.

6. Runs not made
================

The flow was run at its own two Liberty corners only, and its typical
Liberty is not timed. The GDS was not streamed and checked by the flow's
DRC or LVS. The flow and the hold bench ran on the controller with four
backgrounds; the build with one background, which the transistor run
uses, was not put through the flow. The hold bench simulates one path of
each kind. a[1] to a[3] and the other d bits leave through cells of the
same kinds and were not simulated; in the flow's fast-corner timing each
has more hold slack than the simulated path of its kind.
