.. ---------------------------------------------------------------------------
.. doc/sizing.rst  device tables and periphery sizing
.. ---------------------------------------------------------------------------

==================================
Device tables and periphery sizing
==================================

1. Tables
=========

The periphery is sized from tables that ``make tables`` writes into
``build/tables``. The command runs ``nerve_split/tables.py``, which simulates
the kit's schematic-level sg13_lv models in ngspice at the three corners below
and writes four CSV files. No layout parasitics enter these figures.

=======  =======  ======  =====
Corner   Process  VDD     Temp
=======  =======  ======  =====
typ      tt       1.20 V  27 C
slow     ss       1.08 V  0 C
fast     ff       1.32 V  85 C
=======  =======  ======  =====

Every device is one finger of 1 um width with the junction areas of the
project's convention. The files hold the following.

=================  ==========================================================
File               Contents
=================  ==========================================================
gmid_nmos.csv      ID/W and gm/ID against VGS at VDS = VDD/2, for L = 0.13,
                   0.18, 0.26 and 0.5 um
gmid_pmos.csv      the same for the PMOS, with VGS and ID as magnitudes
delay.csv          fanout-of-4 inverter delay, on-current per um at
                   VGS = VDS = VDD and L = 0.13 um, and gate capacitance per
                   um with a formed channel
leakage.csv        off-current per um at VGS = 0 and VDS = VDD, both devices,
                   every length and corner
=================  ==========================================================

gm/ID is taken as the slope of ln(ID) against VGS on a 10 mV grid. The FO4
stage is the shared inverter size (0.30 um NMOS, 0.45 um PMOS), loaded by
four copies of itself, and its delay is the mean of the two edges at VDD/2.

2. Device figures
=================

The switching figures below set every delay estimate in the periphery.

======  ========  ===========  ===========  ===========  ===========
Corner  FO4 (ps)  Ion N        Ion P        Cg N         Cg P
                  (uA/um)      (uA/um)      (fF/um)      (fF/um)
======  ========  ===========  ===========  ===========  ===========
typ     76.2      400          211          1.69         1.43
slow    122.6     231          122          1.58         1.33
fast    54.1      582          337          1.79         1.52
======  ========  ===========  ===========  ===========  ===========

The slow corner is 1.6 times slower than typical at a fixed fanout, and the
PMOS delivers a little over half the NMOS current per um at every corner.

The table below gives gm/ID landmarks of the NMOS at typical. Weak inversion
reaches about 28 /V at 0.13 um, which is 1/(n UT) with n near 1.4.

======  ===========  ==================  ==================
L (um)  peak gm/ID   VGS, ID/W at        VGS, ID/W at
        (1/V)        gm/ID = 15          gm/ID = 10
======  ===========  ==================  ==================
0.13    27.6         0.50 V, 5.3 uA/um   0.61 V, 20.5 uA/um
0.18    29.1         0.45 V, 5.3 uA/um   0.55 V, 18.4 uA/um
0.26    30.1         0.41 V, 4.7 uA/um   0.50 V, 15.3 uA/um
0.50    31.0         0.36 V, 3.1 uA/um   0.45 V, 9.5 uA/um
======  ===========  ==================  ==================

3. Leakage
==========

The leakage budget uses the fast corner at 1.32 V and 85 C. Off-current per
um at VDS = VDD is given below.

======  ============  ============
L (um)  NMOS (nA/um)  PMOS (nA/um)
======  ============  ============
0.13    1.9           4.3
0.18    4.3           1.3
0.26    8.4           0.65
0.50    13.1          0.33
======  ============  ============

The NMOS leaks more as its gate gets longer. Its threshold falls with length
in these models (VGS at gm/ID = 10 drops from 0.61 V at 0.13 um to 0.45 V at
0.5 um), so a longer gate on NA, NR or N1 raises the cell's leakage instead
of cutting it. Only the PMOS gains from length. At minimum length the NMOS
figure is about 1.9 nA/um.

4. Sizing rules
===============

Loads are estimated from the gate capacitance of Section 2. A 0.3 um cell
access gate presents about 0.5 fF at typical, so a row of eight cells plus
5 fF of wire is about 9 fF. Path delays are first estimated in FO4 stages
and carried to the slow corner by the factor of 1.6. Where the rising edge
is the timed one, the PMOS is given about twice the NMOS width, from the
on-current ratio. Edges that only close a path keep smaller devices.

5. Row decoder
==============

The decoder in ``spice/ns_rowdec.sp`` takes the enable through four gates to
a word line. Both predecoders and the row gates are on that path.

=======================  ==========================  ========================
Stage                    Devices (W in um, L 0.13)   Load
=======================  ==========================  ========================
A1A0 line (WL or WLR)    NAND2 0.9/0.6, inverter     four row NANDs, 8 fF wire
                         0.9/2.2
A3A2 line                OAI21 1.0 (enables), 1.2    eight row NANDs, 8 fF
                         (match), inverter 0.6/3.0   wire
Row                      NAND2 0.7/0.5, inverter     eight cell gates, 5 fF
                         0.6/2.0                     wire
Reference row            NAND2 0.6/0.3, PMOS 1.25    eight reference cells,
                         on VREF, NMOS 0.3           5 fF wire
Dummy row                predecoder pair and row     eight access gates,
                         driver as above, from WLED  5 fF wire
=======================  ==========================  ========================

Four stages at typical FO4 give an estimate near 0.3 ns. Each stage came
out faster than an FO4 stage, and the enable-to-word-line rise (50% of the
enable to 90% of the line) is 0.25 ns at typical. The A3A2 line needs the
OR of both enables. An OAI21 forms it in the same stage as the match, so
that line rises with the A1A0 lines. The decoder has 324 transistors.

The figures below come from ``benches/rowdec.sp``, now the signoff bench of
the row ``rowdec_wrong_lines``, made by ``signoff sim
signoff/nerve_split.toml rowdec --corner typ,slow,fast,sf,fs``. The bench
drives the address through 1 kOhm with 200 ps edges, drives each enable
from an inverter the size of the timing block's output stage, and loads
row 0 and both reference rows with cells. The reference supply is 0.7 VDD,
a little under the ladder's lowest tap.

==========  ====  =====  ====  ====  ====
Figure      typ   slow   fast  sf    fs
==========  ====  =====  ====  ====  ====
wl_rise     0.25  0.40   0.17  0.31  0.32
wl_fall     0.34  0.56   0.25  0.43  0.44
wlr_rise    0.25  0.40   0.18  0.32  0.32
rwl_rise    0.25  0.58   0.15  0.31  0.37
==========  ====  =====  ====  ====  ====

The reference row rises more slowly than a word line since its PMOS was cut
to 1.25 um to hold VREF's droop (``doc/vref.rst``), 0.58 ns against 0.40 ns
at the slow corner.

All delays are in ns. wrong_lines was 0 in every run. The planted fault
``tests/faults/predecoder_drops_a2.patch``, whose first high-pair match
takes A3 on both inputs, made the bench count 4 wrong lines at every
corner.
