.. ---------------------------------------------------------------------------
.. doc/model.rst  statistical read-failure model
.. ---------------------------------------------------------------------------

==================================
nerve-split read-failure model
==================================

1. Model
========

``nerve_split/model.py`` predicts the bitline differential at sense enable
and the per-bit read failure probability of the split column, for read '0'
and read '1', against supply and margin code. A read opens a data row on one
half bitline and the reference row of the other half on VREF, and the
StrongARM latch compares the two halves when the replica fires SAE. Each half
bitline drops by the charge that its open cell draws before SAE, plus the
leakage of its unselected cells:

.. code-block:: text

   s(I, t, C)  = (I t / C) / (1 + lambda (I t / C) / 2)
   diff0       = s(I_cell, t_cell, C_data) + n_d I_leak t_s / C_data
               - s(I_ref, t_ref, C_ref)    - n_r I_leak t_s / C_ref
   diff1       = s(I_ref, t_ref, C_ref)    + n_r I_leak t_s / C_ref
               - n_d I_leak t_s / C_data
   I           = k (V_WL - V_t)^alpha
   VREF        = V_foot + n / 30 (VDD - V_foot)

I_cell is the data cell's current at V_WL = VDD and I_ref the reference
cell's at V_WL = VREF, each fitted to a DC word-line sweep. The bitline slope
lambda takes the fall of the current as the bitline drops by s. t_cell and
t_ref are the times at full current that carry the charge each cell draws
from the rise of its line until SAE, integrated over the simulated line
waveforms with the swept current, and t_s is the time from the word line at
VDD/2 to SAE at VDD/2. n is the tap's unit node on the 30-unit ladder. n_d
and n_r count the cells holding '0' on the data and the reference half, since
only a cell that holds '0' leaks through its NA into a precharged bitline. The
worst stored pattern is n_d = 1 (the data half's own reference cell) and
n_r = 8 for read '0', and n_d = 8 and n_r = 0 for read '1'.

The latch compares V(BLT) - V(BLB) with its trip point V_os, which has a
mean and a spread at the common mode of each read (V_os0, sigma_os0 for a
read '0', V_os1, sigma_os1 for a read '1'). A read whose correct outcome
makes BLT the higher line (read '1' in the top half, read '0' in the bottom
half) keeps diff - V_os, the other reads diff + V_os. The margin is further
spread by the mismatch of the two read currents, by the spread of the SAE
time (strobe jitter) times the rate at which the differential grows, and by
the kT/C noise of both bitlines:

.. code-block:: text

   m        = diff - V_os   (BLT the higher line)   or   diff + V_os   (BLB the higher line)
   s0^2     = (sigma_cell I_cell t_cell / C_data)^2 + (sigma_ref I_ref t_ref / C_ref)^2
            + ((I_cell / C_data - I_ref / C_ref) sigma_t)^2
   s1^2     = (sigma_ref I_ref t_ref / C_ref)^2 + (I_ref / C_ref sigma_t)^2
   sigma^2  = s^2 + sigma_os^2 + kT (1 / C_data + 1 / C_ref)
   p_fail   = 0.5 erfc(m / (sqrt(2) sigma))

s is the spread of the bitline differential alone, which Section 3 compares
with the bitline bench's mismatch samples.

The relative current spread of the reference cell is measured at code 00 and
scaled to the other codes as a threshold spread, by (VREF_00 - V_t) /
(VREF - V_t). ngspice's devices are silent in a transient and it has no
periodic noise analysis, so the thermal term is an estimate from kT/C of the
two half bitlines. No .noise run was made for it, and at 80 fF it adds
0.3 mV against a sense offset sigma of 13 mV to 20 mV at typical.

The dip of VREF under a read is counted once, in t_ref. The strobe deck
simulates the reference supply, its row driver and the loaded reference
line, and t_ref integrates the swept reference current over that line's
waveform, so a read's droop already lowers the reference cell's charge.
The model takes nothing more off VREF.

Each read is taken in the half with the smaller margin m / sigma. The
chosen margin code is the one whose worse read has the larger margin.

2. Parameters and block runs
============================

The command bench ``model`` (``python3 -m nerve_split.model bench``, in
``signoff/nerve_split.toml``) runs the block decks of
``nerve_split/blockruns.py`` at the corner that signoff gives it, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the parameters, writes them to
``model_params.toml`` in its run folder, and then simulates the bitline
bench's slice at the same corner for the comparison of Section 3. The runs
are listed below.

================  ======================================================  =====================================
Run               Circuit                                                 Parameters
================  ======================================================  =====================================
currents          extracted ns_column, bitlines held by sources,          k, V_t, alpha and lambda of both
                  precharge off, row 3 holding '0' and the others '1';    cells, I_leak (word line at 0 V,
                  WL3 and RWLB swept together from 0 V to VDD at          top half less bottom half),
                  bitlines of VDD and VDD-0.3 V; ns_vref                  V_foot
capacitance       extracted ns_column with ns_colperiph, lines idle, AC   C_top, C_bottom
                  current into each half bitline at 10 MHz
strobe            ns_timing, ns_rowdec and ns_vref with the column's      t_s, t_cell, t_ref for each code
                  loads, one read of row 3; a second copy drives one
                  reference-row driver per code
jitter            six copies of the strobe circuit, kit mismatch, seed 7  sigma_t
mismatch          52 data and reference cells at fixed lines, kit         sigma_cell, sigma_ref
                  mismatch, seed 7
offset            ``benches/offset.sp``: extracted column, replica path,  V_os0, V_os1 (mean), sigma_os0,
                  bisection of the trip point at each read's common       sigma_os1 (standard deviation)
                  mode; 52 samples, kit mismatch, seeds 7 to 58
bitline           the bitline bench's slice with the extracted column,    transistor differential of each read
                  its four reads at codes 00 and 11, no mismatch
================  ======================================================  =====================================

The read currents, the capacitance, the offset and the transistor
differential come from the extracted column, so a change of the drawn data
or reference cell moves the model. The spreads of the cell currents come
from schematic cells (``spice/ns_cell.sp``, ``spice/ns_refcell.sp``), whose
devices have the drawn sizes. A standard deviation from 52 samples has a
relative standard error of 1 / sqrt(2 (52 - 1)) = 9.9 %, so sigma_os0,
sigma_os1, sigma_cell and sigma_ref are known to better than 10 %; sigma_t
from six replica paths is known to about 32 %.

The table gives the parameters at typical, 1.2 V and 27 C from the run
``signoff sim signoff/nerve_split.toml model --corner typ --at
vdd=0.8,0.9,1.0,1.08,1.2,1.32 -j 6`` of commit 46cdfd2 (model bench,
extracted column, latch 0.8/0.3 um, taps 16, 18, 20 and 22), the run behind
the committed typical table. The other corners' tables come from
``signoff sim signoff/nerve_split.toml model --corner slow,fast,sf,fs -j 4``
of the same commit.

==========================  ==============  ==========================================
Parameter                   typ, 1.2 V      Note
==========================  ==============  ==========================================
I_cell                      91.4 uA         k = 153 uA, V_t = 0.524 V, alpha = 1.32
I_ref at code 00            45.5 uA         VREF 922.7 mV, V_foot 506.7 mV
lambda (data, reference)    0.144, 0.192    per volt of bitline drop
I_leak                      7.4 pA          a cell holding '0' less one holding '1'
C_top, C_bottom             79.4 fF         extracted column with periphery
t_s                         371 ps          word line at VDD/2 to SAE at VDD/2
t_cell                      309 ps          data word line
t_ref (10, 00, 01, 11)      285, 315,       the reference line rises earlier than the
                            337, 354 ps     word line, and faster at a higher VREF
V_os0, V_os1                -0.65, +0.43    trip point V(BLT) - V(BLB), mean of 52
                            mV              samples
sigma_os0, sigma_os1        13.0, 20.0 mV   standard deviation of the same
sigma_t                     11.1 ps         6 replica paths
sigma_cell, sigma_ref       4.2 %, 5.6 %    52 cells each, reference at code 00
==========================  ==============  ==========================================

With the latch resized and the outputs crossing once (``doc/offset.rst``),
the mean trip point is within a millivolt of zero at both common modes,
against +33.7 mV and +69.7 mV on the first sizing, and its spread is
13.0 mV and 20.0 mV, against 18.5 mV and 36.9 mV. The strobe deck now
carries the bitline bench's column 0, extracted, and the seven other
columns of ``benches/columnloads.sp``, so t_s is the delay of that bench.

3. Agreement with the transistors
=================================

The bench prints ``model.bl_diff_error_pct``, the largest error
``abs(model - transistor) / transistor`` over the paired reads, in percent. The
transistor slice of the bitline bench runs twice, at code 00 and at code 11
(MC0 and MC1 high, the tap farthest from the nominal one), and each of its
four reads (read '0' and read '1' in each half) is paired with the model's
read of the same address and stored pattern at the same code. Each pair's
error is printed as ``error_<code>_a<address>_pct`` beside the two
differentials (``model_<code>_a<address>_mv`` and
``tran_<code>_a<address>_mv``). The table gives them at typical, 1.2 V, from
the run of Section 2 (model from its fit, transistor from the bitline
bench's slice on the extracted column, no mismatch).

====  =======  =====  ===========  ===========  =========
Code  Address  Read   Model (mV)   Trans. (mV)  Error (%)
====  =======  =====  ===========  ===========  =========
00    3        '0'    169.2        185.5        8.80
00    4        '1'    177.5        194.3        8.63
00    11       '0'    169.1        187.0        9.53
00    12       '1'    177.6        193.6        8.26
11    3        '0'    86.1         88.6         2.79
11    4        '1'    260.6        291.1        10.47
11    11       '0'    86.0         90.4         4.88
11    12       '1'    260.7        290.5        10.27
====  =======  =====  ===========  ===========  =========

The largest error is 10.5 % against the specification's 15 %, and the
model reads every differential low. The same runs give 13.1 % at slow (read
'0' at code 11, address 3, where the model reads 118.7 mV high against
105.0 mV), 8.6 % at fast, 11.2 % at sf and 8.6 % at fs, and 9.4 % to 11.4 %
at the other typical supplies. At code 00 the model reads every
differential 8 % to 10 % low at typical, where the run of commit d85059e,
on the first sizing and with the strobe deck's earlier load estimates,
read within 3.3 %. The cause of that shift was not isolated.

The spread is compared through committed tables. ``make model-params``
writes one parameter table a corner (``nerve_split/model_<corner>.toml``:
typical over the supply grid, the other corners at their own supply and
temperature). The model bench prints ``model.table_error_pct``, the largest
move of any read (every code, bit and half) of its own fit from the table's
point at its corner, as a share of the table's sigma for the read's mean and
sigma and of the table's bitline spread for that spread, and the row
``model_table`` holds it to 10 %. The bitline bench's post script divides
each read's differential by the table's bitline spread s of the same read
(``bitline.diff_a<address>_norm``), so that the sigma of that figure over
the bench's 24 mismatch samples is the bench's spread over the model's. The
rows ``model_spread_*`` hold each of the four reads between 0.55 and 1.5,
about three standard errors of a sigma from 24 samples (15 %) either side of
1, which a factor of 2 in any spread leaves. The bench's transient carries
neither the sense offset nor kT/C, so s leaves both out. At typical, 1.2 V,
s is 19.0 mV for read '0' and 11.9 mV for read '1' (run of Section 2).

The bitline bench's 24 mismatch samples at each corner (``signoff sim
signoff/nerve_split.toml bitline --corner CORNER --samples 24`` on commit
a8f2009, extracted column, the same bitline bench as now), divided by the
committed tables' spread of each read, give the ratios below, each the
sigma of ``bitline.diff_a<address>_norm`` over the samples.

=======  ==========  ==========  ===========  ===========
Corner   Read '0'    Read '1'    Read '0'     Read '1'
         top (3)     top (4)     bottom (11)  bottom (12)
=======  ==========  ==========  ===========  ===========
typ      1.25        1.08        0.96         1.22
slow     1.09        1.06        0.83         1.14
fast     1.28        1.03        0.96         1.25
sf       1.08        1.00        0.84         1.08
fs       1.21        1.08        0.90         1.21
=======  ==========  ==========  ===========  ===========

At typical the bench's sigma is 23.9 mV and 18.2 mV for read '0' in the top
and bottom half against the model's 19.0 mV, and 12.9 mV and 14.5 mV for
read '1' against 11.9 mV. Every ratio lies between 0.83 and 1.28, inside the
rows' 0.55 to 1.5. The top half's read '0' runs about 25 % above the model
at typ, fast and fs, 1.7 standard errors of a 24-sample sigma.

4. Margin code and balance
==========================

The chosen code is the one whose worse read has the larger margin, and the
bench prints both margins at every code (``margin0_<code>_sigma``,
``margin1_<code>_sigma``) and ``balanced_unit``, the ladder unit at which the
two margins are equal, interpolated between the taps in use (units 16, 18,
20 and 22 for codes 10, 00, 01 and 11). The table gives them at typical,
1.2 V, from the parameters of the run of Section 2; each read is taken in its
worse half and its worst stored pattern.

====  ========  ==========  ==========  ==========  ==========
Code  VREF      Margin '0'  Margin '1'  p_fail '0'  p_fail '1'
                (sigma)     (sigma)
====  ========  ==========  ==========  ==========  ==========
10    876.5 mV  9.16        6.06        2.5e-20     6.6e-10
00    922.7 mV  7.31        7.59        1.3e-13     1.6e-14
01    968.9 mV  5.46        9.06        2.3e-08     6.8e-20
11    1015 mV   3.63        10.46       1.4e-04     6.9e-26
====  ========  ==========  ==========  ==========  ==========

Code 00 is chosen, and the two reads balance there: 7.31 sigma for read '0'
against 7.59 sigma for read '1', and ``balanced_unit`` is 17.8, 0.2 of a
unit below code 00's tap at unit 18. On the first sizing, with the trip
point 70 mV towards BLT and 37 mV of spread at a read '1', read '1' was the
weak read (3.07 sigma at code 00) and the reads balanced at unit 19.2,
between codes 00 and 01. With the amplifier as drawn now the balance falls
on the nominal code, so the taps were not moved: before and after are the
same unit nodes 16, 18, 20 and 22. At slow, fast, sf and fs the model also
chooses code 00 (``balanced_unit`` 17.8, 17.4, 17.2 and 18.1).

5. Failure probability against supply and code
==============================================

The table gives the failure probability per bit of read '0' and read '1'
(worst half and stored pattern) from the typical table
``nerve_split/model_typ.toml``, the code that the model chooses at each
supply and the ladder unit at which the two reads balance. The table was
written by ``python3 -m nerve_split.model collect`` from the runs of
Section 2 at all six supplies.

=======  ======  =====  ===================  ===================  ===================  ===================
VDD (V)  Chosen  Unit   Code 10              Code 00              Code 01              Code 11
=======  ======  =====  ===================  ===================  ===================  ===================
0.80     10      -      6.2e-08 / 5.5e-08    5.9e-06 / 7.0e-10    2.7e-04 / 9.9e-12    5.8e-03 / 1.6e-13
0.90     10      16.9   2.6e-11 / 8.4e-09    3.2e-08 / 1.5e-11    1.1e-05 / 2.1e-14    1.2e-03 / 2.8e-17
1.00     00      17.4   4.4e-15 / 2.2e-09    1.3e-10 / 5.3e-13    5.3e-07 / 6.1e-17    2.9e-04 / 4.2e-21
1.08     00      17.6   1.5e-17 / 4.2e-10    3.4e-12 / 3.0e-14    7.1e-08 / 7.3e-19    1.3e-04 / 8.0e-24
1.20     00      17.8   2.5e-20 / 6.6e-10    1.3e-13 / 1.6e-14    2.3e-08 / 6.8e-20    1.4e-04 / 6.9e-26
1.32     00      17.8   7.8e-23 / 5.8e-11    5.0e-15 / 3.1e-16    5.0e-09 / 2.0e-22    9.3e-05 / 2.0e-29
=======  ======  =====  ===================  ===================  ===================  ===================

Over the datasheet's supply range (1.08 V to 1.32 V) the worse read fails
at most 3.4e-12 of the bits at code 00. Below it read '0' becomes the weak
read, and at 0.9 V and 0.8 V the model chooses code 10 (at 0.8 V the two
reads do not cross between the taps, so no unit is printed). The offset's
sigma falls with the supply, from 14.4 mV and 22.0 mV at 1.32 V to 9.4 mV
and 11.7 mV at 0.8 V, so at code 10 read '1' fails more at 1.2 V
(6.6e-10) than at 1.08 V (4.2e-10); ``tests/test_model.py`` lists the test
that expected every code to fail more at a lower supply as a miss. The same
runs agreed with the transistor slice within 11.4 % (0.8 V), 11.0 %
(0.9 V), 9.9 % (1.0 V), 11.4 % (1.08 V), 10.5 % (1.2 V) and 9.4 % (1.32 V).

.. image:: model_failure.png

``make plots-model`` draws the figure from ``nerve_split/model_typ.toml``
with ``nerve_split/modelplot.py``.


6. Functional mode
==================

``read_failure(vdd, code, params=None, corner="typ")`` returns the per-bit
failure probabilities of read '0' and read '1', and ``FunctionalMemory``
stores words and reads them back as one die would. With ``params=None`` both
read the committed table of the corner, which the row ``model_table`` holds
to the model bench's own run at that corner (Section 3). The typical table's
points at other supplies than 1.2 V are checked only when ``make
model-params`` reruns them.

Each bit of a ``FunctionalMemory`` is drawn once, from its seed, weak for a
read of '0' with the probability of read '0' and weak for a read of '1' with
that of read '1', because the sense offset and the cell mismatch that make a
read fail are fixed on a die. A weak bit fails every read of its weak value,
and ``injected`` counts the flipped bits read. ``weak`` holds the two maps.

7. Planted fault
================

``tests/faults/refcell_na_half.patch`` draws the reference cell's NA at half
width (0.195 um against 0.39 um) in the layout script, which now draws the
reference cell from a copy of the data cell with that one width changed, and
in ``spice/ns_refcell.sp``. The fault ``reference_na_half`` rebuilds the
layout (``build = "make layout"``), so the extracted column, the replica
cells of the timing block and the model's currents all see it, and it must
fail ``model_code_typ``.

The patch was applied to a copy of commit d85059e, on the first sizing of
the sense amplifier, the layout rebuilt there and the model bench run at
typical (``signoff sim signoff/nerve_split.toml model --corner typ``). The
table compares it with that commit's clean run.

=====================================  ============  ============
Figure (typ, 1.2 V)                    Clean         Fault
=====================================  ============  ============
I_ref at code 00                       45.5 uA       32.4 uA
t_s (SAE after the word line)          338 ps        413 ps
Margin '0' and '1' at code 00 (sigma)  4.69, 3.07    7.10, 2.20
Margin '0' and '1' at code 11 (sigma)  1.42, 5.17    4.83, 3.72
Chosen code (``model.code``)           0 (00)        3 (11)
bl_diff_error_pct                      3.28 %        3.85 %
=====================================  ============  ============

The chosen code moves from 00 to 11, so ``model_code_typ`` fails. Read '1'
stays the weaker read at every code, so the margins do not balance between
the taps. The agreement row holds, because the transistor slice now
simulates the same weakened reference cells.


8. Tests
========

``tests/test_model.py`` checks the equations, the readers of every block run
and the fit against known answers. ``tests/synthetic.py`` writes the tables
of each block run for known laws and waveforms (alpha-power currents with a
known slope and leakage, unequal half capacitances, ramped word, reference
and code lines with known starts, jitter copies, cell currents and offsets
with known means and spreads), and the fit must return each parameter. The
offset log reader is tested on a known answer and on a missing line, a
doubled line, a garbled, empty or non-finite number and a trip point outside
the bisection window, each of which fails. ``tests/test_model_mutants.py``
plants nineteen deliberate bugs, one at a time in a copy of the model and its
readers (a factor of 2 in each sigma, in the fit and in a read, in the
strobe delay and in one half's capacitance, a per-code shift of the wrong
sign, the halves swapped when read, fitted and used, the trip point against
the wrong line and the offset columns swapped), and the model tests must
fail on each copy and pass on an unchanged one.

9. Limits of the model
======================

The sense offset is taken as Gaussian with the mean and sigma of 52 samples
at each read's common mode, and the strobe jitter is the spread of six
replica paths, so its sigma carries a sampling error of about 32 %. The
spreads of the cell currents come from schematic cells of the drawn sizes.
The thermal term is kT/C and was not taken from a .noise run, and the worst
stored pattern is assumed for every read. Supplies below 0.8 V are not
covered.

10. Cost
========

The model bench took 168 CPU s at typical before the offset came from the
in-place bench (``signoff sim signoff/nerve_split.toml model --corner typ``
on commit ea6e860) and 1,286 CPU s after it on commit d85059e, of which the
52 offset samples took about 1,000 s (19 s each) and the jitter run 73 s.
The offset bench now costs about 12.5 s a sample (``doc/simcost.rst``,
Section 5). The bench allows 60 minutes.

After the read currents, which set the reference tap of the current
mismatch run, the bench runs its other decks side by side, one ngspice
thread each: a deck starts when none of the bench's decks runs or when a
core stood idle over the last half second (``nerve_split/blockruns.py``,
``run_decks``). In signoff's spec stage, with every core busy, that is
about one deck at a time; alone, as under the fault reference_na_half
after the spec stage, it takes the idle cores. ``signoff sim
signoff/nerve_split.toml model --corner typ -j 1`` on commit 1eb37af took
202 s of wall time and 1,312 CPU s on eight otherwise idle cores, with the
same figures as the CI run of commit 0695684, where the bench ran its
decks one after another (1,331 s at typ, 1,027 s of it the 52 offset
samples). Its offset sigmas are the figures of the rows
``offset_sigma0_CORNER`` and ``offset_sigma1_CORNER`` (``doc/offset.rst``,
Section 4).
