.. ---------------------------------------------------------------------------
.. doc/cell.rst  bit cell, reference cell and their margins
.. ---------------------------------------------------------------------------

=====================================
nerve-split bit cell and margins
=====================================

1. Design
=========

The bit cell (``ns_cell``) is the asymmetric dual-word-line 6T described in
Section 2 of *Asymmetric 6T SRAM with Two-phase Write and Split Bitline
Differential Sensing for Low Voltage Operation*. Inverter P1-N1 drives the
stored node Q and is n-strong. Inverter P2-N2 drives QB with a minimum P2.
NA connects Q to BL under WL, and NR connects QB to BLR under WLR.
The cell is written as two half cells, ``ns_cell_left`` (P1, N1, NA) and
``ns_cell_right`` (P2, N2, NR), so that the cell bench can open the loop
between them.

The device sizes are listed below. Every gate is 0.13 um long and every device
is one finger.

======  ============  ========  ===============================================
Device  Half          W (um)    Reason
======  ============  ========  ===============================================
P1      left          0.15      minimum, so NA wins the write phase
N1      left          0.52      n-strong, holds '0' against NA in a read
NA      left          0.39      widest that keeps the read lobe level with the
                                write margin (N1/NA = 1.33)
P2      right         0.15      minimum, since a wider P2 resists NR in the
                                reset phase
N2      right         0.22      above minimum for matching of the read trip
                                point, free under NR's stripe
NR      right         0.38      the rest of the width sum
======  ============  ========  ===============================================

In this kit a 0.15 um PMOS carries less current than a 0.15 um NMOS, so
P2-N2 is n-strong at every size that the width sum allows. The cell keeps
the paper's n-strong left inverter, enlarged access device and widened
reset device. The asymmetry of the right inverter is given up, for the
reasons in Section 5.

The reference cell (``ns_refcell``) repeats the six devices with the same
sizes. QB is strapped to VDD and the gate of NR to VSS, so Q holds '0' and BL
discharges through NA and N1 alone when the row decoder raises WL to VREF. A
test compares the device sizes of the two files.

2. Area
=======

The comparison cell (``ns_conv6t``) is a conventional 6T with PD 0.45 um,
PG 0.30 um and PU 0.15 um, sized for the kit's ordinary logic rules without
SRAM rule waivers. Following Section 2.2 of the paper, both cells are compared
by the sum of the device widths across the cell, which sets its width at equal
height. The sums are given below.

=================  ======================================  ===========
Cell               Sum                                     Width (um)
=================  ======================================  ===========
conventional 6T    2 (max(PD, PG) + PU)                    1.20
asymmetric 6T      max(N1, NA) + P1 + P2 + max(N2, NR)     1.20
=================  ======================================  ===========

Both cells use 0.13 um gates throughout, so no gate was lengthened on one
side of the comparison only. Both are drawn (``doc/layout.rst``), and
``signoff run signoff/column.toml`` gives ``area_um2`` of 8.487 um2 for the
asymmetric cell and 8.755 um2 for the conventional cell, from the drawn
layouts. The asymmetric cell is the smaller by 3.1 %.

3. Margin bench
===============

``benches/cell.sp`` runs two dc analyses on one mismatch sample, and
``python3 -m nerve_split.cellmargin`` turns the tables that it writes into the
figures below.

=============  ================================================================
Figure         Definition
=============  ================================================================
rsnm_mv        side of the largest square in the smaller butterfly lobe, read
               condition (WL and BL at VDD, WLR at 0, BLR at VDD)
wm_reset_mv    VDD less the WLR level at which the cell flips from '0' to
               '1', with BLR at 0, BL at VDD and WL at 0
wm_write_mv    VDD less the WL level at which the cell flips from '1' to '0',
               with BL and BLR at 0 and WLR at 0
wm_mv          the smaller of wm_reset_mv and wm_write_mv
conv_rsnm_mv   the conventional cell's read SNM, smaller lobe, both access
               devices on with BL and BLB at VDD
conv_wm0_mv    the conventional cell's VDD less the WL level at which it
               flips from '1' to '0', with BL at 0 and BLB at VDD
conv_wm1_mv    the same from '0' to '1', with BL at VDD and BLB at 0
conv_wm_mv     the smaller of conv_wm0_mv and conv_wm1_mv
=============  ================================================================

The butterfly comes from the two half cells with their inputs tied to one
sweep. The square is found on rotated axes (Seevinck, List and Lohstroh), so
it is the widest gap between the curves along a line of slope one. A cell
left with one stable state has no enclosed lobe, and its figure is 0.

The write margins come from a single cell under one dc sweep. WLR rises first
with the cell holding '0', and WL then rises on the '1' that the reset left,
which is the two-phase write of the macro at a slow pace. A dc sweep starts
each point from the previous solution, so the cell keeps its state until that
state disappears. The flip is taken where Q and QB cross. The cell must hold
the old bit where the line leaves 0 and the new bit where the line reaches
VDD, otherwise the script stops with an error and prints no figure.

The conventional cell (``ns_conv6t``, built from two ``ns_conv6t_half``)
runs under the same conditions in the same deck. Its butterfly comes from
its two halves, and its own dc sweep writes '0' into Q, closes the word line
and swaps the bitlines over a 0.2 V gap of the sweep, then writes '1'. Each
write sweep is a dc analysis of its own, because a flip makes ngspice fall
back to gmin stepping for the whole circuit, which in a first version of the
deck moved the other cell's flip point by 30 mV.

Every butterfly and every swept cell is a separate instance with its own
mismatch draw within the sample, so a read SNM and a write margin of one
sample do not come from the same devices. wm_mv and conv_wm_mv each compare
the two writes of one instance. Runs take about one second each.

4. Results
==========

All figures in this section are from the schematic. Each corner was run as::

    signoff sim signoff/nerve_split.toml cell --corner CORNER --samples 40

with the rows' conditions of 1.08 V at 0 C and 85 C. The table gives the
mean less three standard deviations over 40 samples, in mV, for both cells,
each at the worse of the two temperatures, against limits of 90 mV for the
read SNM and 150 mV for the write margin.

======  ==========  ==========  ==========  ==========  ===========  ===========
Corner  rsnm        conv rsnm   wm          conv wm     wm_reset     wm_write
======  ==========  ==========  ==========  ==========  ===========  ===========
typ     174.8       177.3       222.5       236.0       222.7        216.1
slow    191.7       194.7       205.2       221.3       207.8        197.0
fast    156.5       159.8       261.3       260.9       261.4        252.5
sf      201.7       202.5       182.2       190.6       183.0        173.8
fs      146.7       151.5       279.8       289.7       281.6        271.6
======  ==========  ==========  ==========  ==========  ===========  ===========

The read SNM is weakest at fs, 85 C (146.7 mV) and the write margin at sf,
0 C (182.2 mV), for both cells. The asymmetric cell's read SNM has a
standard deviation of about 17 mV, the conventional cell's about 7 mV,
because the conventional figure is the smaller of two lobes of similar
size in every sample. The asymmetric cell leads only in the write margin
at the fast corner.

5. Sizing against the conventional cell
=======================================

The cell was resized within the width sum to maximise the smaller of its
two ratios to the conventional cell, read SNM and write margin, each as mean
less three sigma at its worst corner. The first cut reached 0.760 and 0.970.

The nominal trade-off was mapped first, without mismatch, by a grid of 150
sizings at the sf and fs corners (N1 0.40 to 0.64 um, NA 0.26 um to N1,
P2 0.15 to 0.35 um, NR the rest of the sum, P1 and N2 at 0.15 um). It showed
three things. A wider P2 gains only 1 to 3 mV of read SNM for each 0.05 um
but costs the reset phase 20 to 40 mV, because it resists NR. NA moves read
SNM and write margin in opposite directions by about 4 mV and 9 mV for each
0.02 um. No nominal sizing led the conventional cell in both figures; the
best balanced one reached 0.948 and 0.964.

Trials with mismatch followed, every one with 40 samples at sf and fs at
0 C and 85 C and 1.08 V, made by ``make cellsizing`` (``nerve_split/cellsizing.py``
writes each trial's copy of ``spice/ns_cell.sp`` under ``build/sizing`` and
runs ``signoff sim`` on it). The table gives each trial in the order run,
with the worst mean less three sigma of both cells in mV. The conventional
cell gave 151.5 mV and 190.6 mV in every trial.

=========  ====  ====  ====  ====  ====  ====  ======  ======  =====  =====
Trial      N1    NA    P1    P2    N2    NR    rsnm    wm      rsnm   wm
                                               (mV)    (mV)    ratio  ratio
=========  ====  ====  ====  ====  ====  ====  ======  ======  =====  =====
first_cut  0.48  0.42  0.15  0.20  0.15  0.37   115.1   184.9  0.760  0.970
t02        0.48  0.42  0.15  0.15  0.15  0.42   116.3   197.7  0.768  1.037
t03        0.50  0.36  0.15  0.15  0.15  0.40   133.6   163.3  0.882  0.857
t04        0.52  0.36  0.15  0.15  0.15  0.38   137.7   164.9  0.909  0.865
t05        0.48  0.42  0.15  0.15  0.30  0.42   129.3   197.1  0.853  1.034
t06        0.48  0.38  0.15  0.20  0.20  0.37   138.3   175.0  0.913  0.918
t07        0.50  0.38  0.15  0.15  0.15  0.40   129.1   176.1  0.852  0.924
t08        0.48  0.42  0.15  0.15  0.42  0.42   121.4   194.6  0.801  1.021
t09        0.50  0.38  0.15  0.15  0.40  0.40   135.4   173.2  0.894  0.909
t10        0.52  0.38  0.15  0.15  0.38  0.38   140.8   175.0  0.929  0.918
t11        0.48  0.40  0.15  0.20  0.37  0.37   127.3   180.6  0.840  0.948
t12        0.50  0.40  0.15  0.15  0.40  0.40   131.1   185.0  0.865  0.971
t13        0.52  0.40  0.15  0.15  0.38  0.38   136.5   182.9  0.901  0.960
t14        0.54  0.38  0.15  0.15  0.36  0.36   146.1   172.0  0.964  0.902
t15        0.50  0.38  0.15  0.20  0.35  0.35   137.2   169.4  0.906  0.889
t16        0.52  0.39  0.15  0.15  0.30  0.38   143.9   180.9  0.950  0.949
t17        0.53  0.38  0.15  0.15  0.37  0.37   143.5   174.2  0.947  0.914
t18        0.52  0.38  0.15  0.15  0.30  0.38   146.0   176.5  0.964  0.926
t19        0.52  0.38  0.15  0.15  0.25  0.38   148.5   177.6  0.980  0.932
chosen     0.52  0.39  0.15  0.15  0.22  0.38   146.7   182.2  0.968  0.956
t21        0.52  0.40  0.15  0.15  0.25  0.38   144.2   184.5  0.952  0.968
t22        0.52  0.39  0.15  0.15  0.25  0.38   146.3   181.6  0.966  0.953
t23        0.52  0.39  0.15  0.15  0.20  0.38   145.8   182.2  0.962  0.956
=========  ====  ====  ====  ====  ====  ====  ======  ======  =====  =====

The trials show the cause of the read SNM gap. With N2 at its minimum the
asymmetric cell's read SNM spreads with a sigma of about 18 mV, against
7 mV for the conventional cell, since its one lobe rests on the trip point
of the smallest devices. Widening N2, which costs nothing under NR's
stripe, cut the spread and raised the worst figure by 13 mV at once (t02
against t05), but a wide N2 lowers the trip point, so the best N2 lies near
0.22 um. What remains is the balance between N1/NA, which sets the read
lobe, and NA against P1, which sets the write phase. Along it the two
ratios trade one for the other (t10, t13, t14 and t16 to t23), and no trial
put both at 1.

The sizing chosen is ``chosen``: 0.968 for read SNM and 0.956 for write
margin at the worst corners, against 0.760 and 0.970 for the first cut. In
this kit both ratios at 1 are out of reach within the width sum and equal
gate lengths, after 23 trials with mismatch and the nominal grid above. The
asymmetric cell trails the conventional cell by 4.8 mV in read SNM and
8.4 mV in write margin, while it is 3.1 % smaller as drawn. The
per-corner goals of ``signoff/nerve_split.toml`` that compare the two cells
stay listed in ``signoff/pending`` with these figures.

6. Read current, leakage and hold
=================================

The figures in this section come from short decks run by hand outside
signoff, with each corner's process models and no mismatch, on the
first-cut sizes (N1 0.48, NA 0.42, P1 0.15, P2 0.20, N2 0.15, NR 0.37 um).
They were not run again for the present sizes, whose read path is held by
the bitline and access rows on the extracted column. The read
current flows from BL held at VDD through NA and N1 of a cell storing '0'
with WL at VDD. The time is that for 200 mV on a 20 fF half bitline at that
current.

=============  ===========  ===============  =============  ===============
Corner         Read (uA)    Q in read (mV)   200 mV (ps)    Hold SNM (mV)
=============  ===========  ===============  =============  ===============
tt 27 C 1.20   90.1         176              44             473
tt 27 C 1.08   63.3         148              63             438
ss 0 C 1.08    50.1         128              80             465
sf 0 C 1.08    56.4         136              71             450
fs 85 C 1.08   68.5         168              58             400
ff 85 C 1.32   130.9        242              31             450
ff 0 C 1.32    144.1        225              28             490
=============  ===========  ===============  =============  ===============

The hold SNM is the smaller lobe with WL and WLR at 0 and BL and BLR at VDD.

Standby leakage was taken at the end of a 5 ns transient, at ff, 1.32 V and
85 C, with WL and WLR at 0 and BL and BLR held at VDD. It counts the current
from VDD, BL and BLR.

=====================  ===========  ===================================
Cell and state         Total (nA)   Share from BL or BLR (nA)
=====================  ===========  ===================================
ns_cell storing '0'    2.09         0.72 (BL, through NA)
ns_cell storing '1'    2.48         0.64 (BLR, through NR)
ns_cell mean           2.28
ns_refcell             2.09         0.72 (BL, through NA)
ns_conv6t              2.12
=====================  ===========  ===================================

7. First-cut sizing steps
=========================

The first-cut sizes were reached in three steps, each run with the margin bench at
1.08 V on every corner at 0 C and 85 C. The first two steps used an earlier
form of the bench, which swept WLR and WL with 40 ns transient ramps. Those
ramps read both write margins 10 to 12 mV lower than the dc sweeps now in use
(sf, 0 C, first-cut sizes), because the flip lags the point where the old state
disappears.

1. N1 0.40, NA 0.30, P1 0.15, P2 0.25, N2 0.15 and NR 0.30 um, against a
   conventional cell of PD 0.40, PG 0.28 and PU 0.15 um (sum 1.10 um). With
   16 samples the sf corner at 0 C gave wm_reset_mv from 126.9 to 180.3 mV
   (sigma 16.4) and wm_write_mv from 152.1 to 209.4 mV (sigma 15.3), so both
   write rows failed. rsnm_mv at fs, 85 C ranged from 147.1 to 216.4 mV
   (sigma 20.6).
2. N1 0.45, NA 0.40, P2 0.20 and NR 0.40 um, against a conventional cell of
   PD 0.45, PG 0.30 and PU 0.15 um (sum 1.20 um). With 40 samples all rows
   were met. The tightest were wm_write_mv at sf, 0 C (163.2 mV) and rsnm_mv
   at fs, 85 C (112.8 mV), while wm_reset_mv had 39 mV to spare.
3. Width moved from NR to N1 and NA, giving the first-cut sizes (trial
   first_cut of Section 5). With the ramp bench and 40 samples the worst
   figures were 115.1 mV (rsnm_mv), 173.0 mV (wm_reset_mv) and 173.4 mV
   (wm_write_mv).

The sizes of steps 2 and 3 were chosen from single runs without mismatch at
sf, 0 C and fs, 85 C, over N1 from 0.40 to 0.50 um, NA from 0.30 to 0.45 um,
P2 from 0.15 to 0.25 um and NR from 0.30 to 0.45 um.
