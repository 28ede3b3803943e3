.. ---------------------------------------------------------------------------
.. doc/layout.rst  drawn column slice and bit cells
.. ---------------------------------------------------------------------------

=====================================
nerve-split column slice layout
=====================================

1. Design
=========

One column of the macro is drawn as the slice ``ns_column``, 3.79 um wide,
which tiles at the bit cell's pitch with every other column mirrored. It
holds the top half (rows 0 to 7 and the reference cell XRT on BLT), the
bottom half (rows 8 to 15 and XRB on BLB), and between them the precharge and
equaliser (XPT, XPB, XPE) and the StrongARM sense amplifier. The whole slice
mirrors about its middle, so BLT and its half are the image of BLB and its
half. ``layout/ns_layout.py`` draws it, with the two cells, in gdstk, and
``make layout`` writes ``build/gds/ns_cell.gds``, ``ns_conv6t.gds`` and
``ns_column.gds``. Every device width is taken from one table at the top of
the script, and ``tests/test_layout.py`` fails when that table differs from
``spice/ns_cell.sp``, ``spice/ns_refcell.sp`` or ``spice/ns_conv6t.sp``.

.. image:: layout_column.png
   :height: 550px

The column view shows Activ, GatPoly, NWell, Metal1, Metal2 and MIM, the
cell views Activ, GatPoly, Cont, NWell, Metal1 and Metal2. ``make
plots-layout`` draws them with KLayout from the GDS that ``make layout``
writes.

The slice is stacked as follows, from the bottom edge up. Heights are the
drawn pitch; the outermost cells' shared contacts, the wells and the
capacitor top plates reach up to 0.82 um beyond it.

=======================  ===========  =========================================
Part                     Height (um)  Contents
=======================  ===========  =========================================
bottom half              10.26        XRB outermost, then rows 15 to 8
periphery                8.80         VSS and VDD rails (Metal3) at both ends,
                                      latch rows, input pair and tail, XPB,
                                      XPE and XPT, mirrored about the axis
top half                 10.26        rows 0 to 7, XRT outermost
total                    29.32
=======================  ===========  =========================================

Bitlines, BLR and the supplies run along the column on Metal2, word lines
along the row on Metal3. SAE runs on Metal3 along the axis and PCHB on two
Metal3 lines either side of it, so a row of slices shares them by abutment.
The ports of ``spice/ns_column.sp`` are labelled on metal in the top cell.

2. Bit cells
============

Both cells are drawn in the topology of Figure 7 of the reference paper: the
devices are vertical Activ stripes under horizontal gates, so the cell's width
follows the sum of the device widths across it. From left to right sit the
access and pull-down of the left half, the two pull-ups in the NWell, and the
pull-down and access of the right half. The word-line contacts lie on the left
and right edges, the bitline, supply and tie contacts on the top and bottom
edges, each shared with the mirrored neighbour. Q reaches the right gate
through a poly pad in the left N-to-P gap and QB the left gate through one in
the right gap. Both cells use the kit's ordinary logic rules with no SRAM
waiver, and 0.13 um gates throughout.

.. image:: layout_cell.png
   :width: 420px

.. image:: layout_conv6t.png
   :width: 420px

Each cell carries its own ties so that it meets the kit's latch-up rules on
its own: the NWell tie abuts the source of the left pull-up on the top edge,
and the substrate tie sits on the bottom right corner, shared by four cells.
A cell's two VSS stripes are joined by the column's rails, so lvs takes them
as joined (``joined = ["VSS"]``).

The cell areas are listed below. The sign-off figure ``CELL.area_um2``, from
``signoff run signoff/column.toml``, is the bounding box of every drawn shape,
which includes the halves of the shared contacts, the wells and the tie's pSD
beyond the pitch. The pitch, from the script's cell frame, is what an array
repeats.

===================  ==========  ===========  ===================  ==========
Cell                 Width (um)  Height (um)  Pitch area (um2)     area_um2
===================  ==========  ===========  ===================  ==========
ns_cell (asym.)      3.79        1.14         4.321                8.487
ns_conv6t            3.92        1.14         4.469                8.755
===================  ==========  ===========  ===================  ==========

The asymmetric cell is 3.3% smaller in pitch area and 3.1% smaller in
``area_um2``. Both cells have the same width sum (1.20 um) and the same height.
The difference comes from the substrate tie: its pSD must keep 0.30 um from the
pull-down gate on the bottom right corner, and there the asymmetric cell has
its narrower N2 (0.22 um) where the conventional cell has PD2 (0.45 um).

The reference cell ``ns_refcell`` places ``ns_cell`` unchanged and adds two
vias: Via1 from the VDD line onto the QB strap, and Via2 from the right VSS
line onto the WLR track.

The cell's frame follows the width table: ``cell_frame`` places every stripe,
gap and tie from the kit's rules and the six widths, so a resized cell is
drawn by changing the table alone. The sense amplifier and precharge keep
their own layout and need a cell pitch of 3.69 um or more; the script stops
with an error below that.

3. Sense amplifier and precharge
================================

The sense amplifier (``spice/ns_sense.sp``) and the precharge devices are
drawn in two stripes. The left one, under the bitline track and in the NWell,
holds XPB, XPE and XPT on one Activ, XPE's gate on the axis; beyond it each
half has a stripe with its reset devices and latch PMOS (0.6/0.3 um). The
right one holds the tail, one 0.6 um finger in each half around a shared VSS
diffusion on the axis, and the input pair, two 0.8 um fingers in each half;
beyond it each half has its latch NMOS (0.8/0.3 um), whose gate poly it
shares with the latch PMOS. LVS merges the fingers into the schematic's
single devices.

The matching measures are listed below.

==========================  ===================================================
Item                        Measure
==========================  ===================================================
input pair, latch, resets   mirror images about the axis
row ends                    dummy gates beyond the input pair and both latch
                            rows of each half
bitlines                    mirror images, same tracks and layers
bitline capacitors          identical, one over each half
reference cells             the data cell's GDS cell with two vias added
cross-coupling              tap on track A and latch gate on track B in both
                            halves, so each output runs on A in its own half
                            and on B in the other; the two lines cross once
==========================  ===================================================

Each output leaves its own half on Metal2 track A, 0.45 um right of the SAE
and PCHB via stack, and reaches the other half's latch gate on track B,
0.41 um further right. OUTT turns from A to B on Metal2, and OUTB passes
under the turn on Metal1 as a Z about the same centre, so away from the
crossing both outputs see the same tracks at the same distances. The
crossing itself is the one part that cannot be mirrored: the Metal2 turn
faces the Metal3 line above it, the Metal1 bridge does not, and the line
above is SAE at the axis and PCHB 0.41 um to either side. Its place along
the axis (``CROSSING`` in ``layout/ns_layout.py``, 0.265 um towards BLB)
was chosen on the extracted column, where SAE's kick on the turn and the
static load of PCHB, VDD and VSS cancel in the trip point. The table gives
the offset bench (``benches/offset.sp``, no mismatch, typical) for the
places tried, with the latch at its earlier 0.6/0.13 um.

====================  ===========================  ==========================
Crossing place (um)   OUTT less OUTB coupling      Trip point, read '0' /
                      to SAE / PCHB (aF)           read '1' common mode (mV)
====================  ===========================  ==========================
straight tracks       +203 / +178                  +27.4 / +58.3
+0.615                +71 / -160                   +5.0 / +10.1
+0.41                 +63 / -116                   +1.7 / +3.8
+0.2                  +65 / -41                    +2.2 / +6.3
0                     +35 / +25                    +3.4 / +7.5
-0.2                  -22 / +138                   +1.3 / +2.8
-0.265                -43 / +168                   +0.1 / +0.1
-0.41                 -85 / +191                   -3.2 / -6.2
====================  ===========================  ==========================

With the latch at 0.8/0.3 um the same bench reads -0.1 / -0.1 mV at typ,
-0.3 / -0.5 mV at slow and +1.3 / +2.1 mV at fast, and the sense trip bench
of ``signoff/column.toml`` holds the trip point to 3 mV (Section 6).

4. Bitline capacitors
=====================

Each bitline carries a ``cap_cmim`` of w = 3.14 um and l = 13.4 um
(64.4 fF, the capacitance of the former 6.5 um square), drawn over its own
half of the array and the sense amplifier, so the loads cost no area. The MIM
sits on one Metal5 plate at VSS under both capacitors, which extends 0.3 um
past each side of the slice and merges with its neighbours'. The top plate on
TopMetal1 is 2.0 um wide, so neighbouring columns keep the 1.64 um TopMetal1
space, and it reaches Metal2 of its bitline through a Metal5 island beyond
the array's outer end.

5. Extracted loads
==================

The wiring capacitance of each port net, as the sum of every capacitor on it
in the netlist that ``signoff extract signoff/column.toml ns_column`` wrote
(``build/extracted/ns_column.spice``, Magic, capacitance only, typical
values), is given below. It is wiring only: device junctions, the sense
amplifier's input gate and the MIM capacitor are in the devices of that
netlist.

=========  ==============  ============  ======================================
Net        Wiring (fF)     To VSS (fF)   Note
=========  ==============  ============  ======================================
BLT        9.85            5.17          nine cells, precharge, sense input,
                                         run to its capacitor's top plate
BLB        9.86            5.17          equal to BLT within 0.1%
BLR        11.34           7.46          eighteen cells and the Metal4 run
WL0        1.54            0.21          one cell width; WL7 1.52
WLR0       1.84            0.27          one cell width
RWLT       1.15            0.81          reference row, WLR tied to VSS
SAE        5.76            1.35
PCHB       4.02            0.25
OUTT       3.31            0.36          OUTB 3.30; 1.35 of it between them
=========  ==============  ============  ======================================

The table is from the extraction of the column as drawn now, with the
latch at 0.8/0.3 um and the outputs crossing once (``signoff extract
signoff/column.toml ns_column``). ``benches/columnloads.sp`` took its
figures from the extraction before that change (SAE 5.64 fF, PCHB 4.00 fF,
Section 7), 2 % and 0.5 % below these, which was left as it is. The
replica bitline's wiring is set so that it matches an extracted half
bitline (Section 7).

Inner nets of the extracted column are named after the schematic's
hierarchy with the dots made underscores (``xc0/q`` becomes ``xc0_q``). A deck
that instantiates ``ns_column`` itself may still write ``v(xcol.xc0.q)``,
since signoff rewrites it to ``v(xcol.xc0_q)``; a path through a subcircuit
of the deck's own, such as ``v(xdut.xcol0.xc0.q)``, is not rewritten, and
ngspice then refuses the ``.ic`` line.

6. Sign-off
===========

``signoff/column.toml`` (kind analog) lists ``ns_cell``, ``ns_conv6t`` and
``ns_column`` with their corners typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V,
0 C, wcs) and fast (ff, 1.32 V, 85 C, bcs). ``benches/column.sp`` drives the
extracted column through 1 kOhm with 200 ps edges: four reads, '0' and '1' in
each half, with the word line at VDD and the other half's reference word line
at 0.77 VDD, SAE 0.45 ns after the word lines start to rise, and 3 fF on each
output. Its row ``bitline_diff`` holds the smaller differential at the strobe
to at least 60 mV. The figures below are from
``signoff sim signoff/column.toml column --corner CORNER`` on the extracted
column, and ``signoff run signoff/column.toml`` met the row at every corner.

==============  ============  ===========  ====================================
Figure          typ           slow         fast
==============  ============  ===========  ====================================
diff0_mv        219.7         135.3        280.3
diff1_mv        217.5         86.8         409.4
diff_mv         217.5         86.8         280.3
low_input_mv    780.9         875.5        641.4
wrong_reads     0             0            0
==============  ============  ===========  ====================================

The sense trip bench (``benches/sensetrip.sp``, post script
``nerve_split/sensetrip.py``) steps the differential of the extracted
column's bitlines through 10 kOhm in 0.5 mV steps from -10 mV to +10 mV and
back, one SAE pulse with a 130 ps edge a step, at the read '1' common mode.
Its rows ``sense_trip_up`` and ``sense_trip_down`` hold the trip point of
each direction to 3 mV. The run of ``signoff run signoff/column.toml``
after the latch resize gave SIGNOFF PASS with the figures above unchanged
and trip points of -1.25, -1.0 and -0.75 mV at typ, slow and fast, equal in
both directions.

The column bench's strobe swept down to 0.10n (``signoff sim
signoff/column.toml column --corner typ --at
strobe=0.45n,0.20n,0.13n,0.10n,0.08n,0.06n``) reads all four values right
at every strobe: at 0.10n read '1' is 19.96 mV on BLB and 19.97 mV on BLT,
read '0' 32.8 mV on both, and at 0.06n the four reads are right with 6.7 mV
and 15.2 mV.

The strobe is fixed at every corner, so the slow corner, where the reference
cell is weakest on its 0.77 VDD word line, is the tight one for read '1'. No
mismatch was simulated on this row; the macro's mismatch rows stay in
``signoff/nerve_split.toml``.

The same run passes drc (the kit's main and maximal decks, latch-up rules
included) on all three cells, lvs (124 devices and 43 ports of the column),
and pex. The planted fault ``tests/faults/column_missing_contact.patch``
removes the one contact on the precharge gates, and lvs catches it: the gates
of XPT, XPE and XPB are left on a net of their own. A whole run took 16 s of
wall time (drc 14 s, lvs 2 s, pex 2 s, the bench 12 s at three corners, the
fault 2 s, with checks side by side).

A copy of three slices side by side, the middle one mirrored, was also run
through the kit's decks outside sign-off, with no violation, so the slice
tiles at its pitch.

7. Wiring loads of the other columns
====================================

The bitline bench simulates column 0 alone, and ``benches/columnloads.sp``
stands in for the seven other columns on the word lines, reset word lines,
reference rows, SAE and PCHB. Each line carries seven times one column's
wiring as a ``cparasitic``, and seven of each device gate that a column puts
on it. Drains and sources sit where they are when the line switches: the
access devices as in cells holding '0' under precharged bitlines, the reset
devices as in a write with BLR low, the precharge devices and the sense
amplifier's resets on VDD, and its tail on VSS.

The wiring below is the sum of every capacitor on the net, to VSS and to
other nets, in ``build/extracted/ns_column.spice`` as written by ``signoff
extract signoff/column.toml ns_column`` from the layout of commit ea6e860
(Magic, capacitance only, typical values). Device gates are not included.

===========================  ===============  ============  ==================
Net                          Per column (fF)  To VSS (fF)   Seven columns (fF)
===========================  ===============  ============  ==================
WL0, WL8                     1.537            0.212         10.76
WL1 to WL7, WL9 to WL15      1.517 to 1.519   0.212, 0.213  10.62, 10.63
WLR0, WLR8                   1.843            0.269         12.90
WLR1 to WLR6, WLR9 to WLR14  1.524, 1.525     0.232         10.67
WLR7, WLR15                  1.526            0.783         10.68
RWLT, RWLB                   1.160            0.817         8.12
SAE                          5.636            1.322         39.45
PCHB                         4.002            0.257         28.02
===========================  ===============  ============  ==================

Rows 0 and 8 lie next to the periphery, where WLR0 and WLR8 couple 0.85 fF
to the VDD rail. Rows 7 and 15 lie next to the reference row, whose reset
gate line is tied to VSS.
