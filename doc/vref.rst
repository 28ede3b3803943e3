.. ---------------------------------------------------------------------------
.. doc/vref.rst  reference word-line supply design note
.. ---------------------------------------------------------------------------

============================
Reference word-line supply
============================

1. Circuit
==========

``spice/ns_vref.sp`` (``ns_vref MC0 MC1 VREF VDD VSS``) holds an rhigh ladder
of thirty identical units (w = 4 um, l = 3 um, about 1.08 kOhm each at
typical) between VDD and a diode-connected sg13_lv_nmos foot of 3 um by
0.13 um. Every tap is a unit node, so its voltage is the foot voltage plus an
exact ratio of (VDD - foot):

====  ==============  =========  ====================================
Code  Meaning         Unit node  Share of (VDD - foot)
====  ==============  =========  ====================================
10    weaker          16         0.533
00    nominal         18         0.600
01    stronger        20         0.667
11    strongest       22         0.733
====  ==============  =========  ====================================

The taps were moved one unit down (15, 17, 19 and 21) to balance read '0'
and read '1' in the read-failure model, and moved back, because on the
lower taps one mismatch sample latched a wrong read '1' at the sf and fs
corners (``doc/model.rst``, Section 4, and ``doc/design_failures.rst``,
note 13). Every figure of this note is on the taps of the table.

Each of the four taps carries its own cap_cmim of 40 um by 40 um (2.4 pF at
typical), and a transmission gate (PMOS 40 um in four fingers, NMOS 4 um)
connects the selected tap to VREF. A NAND decoder with fast rising and slowly
falling outputs opens the old switch before it closes the new one. The
decoder uses the block's own devices, so the file needs no other include.

To retune a tap, its reservoir and both switch devices move to another unit
node, and ``TAPS`` in ``nerve_split/vrefsettle.py`` changes with them;
``tests/test_vrefsettle.py`` fails while the two disagree. Steps of one unit
are 1/30 of (VDD - foot), 18 mV to 28 mV over the corners below.

2. Reference word-line driver
=============================

Each reference row is driven by ``ns_refdriver`` in ``spice/ns_rowdec.sp``
(``ns_refdriver ENABLE SELECT LINE VREF VDD VSS``). The decoder instantiates
it twice, with REFE and A3 for RWLT and with REFE and A3B for RWLB, and
``benches/vref.sp`` instantiates the same subcircuit, so the supply is
measured on the decoder's own driver. signoff writes the subcircuits of the
library cells' files into each run deck, so the bench can instantiate a
subcircuit of ``ns_rowdec.sp`` (its run decks hold ``ns_refdriver``). The
driver's devices are listed below.

======  ====================  ==========  ===================================
Device  Type                  W (um)      Role
======  ====================  ==========  ===================================
XG      ns_nand2              0.60/0.30   ENABLE and SELECT, drives the gates
XP      sg13_lv_pmos          1.25        source on VREF, bulk on VDD
XN      sg13_lv_nmos          0.30        closes the line
======  ====================  ==========  ===================================

All the charge that XP puts on the line comes from the selected reservoir
through its tap switch, and XP's peak current sets most of the dip on VREF
(Section 4), so XP is kept small. The cost is a slower rise. The table
below compares the reference line with a data word line, both from their
enables to 90 % of the line, in ``benches/rowdec.sp`` (VREF held at
0.7 VDD, under the lowest tap). The bench is not a signoff row. It was run
with ``signoff sim build/rowdec.toml rowdec --corner typ,slow,fast,sf,fs -j 2``,
where ``build/rowdec.toml`` (not committed) includes
``signoff/nerve_split.toml`` and adds the deck as a bench.

=========  =====  =====  =====  =====  =====
Delay, ns  typ    slow   fast   sf     fs
=========  =====  =====  =====  =====  =====
wl_rise    0.247  0.401  0.173  0.308  0.317
rwl_rise   0.257  0.587  0.152  0.316  0.377
=========  =====  =====  =====  =====  =====

This branch's bitline bench at the nominal code (``signoff sim
signoff/nerve_split.toml bitline --corner typ,slow,fast,sf,fs --samples 0
-j 2``, no mismatch) shows
what the slower line costs. Figures are diff0_mv and diff1_mv, first with
the first-cut supply and driver (PMOS 2.5 um), then with the present ones.

=======  ===========  ===========  ===========  ===========
Corner   diff0 first  diff0 now    diff1 first  diff1 now
=======  ===========  ===========  ===========  ===========
typ      143.6        161.6        216.0        200.1
slow     157.6        176.7        185.3        167.5
fast     130.6        142.0        250.7        240.1
sf       135.1        144.2        179.3        171.8
fs       137.4        160.0        209.4        188.0
=======  ===========  ===========  ===========  ===========

The later reference line lowers diff1 by 7 mV to 18 mV and raises diff0 by
9 mV to 23 mV. The smaller of the two rises from 130.6 mV (fast, diff0) to
142.0 mV (fast, diff0), so the reads are better balanced than before.

3. Why one reservoir per tap
============================

With one decoupling capacitor on VREF, every code change recharges it through
the tap's Thevenin resistance. At the slow corner the runs below put the foot
at 0.544 V and the ladder current at 12.5 uA, so the ladder is about
43 kOhm and the weakest tap sees about 10.6 kOhm before any switch
resistance. The step from 10 to 11 is 107 mV there, so the time constant may
be at most 20 ns / ln(107 / 5) = 6.5 ns, which allows at most 0.6 pF. A read
draws about 17 fC from VREF (measured in a hand run at the fast corner with
the first-cut driver), which at 0.6 pF is a dip of about 27 mV before the
reads add up.

A trial variant of the first-cut ``ns_vref`` (units of 1 um by 1 um) with the
four reservoirs replaced by one 0.32 pF cap_cmim on VREF was run by hand in
ngspice with the first-cut ``benches/vref.sp`` (one read) and the kit's corner
models. It gave settle_ns = 21.1 and droop_mv = 33.6 at typ, and
settle_ns = 27.3 and droop_mv = 30.0 at slow. That variant is not in the
project.

With a reservoir per tap, the selected tap is already at its voltage. A code
change shares only the charge of the VREF node (switch junctions and the two
driver sources) with the new reservoir, and a read draws from a 2.4 pF
reservoir instead of a capacitor held small for settling. The cost is area:
four capacitors of 1600 um2 each.

4. Reads at 50 MHz
==================

A read lowers VREF in three ways. The selected reservoir gives the line's
charge, which lowers the tap by the charge over the reservoir. While the line
rises, XP's peak current flows through the tap switch, and its drop adds to
the dip for about 0.1 ns. Between reads the reservoirs recover only through
the ladder, with time constants of tens of nanoseconds, so at a read every
20 ns part of each read's charge is still missing at the next. The missing
part builds up over a train to about the mean read current times the tap's
Thevenin resistance, and only more ladder current or less charge per read
lowers it.

The first-cut design (ladder units of 1 um by 1 um, foot 2 um, reservoirs of
30 um, switch PMOS 32 um, driver PMOS 2.5 um) was run with the present bench
(``signoff sim signoff/nerve_split.toml vref --corner typ,slow,fast,sf,fs
--samples 0 -j 2`` on a copy of the block and driver at those sizes):

=======  ==============  ========  ======  =========
Corner   droop_first_mv  droop_mv  settle  ladder_ua
=======  ==============  ========  ======  =========
typ      21.55           28.58     9.64    14.01
slow     17.79           27.31     10.15   8.27
fast     24.53           28.82     7.85    25.60
sf       19.04           26.18     9.48    10.41
fs       18.47           23.88     7.76    14.59
=======  ==============  ========  ======  =========

Every corner misses 20 mV over the train, and the typical and fast corners
miss it on the first read alone. The missing charge adds 7 mV to 10 mV at
typ, slow and sf, and 4 mV at fast, where the switch drop of the first read
dominates. Each lever was first tried alone in hand runs of the bench's
train (fourteen reads at a fixed code 11, in ngspice with the kit's corner
models), with the first-cut sizes otherwise. Figures are the worst dip in
mV.

=====================================  =====  =====  ===========================
Change from the first cut              slow   fast   Cost
=====================================  =====  =====  ===========================
none                                   26.6   29.4
ladder current doubled (w = 2 um)      22.4   27.5   standby current doubled
reservoirs 40 um                       23.9   26.7   area
switch PMOS 48 um                      23.3   24.4   settling
switch PMOS 64 um                      21.8   22.0   settle_ns 17.9 at slow
driver PMOS 1.5 um                     22.0   23.4   rise time
driver PMOS 1.0 um                     19.4   19.6   rise time
=====================================  =====  =====  ===========================

No single change meets 20 mV with margin, so four are combined: ladder units
of 4 um by 3 um, which match four times better (Section 7) and carry about
1.5 times the current, reservoirs of 40 um, a switch PMOS of 40 um and a
driver PMOS of 1.25 um. The foot grew with the ladder current, from 2 um to
3 um, so the taps stay within 3 mV of the first cut's and the reference cell
sees the same word-line levels.

The train runs at code 01. Its tap is high, so a read draws more charge and
XP drives harder, and it lies near the middle of the ladder, where the
Thevenin resistance and with it the missing charge are large. Code 11 has the
largest first dip and code 00 the slowest recovery. Hand runs of the train at
each fixed code on the present design gave the worst dips below, in mV.

==============  =====  =====  =====  =====
Corner          10     00     01     11
==============  =====  =====  =====  =====
typ             13.62  14.68  15.04  14.90
slow            14.06  14.79  14.86  14.33
fast            13.07  14.25  14.87  15.19
sf              13.01  13.79  13.94  13.58
fs              11.30  12.12  12.45  12.45
ss_cold_low     12.53  13.23  13.39  13.06
ff_hot_low      11.79  12.61  13.04  12.95
ff_cold_high    15.34  16.48  17.10  16.95
ff_passive_wcs  15.65  16.88  17.53  17.40
ss_passive_bcs  11.15  11.77  12.05  11.89
==============  =====  =====  =====  =====

Code 01 gives the largest dip at every corner but fast, where code 11 is
0.3 mV higher. The hand runs hold the code from the start and read up to
0.4 mV above the bench, where the train follows the change from 10 to 01.

5. Bench and figures
====================

``benches/vref.sp`` drives MC0 and MC1 through 1 kOhm with 200 ps edges
through the code sequence 01 11 10 11 00 01 00 10 00 11 01 10 01, which holds
each of the twelve ordered changes once and ends at 01, with 100 ns per code.
VREF feeds two ``ns_refdriver``, each with a row of eight ``ns_refcell`` (BL
and BLR at VDD) and 10 fF of cparasitic wire. REFE comes from an inverter the
size of the timing block's output stage and opens for 2 ns every 20 ns, twenty
times. A3 changes between reads, so the two lines take turns. The deck writes
``vref_wave.txt``, and ``python3 -m nerve_split.vrefsettle`` prints:

- ``settle_ns``: the worst time from a code change (first 50 % crossing of
  MC0 or MC1 at the block's pins) until VREF stays within 5 mV of its value
  1 ns before the next event. The script fails if any change is missing, if
  VREF is still moving by more than 1 mV in the last 10 ns of a hold, or if
  it settles less than 5 ns before the hold ends.
- ``order_step_mv``: the smallest rise in the order 10, 00, 01, 11,
  negative when two codes are swapped, zero for a stuck decoder.
- ``tap_error_mv``: the largest distance between a settled VREF and the tap
  that the unit ratio gives from the foot voltage and VDD at the same moment.
- ``droop_mv``: VREF 1 ns before the first read less its lowest value during
  any read of the train (REFE above half VDD), so the charge still missing
  from earlier reads counts.
- ``droop_first_mv``: the same for the first read alone.
- ``ladder_ua``: the block's mean supply current over the 10 ns before the
  train.

The script also fails if the train has fewer than twelve reads, if a read
opens no line or both, if the lines do not take turns, if the code changes
during the train or the train is not at 01, and if the last dip exceeds the
one two reads before by more than 0.25 mV, which means the train is too short
for the dip to have stopped growing.

6. Results on the schematic
===========================

Each row is from ``signoff sim signoff/nerve_split.toml vref --corner
typ,slow,fast,sf,fs -j 2``, which simulates the schematics of ns_vref,
ns_refcell and the ``ns_refdriver`` of ns_rowdec (no layout exists yet). The
slow corner has rhigh and the MIM at wcs and 0 C. Columns are settle_ns,
order_step_mv, tap_error_mv, droop_mv, droop_first_mv, ladder_ua and the
foot voltage at code 01, without mismatch.

======  ======  =====  ======  =====  =====  =====  =====  ======  =====
Corner  VDD     Temp   settle  order  tap    droop  first  ladder  foot
======  ======  =====  ======  =====  =====  =====  =====  ======  =====
typ     1.20 V  27 C   8.42    45.98  0.28   14.63  10.24  21.41   0.507
slow    1.08 V  0 C    8.56    35.45  0.30   14.41  8.41   12.54   0.544
fast    1.32 V  85 C   6.95    56.77  0.14   14.63  11.98  39.73   0.467
sf      1.08 V  0 C    8.31    36.39  0.22   13.56  9.18   15.94   0.531
fs      1.08 V  85 C   6.65    41.90  0.22   12.14  8.74   22.31   0.449
======  ======  =====  ======  =====  =====  =====  =====  ======  =====

The worst change is 10 to 11 at every corner; that step is 107 mV at slow and
171 mV at fast. Settled VREF at typ is 0.877, 0.923, 0.969 and 1.015 V for
codes 10, 00, 01 and 11. The dip grows from the first read to the last by
4.4 mV at typ, 6.0 mV at slow and 2.6 mV at fast, and the last dip exceeds
the one two reads before by at most 0.06 mV.

The same command runs 24 mismatch samples at each corner (the kit's mismatch
libraries, so ladder, foot, reservoirs, switches and driver all vary), for
the rows vref_order and vref_taps. The ranges over the samples are below.

======  ==============  ===============  ===============  ============
Corner  tap_error_mv    order_step_mv    droop_mv         settle_ns
======  ==============  ===============  ===============  ============
typ     0.60 to 2.17    44.61 to 46.54   14.56 to 15.21   8.23 to 8.67
slow    0.52 to 1.79    34.20 to 36.00   14.36 to 14.86   8.31 to 8.87
fast    0.52 to 2.58    55.30 to 57.36   14.46 to 15.33   6.79 to 7.15
sf      0.48 to 1.72    35.15 to 36.92   13.53 to 14.10   8.11 to 8.58
fs      0.51 to 1.93    40.62 to 42.43   12.05 to 12.63   6.46 to 6.86
======  ==============  ===============  ===============  ============

Every sample meets every row. The worst tap error is 2.58 mV (fast,
sample 22), half the limit of 5 mV.

The rows vref_order and vref_taps now read their levels from a bench of its
own, ``benches/vreftap.sp``: the operating point of the block at each code,
with the reference lines closed and the same drivers and rows as the
transient deck, and the sample's mismatch kept across ``alterparam`` and
``reset``. ``python3 -m nerve_split.vreftap`` reads each row's code back from
the MC pins and computes both figures with the functions above. A run takes
a few seconds where the transient takes about 70, so the 120 runs of the
rows cost minutes instead of 2.3 CPU hours. ``signoff sim
signoff/nerve_split.toml vreftap --corner typ,slow,fast,sf,fs -j 2`` gave
order_step_mv 34.51 mV at the lowest (slow, sample 17) and tap_error_mv
2.67 mV at the highest (fast, sample 22): the same worst samples as the
transient runs above, within 0.3 mV of them. At typ, samples 1 and 2 gave
45.64 and 46.26 mV of step and 0.47 and 1.12 mV of tap error as operating
points, against 45.47 to 46.12 mV and 0.66 to 1.33 mV at the ends of the
transient holds, whose reservoirs are still a fraction of a millivolt from
their final level. The transient deck still prints both figures.

The crossings of ``build/crossings.toml`` (a copy, outside CI, of a file
that includes ``signoff/nerve_split.toml`` and adds five corners) were run
with ``signoff sim build/crossings.toml vref --corner
ss_cold_low,ff_hot_low,ff_cold_high,ff_passive_wcs,ss_passive_bcs -j 2``,
which also ran 24 samples at each. Every row is met at every crossing.

==============  =============================  ======  =====  =====  =====  ======
Corner          Conditions                     settle  order  tap    droop  ladder
==============  =============================  ======  =====  =====  =====  ======
ss_cold_low     ss, 1.08 V, 0 C, passive typ   7.43    34.79  0.22   13.02  15.24
ff_hot_low      ff, 1.08 V, 85 C, passive typ  7.34    43.50  0.21   12.73  23.18
ff_cold_high    ff, 1.32 V, 0 C, passive typ   10.14   55.86  0.37   16.64  24.46
ff_passive_wcs  ff, 1.32 V, 85 C, passive wcs  10.59   58.90  0.42   17.06  25.35
ss_passive_bcs  ss, 1.08 V, 0 C, passive bcs   6.14    33.91  0.12   11.75  19.51
==============  =============================  ======  =====  =====  =====  ======

Over the samples at the crossings, tap_error_mv reached 2.85 mV
(ff_passive_wcs), order_step_mv fell to 32.7 mV (ss_passive_bcs) and
droop_mv reached 17.8 mV (ff_passive_wcs). The fast transistors with slow
passives (ff_passive_wcs) and cold fast transistors (ff_cold_high) dip more
than any project corner, because a strong driver meets a ladder with less
current than at the fast corner.

7. Mismatch of the ladder
=========================

A settled VREF carries no DC current through its switch, so the tap error
comes from the ladder units alone (the foot voltage is measured, not
assumed). The kit's rhigh mismatch model draws the sheet resistance of each
unit with a relative sigma of 5 % (smm_rsh in resistors_mod_mismatch.lib),
and the runs below show the tap error falling with the square root of the
unit's area.

================  ====================================  =============================
Units             Run                                   tap_error_mv
================  ====================================  =============================
1 um by 1 um      24 samples at typ (see below)         1.83 to 6.96, 8 samples over
                                                        5 mV, worst sample 8
4 um by 3 um      24 samples at every corner            0.48 to 2.58, worst fast
                  (Section 6)                           sample 22
================  ====================================  =============================

The first row is from ``signoff sim signoff/nerve_split.toml vref --corner
typ --samples 24 -j 2`` in a working copy with the ladder units set back to
1 um by 1 um and the foot at 2 um, the other changes of Section 4 in place.
Hand runs of the ladder and foot alone (DC operating point, kit mismatch
libraries, seeds 1 to 24, typical corner) gave a worst tap error of 7.1 mV
for units of 1 um by 1 um, 3.7 mV for 2 um by 2 um and 2.1 mV for 4 um by
3 um, close to the inverse square root of the area.

8. Standby current
==================

The ladder has no power-down. It draws its current whenever VDD is up,
in standby as well as in operation, and none of it is in the array's
standby_leakage row, which counts the array alone. The datasheet's standby
current of the macro must add it.

=======  =========  =============
Corner   ladder_ua  Per bit (nA)
=======  =========  =============
typ      21.4       167
slow     12.5       98
fast     39.7       310
sf       15.9       125
fs       22.3       174
=======  =========  =============

Figures are ladder_ua from Section 6; the per-bit column divides by the
128 data bits. At the fast corner the ladder alone is about 39 times the
array's limit of 8 nA per bit. The first-cut ladder drew 14.0 uA at typical
and 25.6 uA at the fast corner. The larger units raised the current by about
1.5 times, which lowers the charge still missing between reads. The supply
budget allows the ladder 30 uA at typical.

9. Open points
==============

- Every figure is from the schematic. The reservoirs, switches and the
  reference rows have no layout, so the VREF node's wire and the word line's
  wire are estimates (10 fF a line in the bench, more than the 4 fF of
  row wire that ``ns_column`` carries).
- The reference cell may be resized. In a copy with NA 30 % wider
  (0.546 um), hand runs of the train at code 01 raised the worst dip by
  0.6 mV to 0.7 mV (typ 15.7 mV, slow 15.6 mV, fast 15.5 mV, ff_cold_high
  17.8 mV, ff_passive_wcs 18.2 mV).
- The bench holds REFE open for 2 ns. In the macro the line closes when the
  sense amplifier fires, earlier, which draws the same charge.
- In hand runs of the first-cut design at fast and slow that saved the
  decoder nodes, VREF rose by up to 80 mV in the first nanosecond of a
  change from 00 to 01, while both switches were open and the switch gates
  were moving. This is inside settle_ns, and the code is static during
  reads.
