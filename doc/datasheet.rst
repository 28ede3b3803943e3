.. ---------------------------------------------------------------------------
.. doc/datasheet.rst  nerve-split macro datasheet
.. ---------------------------------------------------------------------------

=====================================================
nerve-split 16 x 8 SRAM with margin screen and BIST
=====================================================

1. Description
==============

nerve-split is a 16-word by 8-bit single-port SRAM for the sensor hub of a
wearable medical patch, on IHP SG13G2 with sg13_lv devices. It runs from one
supply of 1.08 V to 1.32 V, at 0 C to 85 C, with a 50 MHz clock.

The array uses an asymmetric dual-word-line 6T cell. The stored node Q is
driven by an n-strong inverter and read through an enlarged access device
NA on the word line WL, while the opposite node QB is written through a
widened reset device NR on the reset word line WLR. A write takes one cycle
in two phases: the reset phase sets every bit of the word to '1' in the
first clock half, and the write phase pulls the '0' bits down from the
bitline in the second. Each column is split at its StrongARM sense
amplifier into a top and a bottom half bitline, and a read compares the
addressed cell's half with a reference cell of the other half, whose word
line runs at VREF below the supply. A 2-bit margin code moves VREF for the
production tester, and a March C- self-test controller tests every word on
request.

The sense amplifier's trip point is held to 3 mV on the extracted column
(-1.25 mV to -0.75 mV over typ, slow and fast), and its offset in place has
a sigma of 10.5 mV to 17.7 mV at a read '0' and 14.9 mV to 28.0 mV at a
read '1' over the corners, at least 6.9 times below the worst bitline
differential of the same read at each corner over 0 C and 85 C (fast, read
'0': 123.0 mV against 17.66 mV). These are the model bench's 52 samples a
corner, which the offset rows read, against the bitline differentials of
the same run, the ``.ci/run`` of commit 0695684 (``doc/offset.rst``,
Section 4; the ``.ci/run`` of commit 49c21a2 gave the same sigmas); a
200-sample campaign at fast and fs found no sample at half of that
differential.

The cell and its write follow Section 2 of *Asymmetric 6T SRAM with
Two-phase Write and Split Bitline Differential Sensing for Low Voltage
Operation*.

2. Block diagram
================

The blocks and their main signals are shown below. Every analog block is a
hand-written SPICE subcircuit in ``spice/``, the column slice is drawn
(``layout/ns_layout.py``), and the self-test controller is SystemVerilog
(``rtl/ns_selftest.sv``) built with the kit's standard cells.

.. code-block:: text

     START  CE WE A[3:0] D[7:0]                             MC[1:0]
       |         |                                             |
   +---v---------v---------+  CE WE A D   +--------------------v--+
   | ns_selftest           |------------->| ns_timing             |
   | March C-, input mux   |              | input registers, WLEN,|
   | (kit standard cells)  |<---- Q ------| write pulse, SAE      |
   +---+-------------------+              +--+-----------------+--+
       | PASS FAIL FAIL_ADDR                 | AQ WLE WRE REFE | PCHB SAE WT WB BLRC
       v                            +--------v---------+       |
                                    | ns_rowdec        |<-- VREF -- ns_vref
                                    | WL, WLR, RWLT/B  |       |   (ladder, taps,
                                    +--------+---------+       |    MIM reservoirs)
                                             |                 |
                              8 x  +---------v-----------------v---+
                                   | ns_column (drawn): 8 + 1 cells |
                                   | per half, precharge, MIM loads,|
                                   | StrongARM sense amplifier      |
                                   +---------------+----------------+
                                                   | BLT BLB BLR OUTT OUTB
                                   +---------------v----------------+
                                   | ns_colperiph: write driver,    |---> Q[7:0]
                                   | BLR driver, polarity, latch    |
                                   +--------------------------------+

3. Pins
=======

The pins of the IP are listed in the following table. Every input is
sampled on the rising edge of CLK.

==============  ======  =========================================================
Pin             Dir     Function
==============  ======  =========================================================
CLK             in      clock, 50 MHz
CE              in      chip enable, low for no access
WE              in      write enable, high for a write
A[3:0]          in      word address, A3 selects the bottom half
D[7:0]          in      write data
MC[1:0]         in      margin code, static (Section 5)
START           in      self-test runs while high, clears the controller while low
Q[7:0]          out     read data, held until the next read
PASS, FAIL      out     self-test result, both low while the test runs
FAIL_ADDR[3:0]  out     first failing address, valid while FAIL is high
VDD, VSS        supply  1.08 V to 1.32 V
==============  ======  =========================================================

4. Operation
============

4.1 Read and write cycles
-------------------------

The inputs are registered on the rising edge and held for the whole cycle.
No line opens on the edge itself: the word-line enable WLEN comes from a
dummy register and predecoder path, so every first-half line waits until the
new address is decoded. The table gives what each clock half does.

=========  ==============================================  ==============================================
Cycle      CLK high (first half)                           CLK low (second half)
=========  ==============================================  ==============================================
read       precharge ends at WLEN, WL and the reference    Q held, bitlines precharged
           line of the other half open, the replica
           bitline fires SAE, SAE closes both lines, the
           output latch loads
write      BLR low, WLR of the word open from WLEN to the  a self-timed pulse opens WL and pulls BL of
           falling edge (every bit to '1')                 the '0' bits low, then precharge restores BL
idle       no line opens, bitlines and BLR precharged      same
=========  ==============================================  ==============================================

A read presents Q within the access time of Section 5 after the rising
edge that samples it. Precharge restarts only after the dummy word line has
closed, so a read that follows a write starts on full bitlines.

After power-up VREF starts at 0 V and charges the four 2.4 pF reservoirs
of the reference supply through its ladder (``doc/vref.rst``, Section 1).
Until VREF has settled the reference cell is too weak, and a read can
return a stored '1' as '0'. The first read must come at least 509 ns,
26 cycles at 50 MHz, after VDD reaches 1.08 V. That is the time VREF took
to stay within 5 mV of its settled level, the band of the vref_settling
row, at the slow corner (ss, 0 C, resistors and MIM capacitors at wcs)
with VDD ramped from 0 V to 1.08 V in 10 ns, close to a step; codes 10,
00, 01 and 11 took 506, 509, 502 and 487 ns (schematic, no mismatch,
reference lines closed). The run, outside CI: ``signoff sim
signoff/nerve_split.toml vref --corner slow --out build/pwr/sim`` wrote
the reference-supply deck at slow; in a copy of its run deck the bench
part was replaced by four copies of ``ns_vref``, one at each static
margin code, each with the two reference drivers and rows of
``benches/refrows.sp`` held closed, both supplies ramped from 0 V to
1.08 V in 10 ns, and a 3 us transient (``ngspice -b powerup.sp``, 43 s).
From 250 ns to 500 ns the approach falls with a time constant of 95 ns,
so a higher supply, which starts VREF further from its level, adds about
95 ns times ln(VDD / 1.08 V), 19 ns at 1.32 V (an estimate from that run,
not simulated).

4.2 Margin screen
-----------------

The margin code selects one of four ladder taps for VREF, the supply of the
reference word lines. A higher VREF makes the reference cell stronger, so it
screens cells that read '0' weakly, and a lower VREF screens weak reads of
'1'. The taps sit at fixed shares of (VDD - V_foot) above a diode-connected
foot, so they track the cell's threshold over process and temperature. The
table gives the taps at typical, 1.2 V and 27 C (``signoff sim
signoff/nerve_split.toml model --corner typ``, V_foot 506.7 mV).

====  =========  ========  =======  ===================================
Code  Use        Share     VREF     Effect
====  =========  ========  =======  ===================================
10    screen     16/30     876 mV   weakest reference, screens read '1'
00    nominal    18/30     923 mV   best margin of the four codes
01    screen     20/30     969 mV   stronger reference, screens read '0'
11    screen     22/30     1015 mV  strongest reference
====  =========  ========  =======  ===================================

At typical the read-failure model balances the two reads at code 00:
7.31 sigma for read '0' and 7.59 sigma for read '1', a failure probability
of 1.3e-13 a bit, with the two margins equal 0.2 of a ladder unit below
the tap (``doc/model.rst``, Section 4, from ``signoff sim
signoff/nerve_split.toml model --corner typ``, the run behind the committed
typical table). Over 1.08 V to 1.32 V the worse read fails at most 3.4e-12
of the bits at code 00.
The tester changes the code between cycles, and VREF settles within one
cycle (Section 6).

4.3 Self-test
-------------

While START is low the controller is cleared and the functional pins reach
the macro. When START goes high the controller runs March C- once for each
word background, 00, 55, 33 and 0F, each with its inverse for the '1'
operations, in 160 operations a background: up (w0), up (r0, w1), up (r1,
w0), down (r0, w1), down (r1, w0), up (r0). The backgrounds put every pair
of bits of a word at opposite values, so coupling faults and shorts
between the bits of one word are found as well as faults between words.
The controller compares Q two edges after each read was launched, and an
unknown bit on Q counts as a wrong read in simulation. PASS or FAIL rises
645 edges after the first edge that samples START high (12.9 us at
50 MHz), and FAIL_ADDR holds the first failing address of the whole run.

The parameter BACKGROUNDS sets how many backgrounds run. The table below
gives which ran where.

==================================  ===========  ===========================================
Run                                 Backgrounds  Controller
==================================  ===========  ===========================================
logic bench (cocotb, Icarus)        4, and 1     RTL around the model's functional memory
reset test (Icarus)                 4            RTL, and the routed netlist once by hand
flow and hold bench                 4            routed kit cells
self-test on transistors (d_cosim)  1 (00, FF)   RTL in Icarus against the transistor macro
==================================  ===========  ===========================================

The run on transistors keeps one background, 165 edges, to stay within the
CI time. ``doc/selftest.rst`` describes the controller and its benches, and
``doc/flow.rst`` its physical design and hold margin.

5. Electrical characteristics
=============================

The rows of the specification, with the project's rows that guard the
main hazards, are listed below. Each figure is the worst over the corners,
temperatures and mismatch samples of its row. The Run column names the run
that made it, as listed after the table.

======================  ================  ========  ============================  ==============================  ===
Row                     Limit             Figure    Where                         Netlist                         Run
======================  ================  ========  ============================  ==============================  ===
pattern_typical         at least 256      256       typ                           extracted column                C
pattern                 at least 256      256       every corner                  extracted column                C
pattern_1v08            at least 256      256       typ, fast at 1.08 V           extracted column                C
pattern_0v90 (stretch)  at least 256      256       typ at 0.9 V                  extracted column                C
unselected_flips        at most 0         0         every corner, 0/85 C          extracted column                C
reference_flips         at most 0         0         every corner, 0/85 C          extracted column                C
adjacent_reads          at most 0         0         every corner, 0/85 C          extracted column                C
access_time             at most 6 ns      3.058 ns  slow, 0 C, 1.08 V             extracted column                C
bitline_read0           at least 60 mV    100.4 mV  sf, 85 C, sample 10           extracted column                C
bitline_read1           at least 60 mV    138.4 mV  slow, 0 C, sample 6           extracted column                C
read_snm                at least 90 mV    146.7 mV  fs, 85 C, 1.08 V              schematic                       C
write_margin            at least 150 mV   182.2 mV  sf, 0 C, 1.08 V               schematic                       C
standby_leakage         at most 8 nA/bit  2.64 nA   fast, 1.32 V, 85 C            extracted column                C
supply_current          at most 150 uA    110.2 uA  typ, 50 MHz, words 5A and A5  extracted column                C
vref_settling           at most 20 ns     8.56 ns   slow                          schematic                       C
model_agreement         at most 15 %      13.07 %   slow                          model against extracted column  C
selftest_typical        at least 1        1         typ                           extracted column                C
logic_bench             at most 0         0         RTL                           model (functional)              C
logic_reset             at most 0         0         RTL                           Icarus                          C
flow_setup              at least 0 ns     12.07 ns  slow Liberty                  routed controller               C
flow_hold               at least 0 ns     0.091 ns  fast Liberty                  routed controller               C
flow_violations         at most 0         0         detailed route                routed controller               C
hold_margin             at least 200 ps   312.5 ps  fast, 0 C, d[1] path          kit cells and schematic         C
precharge_margin        at least 100 ps   120.7 ps  fast, 0 C, sample 16          extracted column                C
bitline_latched         at most 0         0         every corner, 0/85 C          extracted column                C
vref_droop              at most 20 mV     14.5 mV   fast                          schematic                       C
======================  ================  ========  ============================  ==============================  ===

Every figure comes from one run:

- C: ``.ci/run`` on a clean clone of commit 419223a with an empty HOME,
  ``signoff run`` whole on both configurations, 6,482 s of wall time,
  SIGNOFF OPEN on ``signoff/nerve_split.toml`` with all 55 rows met, the
  three faults caught and only the nine cell goals and the rule script
  open, and SIGNOFF PASS on ``signoff/column.toml``. The project's own rows
  of that run include the sense amplifier's offset in place
  (``offset_sigma0_CORNER`` and ``offset_sigma1_CORNER``, worst 16.6 mV
  and 25.2 mV at fast against 20.5 mV and 34.4 mV on 48 samples of the
  offset bench; the rows now read the model bench's 52 samples, Section
  1), its trip point on the
  extracted column (-1.25 mV at worst, limit 3 mV either way), the replica
  load (-1.17 % at fs), the model's tables (0 %) and the bitline spread
  over the model's (0.83 to 1.28, each corner at its own temperature).
  Every simulation took trapezoidal steps at reltol 1e-4 and trtol 14,
  which read the access time 1.9 % long against a reltol 1e-5 reference
  (``doc/design_failures.rst``, note 14). The differential rows and the
  rows that share their runs ran at 0 C and 85 C at every corner. The
  logic bench ran 630 cases, one of them a listed miss
  (``tb/run_logic.py``); the flow timed the slow and fast Liberty with a
  5 % derate and printed the lower of its own and the flow report's slack;
  the hold bench ran the paths a[0], we, ce and d[1] of the routed
  controller at every corner and both temperatures.

The macro works below its rated supply. The pattern bench wrote and read
all 256 bits at 0.9 V at slow, sf, fs and fast (``signoff sim
signoff/nerve_split.toml pattern --corner slow,sf,fs,fast --at vdd=0.9``,
extracted column, outside CI) and at typical in the pattern_0v90 row, so
0.9 V is the lowest working supply at every corner. At sf and 0.85 V it
read 180 of 256 bits. None of these runs stopped on a time step
(``doc/design_failures.rst``, note 18).

The asymmetric cell trails the conventional 6T of the same width sum on
the same 40 samples: read SNM 146.7 mV against 151.5 mV at fs, write
margin 182.2 mV against 190.6 mV at sf. Nine corner-by-corner goals that
ask the asymmetric cell to lead are unmet after 23 recorded sizing trials
and stay open in ``signoff/pending`` (``doc/cell.rst``, Section 5). The own
script for the LU.b and wide-metal rules is not built, because signoff's
drc runs those rules of the kit's decks, and that item is open in
``signoff/pending`` with its reason.

6. Supply and standby current
=============================

The supply current at 50 MHz with alternating reads and writes, the
supply_current row of Section 5, includes the reference ladder. Words with
more '0' bits draw more, because each written '0' discharges its bitline. In
standby (CE low) the array, its precharge devices and the ladder draw
current. The ladder has no power-down, so it flows whenever VDD is up and is
by far the larger share. The table gives both parts. The ladder currents are
the ladder_ua figures of ``signoff sim signoff/nerve_split.toml vref --corner
typ,slow,fast,sf,fs`` (schematic, ``doc/vref.rst``, Section 8), and the
array's is the standby_leakage row of Section 5 times the 128 data bits,
since that row counts the reference and replica cells against them.

=========================  ==========  =========================================
Part                       Current     Conditions
=========================  ==========  =========================================
reference ladder           21.4 uA     typical, 1.2 V, 27 C
reference ladder           39.7 uA     fast, 1.32 V, 85 C
array, 128 bits            0.34 uA     fast, 1.32 V, 85 C
=========================  ==========  =========================================

The ladder alone is 310 nA for each of the 128 data bits at the fast
corner, against the array's 2.64 nA, so a sensor hub that keeps the
macro powered in sleep will see the ladder. Its current was raised from
14 uA to 21 uA at typical to meet the reference supply's droop
(``doc/vref.rst``).

7. Area
=======

The asymmetric cell and the conventional 6T are drawn under the same rules
with the same width sum (1.20 um) and height, by ``layout/ns_layout.py``.
The table gives their pitch areas, from the script's cell frames, and
signoff's ``area_um2``, the bounding box of every drawn shape, from
``signoff run signoff/column.toml``.

=====================  ==========  ===========  ================  =========
Cell                   Width (um)  Height (um)  Pitch area (um2)  area_um2
=====================  ==========  ===========  ================  =========
asymmetric (ns_cell)   3.79        1.14         4.321             8.487
conventional 6T        3.92        1.14         4.469             8.755
=====================  ==========  ===========  ================  =========

The asymmetric cell is 3.3 % smaller in pitch area. The difference comes
from the substrate tie beside its narrower N2 (``doc/layout.rst``).

Only the column slice is drawn among the macro's blocks. The table gives the
areas that are known and says how each was found. The decoders, the timing
block and the column periphery are not drawn, and no area is claimed for
them.

===========================  ============  ==============================================
Part                         Area (um2)    Source
===========================  ============  ==============================================
column slice                 117.3         3.79 um pitch by 30.96 um, drawn
array of 8 slices            938.7         30.32 um by 30.96 um, from the drawn slice
reference reservoirs (MIM)   6,400         four cap_cmim of 40 um by 40 um, schematic
reference ladder (rhigh)     360           thirty units of 4 um by 3 um, schematic
self-test controller         4,204         kit cells placed by the flow (143.6 um square
                                           die at 36.8 % utilisation), ``doc/flow.rst``
===========================  ============  ==============================================

The MIM reservoirs of the reference supply are the largest part of the
macro. MIM lies between Metal5 and TopMetal1, so they can be placed over the
decoders and periphery.

8. Plots
========

The plots are drawn by ``make plots`` (``nerve_split/plots.py``,
``nerve_split/modelplot.py`` and ``layout/plot.py``). Each names the run
that made it in a note on the figure. They were drawn before every bench
moved from gear steps at trtol 7 to trapezoidal steps at trtol 14
(``doc/design_failures.rst``, note 14) and were not drawn again: the
transient plots (bitline, access, VREF) carry the older settings, under
which the access time read 40 ps shorter at slow, 0 C.

.. image:: plot_butterfly.png
   :width: 600px

Read butterfly of the asymmetric and the conventional cell, typical corner,
1.08 V, no mismatch (schematic).

.. image:: plot_write_sweeps.png
   :width: 600px

Word-line sweeps of the reset and write phases at the same conditions
(schematic).

.. image:: plot_bitline.png
   :width: 600px

Bitline differential at sense enable over the corners and mismatch samples
(extracted column).

.. image:: plot_access.png
   :width: 600px

Access time against supply at the slow and typical corners, 0 C and 85 C
(extracted column). It was drawn with the reference taps one unit lower
than in use, which moves only the reference row's voltage.

.. image:: plot_vref.png
   :width: 600px

Settled VREF for each margin code at the typical, slow and fast corners
(schematic).

.. image:: model_failure.png
   :width: 600px

Read failure probability per bit against supply and margin code, from the
model's typical table.

.. image:: layout_column.png
   :width: 600px

The drawn column slice.
