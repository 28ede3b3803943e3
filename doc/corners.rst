.. ---------------------------------------------------------------------------
.. doc/corners.rst  block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

=================================
nerve-split crossings of the ranges
=================================

1. Crossing corners
===================

The locked corners pair slow devices with a low supply, cold, and fast
devices with a high supply, hot. Each block's shortest bench was also run
once, outside CI, at the five crossings below, which the specification's
ranges allow. They are defined in ``benches/crossings.toml``, which includes
``signoff/nerve_split.toml`` and adds only these corners, so every bench,
row and limit is the project's own. Passives are at the kit's typical values
unless named.

==============  =======  ======  ======  ============================
Corner          Process  VDD     Temp    Passives (rhigh, MIM)
==============  =======  ======  ======  ============================
ss_cold_low     ss       1.08 V  0 C     typical
ff_hot_low      ff       1.08 V  85 C    typical
ff_cold_high    ff       1.32 V  0 C     typical
ff_passive_wcs  ff       1.32 V  85 C    wcs
ss_passive_bcs  ss       1.08 V  0 C     bcs
==============  =======  ======  ======  ============================

Every figure below is from the schematic blocks with the column extracted
from its layout, on the resized cell and the timing with the dummy row. The
cell, leakage and access runs were made before the reference word-line
driver was cut from 2.5 um to 1.25 um (Section 6). That change moved the
nominal bitline differentials at the five corners by up to 23 mV, read '1'
down and read '0' up; the bitline crossings of Section 3 were run again
after it and after the sense amplifier's resize, the others were not.
No block stopped working at a crossing and no row was missed, so no crossing
became a corner of ``signoff/nerve_split.toml``.

2. Cell
=======

The cell rows set 1.08 V at 0 C and 85 C themselves, so the first run gives
the crossings' process at the rows' conditions, and a second run sets
1.32 V, where the fast crossings sit::

    signoff sim benches/crossings.toml cell --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs --samples 40
    signoff sim benches/crossings.toml cell --corner ff_cold_high,ff_passive_wcs --samples 40 --at vdd=1.32 --at temp=0,85

The table gives the worst mean less three sigma of 40 samples in mV.

=====================================  =========  ==========  =================
Run                                    read_snm   write       where (worst)
                                                  _margin
=====================================  =========  ==========  =================
all five at 1.08 V, 0 C and 85 C       156.5      205.2       ff_hot_low 85 C
                                                              and ss_cold_low
                                                              0 C
ff_cold_high and ff_passive_wcs,       171.8      419.2       ff_cold_high
1.32 V, 0 C and 85 C                                          85 C and 0 C
=====================================  =========  ==========  =================

The passives do not enter the cell bench, so the two passive crossings
repeat their device corners' figures.

3. Bitline and sense amplifier
==============================

Made by::

    signoff sim benches/crossings.toml bitline --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs --samples 24
    signoff sim benches/crossings.toml offset --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs --samples 24

These runs were made on the sense amplifier with its 0.8/0.3 um latch, the
crossing outputs, the column loads of ``benches/columnloads.sp`` and the
dummy row's extracted wiring. The table gives the least figure over 24
mismatch samples at each crossing's own temperature (the row limits are
60 mV for both differentials, 100 ps for the precharge margin and no wrong
read); the precharge margin is the lesser of the crossing's temperature and
0 C, and the offset is the in-place sigma over the same 24 seeds.

==============  ========  ========  ============  ===========  =======  ===============
Corner          diff0     diff1     lower input   precharge    wrong    offset sigma
                (mV)      (mV)      (mV)          margin (ps)  reads    '0' / '1' (mV)
==============  ========  ========  ============  ===========  =======  ===============
ss_cold_low     140.3     148.1     677.4         314.7        0        11.9 / 16.1
ff_hot_low      110.4     155.5     730.4         152.0        0        15.0 / 23.0
ff_cold_high    143.3     191.9     896.0         104.9        0        16.9 / 23.6
ff_passive_wcs  135.5     185.6     918.3         118.7        0        18.4 / 26.4
ss_passive_bcs  131.5     161.0     669.9         302.5        0        11.9 / 16.3
==============  ========  ========  ============  ===========  =======  ===============

The smallest read '0' differential, 110.4 mV, is at ff_hot_low, where fast
devices at the low supply discharge the bitline fastest against the
replica's fixed share of swing. The worst differential is at least 6.8
times the offset sigma of the same read at every crossing, the least at
ff_hot_low for read '1' (155.5 mV against 23.0 mV). The precharge margin is
smallest at fast devices, high supply and cold (104.9 ps), 4.9 ps above its
limit.

4. Leakage
==========

Made by::

    signoff sim benches/crossings.toml leakage --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs

==============  ============  ==========  ==========
Corner          na_per_bit    na_zero     na_one
==============  ============  ==========  ==========
ss_cold_low     0.0067        0.0072      0.0062
ff_hot_low      2.218         2.039       2.396
ff_cold_high    0.145         0.169       0.121
ff_passive_wcs  2.637         2.462       2.812
ss_passive_bcs  0.0067        0.0072      0.0062
==============  ============  ==========  ==========

The limit is 8 nA per bit at the fast corner. The worst crossing,
ff_passive_wcs, stays at a third of it.

5. Access
=========

The access row sets 1.08 V at 0 C and 85 C itself, so every crossing runs
at the rows' conditions with its own process and passives. Made by::

    signoff sim benches/crossings.toml access --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs

The table gives the clock-to-output time in ns, the worse of read '0' and
read '1', against the 6 ns limit.

==============  ========  ========
Corner          0 C       85 C
==============  ========  ========
ss_cold_low     2.993     2.953
ff_hot_low      1.817     1.821
ff_cold_high    1.817     1.821
ff_passive_wcs  1.843     1.849
ss_passive_bcs  2.952     2.910
==============  ========  ========

ff_cold_high repeats ff_hot_low, because the row sets the supply and both
temperatures. The slowest, 2.993 ns at ss_cold_low and 0 C, leaves half the
limit.

6. Reference supply
===================

Made on the final reference supply and driver (ladder units of 4 by 3 um,
2.4 pF reservoirs, 40 um tap switches, 1.25 um driver PMOS), on the
first-cut reference cell, by::

    signoff sim benches/crossings.toml vref --corner ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs

The vref_order and vref_taps rows carry 24 samples, so each crossing ran
them too. The table gives the nominal run; settling is the worst code
change, droop the worst dip over twenty reads at code 01.

==============  ========  ========  ========  ========  ==========
Corner          settle    order     tap       droop     ladder
                (ns)      (mV)      (mV)      (mV)      (uA)
==============  ========  ========  ========  ========  ==========
ss_cold_low     7.43      34.79     0.22      13.02     15.24
ff_hot_low      7.34      43.50     0.21      12.73     23.18
ff_cold_high    10.14     55.86     0.37      16.64     24.46
ff_passive_wcs  10.59     58.90     0.42      17.06     25.35
ss_passive_bcs  6.14      33.91     0.12      11.75     19.51
==============  ========  ========  ========  ========  ==========

Over the samples the worst figures were 2.85 mV of tap error, a 32.7 mV
step and a 17.8 mV dip, against 5 mV, 20 mV and 20 mV. The fast devices at
the high supply with wcs passives dip more and settle more slowly than any
locked corner, but stay within every limit. The resized reference cell's
NA (0.39 um against 0.42 um) draws less charge from VREF than the cell these
runs used.
