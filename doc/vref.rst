.. ---------------------------------------------------------------------------
.. doc/vref.rst  reference word-line supply design note
.. ---------------------------------------------------------------------------

============================
Reference word-line supply
============================

1. Circuit
==========

``spice/ns_vref.sp`` (``ns_vref MC0 MC1 VREF VDD VSS``) holds an rhigh ladder
of thirty identical units (w = 1 um, l = 1 um, about 1.7 kOhm each at
typical) between VDD and a diode-connected sg13_lv_nmos foot of 2 um by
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

Each of the four taps carries its own cap_cmim of 30 um by 30 um (1.35 pF at
typical), and a transmission gate (PMOS 32 um in four fingers, NMOS 4 um)
connects the selected tap to VREF. A NAND decoder with fast rising and slowly
falling outputs opens the old switch before it closes the new one. The
decoder uses the block's own devices, so the file needs no other include.

To retune a tap, its reservoir and both switch devices move to another unit
node, and ``TAPS`` in ``nerve_split/vrefsettle.py`` changes with them;
``tests/test_vrefsettle.py`` fails while the two disagree. Steps of one unit
are 1/30 of (VDD - foot), 18 mV to 28 mV over the corners below.

2. Why one reservoir per tap
============================

With one decoupling capacitor on VREF, every code change recharges it through
the tap's Thevenin resistance. At the slow corner the runs below put the foot
at 0.551 V and the ladder current at 8.25 uA, so the ladder is about 64 kOhm
and the weakest tap sees about 16 kOhm before any switch resistance. The step
from 10 to 11 is 105 mV there, so the time constant may be at most
20 ns / ln(105 / 5) = 6.6 ns, which allows at most 0.4 pF. A reference word
line draws about 15 fF of charge (eight NA gates, 10 fF of wire and the
driver; this was measured in a separate hand run with NMOS gates standing in
for the reference cells), which at 0.4 pF is a droop of about 35 mV. More
ladder current does not help: the fast corner draws 1.83 times the typical
current, so 30 uA at the fast corner leaves about 16 uA at typical.

A trial variant of ``ns_vref`` with the four reservoirs replaced by one
0.32 pF cap_cmim on VREF (14.5 um square), otherwise as committed, was run
by hand in ngspice with ``benches/vref.sp`` and the kit's corner models. It
gave settle_ns = 21.1 and droop_mv = 33.6 at typ, and settle_ns = 27.3 and
droop_mv = 30.0 at slow. Neither limit is met. That variant is not in the
project.

With a reservoir per tap, the selected tap is already at its voltage. A code
change shares only the charge of the VREF node (switch junctions and the two
driver sources) with the new reservoir, and a read draws from a 1.35 pF
reservoir instead of a capacitor held small for settling. The cost is area:
four capacitors of 900 um2 each.

3. Bench and figures
====================

``benches/vref.sp`` drives MC0 and MC1 through 1 kOhm with 200 ps edges
through the code sequence 00 01 00 10 00 11 01 10 01 11 10 11 00, which
holds each of the twelve ordered changes once, with 100 ns per code. VREF
feeds two reference word-line drivers sized as the row decoder's (PMOS
1.5 um with its source on VREF and bulk on VDD, NMOS 0.3 um), each with a
row of eight ``ns_refcell`` (BL and BLR at VDD) and 10 fF of cparasitic wire.
At the nominal code, line A then opens for 2 ns. The deck writes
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
- ``droop_mv``: VREF 1 ns before the read less its lowest value during it.
- ``ladder_ua``: the block's mean supply current over the 10 ns before the
  read.

4. Results on the schematic
===========================

Each row is one run of ``signoff sim signoff/nerve_split.toml vref --corner
CORNER``, which simulates the schematics of ns_vref and ns_refcell (no
layout exists yet). The slow corner has rhigh and the MIM at wcs and 0 C.

Columns are settle_ns, order_step_mv, tap_error_mv, droop_mv, ladder_ua and
the foot voltage at the nominal code.

======  ======  =====  ======  =====  =====  =====  ======  =====
Corner  VDD     Temp   settle  order  tap    droop  ladder  foot
======  ======  =====  ======  =====  =====  =====  ======  =====
typ     1.20 V  27 C   9.60    45.6   0.32   15.2   13.98   0.513
slow    1.08 V  0 C    10.13   34.9   0.35   12.8   8.25    0.551
fast    1.32 V  85 C   7.81    56.5   0.15   17.6   25.57   0.470
sf      1.08 V  0 C    9.45    36.0   0.25   13.9   10.38   0.537
fs      1.08 V  85 C   7.72    41.5   0.24   13.0   14.57   0.454
======  ======  =====  ======  =====  =====  =====  ======  =====

The worst change is 10 to 11 at every corner; that step is 105 mV at slow and
170 mV at fast. Settled VREF at typ is 0.879, 0.925, 0.971 and 1.017 V for
codes 10, 00, 01 and 11.

The droop figure is the lowest point, which comes while the word line is
still rising (about 0.3 ns into the read) and includes the drop across the
switch. When the line has reached 90 % (0.34 ns at fast, 0.40 ns at typ) the
droop is 12 mV to 13 mV, and it falls to about 6 mV by the end of the read as
the neighbouring reservoirs help through the ladder.

5. Open points
==============

- The figures are from the schematic, at the five corners only, with no
  mismatch samples; rhigh and MIM mismatch were not run, so tap_error has
  been seen only at its systematic value.
- A minimum of 20 mV for order_step_mv would sit well below the smallest
  measured step (34.9 mV at slow) and far above a stuck decoder's 0 mV; a
  limit of 5 mV on tap_error_mv would catch a tap one unit off.
- The ladder takes about 14 uA at typical, below the 20 uA that the supply
  budget allows, because the fast corner takes 1.83 times as much and must
  stay under 30 uA.
- In hand runs at fast and slow that saved the decoder nodes, VREF rose by up
  to 80 mV in the first nanosecond of a change from 00 to 01, while both
  switches were open and the switch gates were moving. This is inside
  settle_ns, and the code is static during reads.
