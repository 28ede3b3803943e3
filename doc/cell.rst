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
stored node Q and is n-strong. Inverter P2-N2 drives QB and is p-strong, with a
minimum N2. NA connects Q to BL under WL, and NR connects QB to BLR under WLR.
The cell is written as two half cells, ``ns_cell_left`` (P1, N1, NA) and
``ns_cell_right`` (P2, N2, NR), so that the cell bench can open the loop
between them.

The device sizes are listed below. Every gate is 0.13 um long and every device
is one finger.

======  ============  ========  ===============================================
Device  Half          W (um)    Reason
======  ============  ========  ===============================================
P1      left          0.15      minimum, so NA wins the write phase
N1      left          0.48      n-strong, holds '0' against NA during a read
NA      left          0.42      enlarged for the write phase, kept below N1
P2      right         0.20      p-strong, raises the trip point seen by Q
N2      right         0.15      minimum
NR      right         0.37      widened to overpower P2 in the reset phase
======  ============  ========  ===============================================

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
side of the comparison only.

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

The butterfly halves and the swept cell are separate instances, each with its
own mismatch draw within the sample. wm_mv always compares the two phases of
the same devices. Runs take about one second each.

4. Results
==========

All figures in this section are from the schematic. The margins below were
made by::

    signoff sim signoff/nerve_split.toml cell --corner typ,slow,fast,sf,fs \
        --samples 40 --at vdd=1.08 -j 2

The temperature of each run came from the rows, so every corner ran at 0 C
and 85 C. The table gives the mean and the mean less three standard
deviations over 40 samples, in mV, against limits of 90 mV for rsnm_mv and
150 mV for each write figure.

======  ========  ==========  ==========  ===========  ===========  ========
Corner  Temp (C)  rsnm mean   rsnm -3s    reset -3s    write -3s    wm -3s
======  ========  ==========  ==========  ===========  ===========  ========
typ     0         219.6       168.6       237.0        227.3        234.5
typ     85        198.4       146.0       271.6        274.4        272.0
slow    0         240.2       192.4       213.3        210.8        213.2
slow    85        223.0       173.2       245.3        252.7        246.0
fast    0         195.6       142.1       260.5        259.4        261.5
fast    85        172.5       117.9       292.9        301.3        292.7
sf      0         246.1       195.4       183.8        185.0        184.9
sf      85        227.3       175.8       215.3        226.0        215.2
fs      0         192.3       140.6       289.2        282.4        288.0
fs      85        168.5       115.1       324.5        328.0        325.3
======  ========  ==========  ==========  ===========  ===========  ========

The read margin is weakest on the fs and fast corners at 85 C (115.1 mV and
117.9 mV). Both write phases are weakest at sf, 0 C (183.8 mV reset,
185.0 mV write). The standard deviation is about 17 mV for the read margin,
14 mV for the reset phase and 20 mV for the write phase.

The same command at 1.32 V and 85 C on the fast and fs corners gave a read
margin of 125.5 mV and 124.6 mV (mean less three sigma, 40 samples), and
write figures of at least 424 mV on the same statistic.

5. Read current, leakage and hold
=================================

The figures in this section come from short decks run by hand outside
signoff, with each corner's process models and no mismatch. The read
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

6. Sizing steps
===============

The sizes were reached in three steps, each run with the margin bench at
1.08 V on every corner at 0 C and 85 C. The first two steps used an earlier
form of the bench, which swept WLR and WL with 40 ns transient ramps. Those
ramps read both write margins 10 to 12 mV lower than the dc sweeps now in use
(sf, 0 C, final sizes), because the flip lags the point where the old state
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
3. Width moved from NR to N1 and NA, giving the sizes of Section 1. With the
   ramp bench and 40 samples the worst figures were 115.1 mV (rsnm_mv),
   173.0 mV (wm_reset_mv) and 173.4 mV (wm_write_mv). The dc bench gives the
   table of Section 4.

The sizes of steps 2 and 3 were chosen from single runs without mismatch at
sf, 0 C and fs, 85 C, over N1 from 0.40 to 0.50 um, NA from 0.30 to 0.45 um,
P2 from 0.15 to 0.25 um and NR from 0.30 to 0.45 um.
