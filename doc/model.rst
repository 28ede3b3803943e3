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
0.3 mV against a sense offset sigma of 18 mV to 37 mV at typical.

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
``signoff sim signoff/nerve_split.toml model --corner typ`` of commit
e017386 (model bench, extracted column, taps 16, 18, 20 and 22).

==========================  ==============  ==========================================
Parameter                   typ, 1.2 V      Note
==========================  ==============  ==========================================
I_cell                      91.4 uA         k = 153 uA, V_t = 0.524 V, alpha = 1.32
I_ref at code 00            45.5 uA         VREF 922.7 mV, V_foot 506.7 mV
lambda (data, reference)    0.144, 0.192    per volt of bitline drop
I_leak                      7.4 pA          a cell holding '0' less one holding '1'
C_top, C_bottom             79.3 fF         extracted column with periphery
t_s                         338 ps          word line at VDD/2 to SAE at VDD/2
t_cell                      310 ps          data word line
t_ref (10, 00, 01, 11)      306, 336,       the reference line rises earlier than the
                            358, 375 ps     word line, and faster at a higher VREF
V_os0, V_os1                +33.7, +69.7    trip point V(BLT) - V(BLB), mean of 52
                            mV              samples
sigma_os0, sigma_os1        18.5, 36.9 mV   standard deviation of the same
sigma_t                     9.9 ps          6 replica paths
sigma_cell, sigma_ref       4.2 %, 5.6 %    52 cells each, reference at code 00
==========================  ==============  ==========================================

The trip point lies on the side of BLT at both common modes, 34 mV at a
read '0' and 70 mV at a read '1', with a spread of 18 mV and 37 mV; the
old staircase run on ideal sources gave 24.7 mV rms. A read '1' in the top
half therefore keeps 189 - 70 = 119 mV of its 189 mV, against a sigma of
38.9 mV.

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
00    3        '0'    158.9        161.7        1.73
00    4        '1'    188.9        193.6        2.44
00    11       '0'    158.9        164.3        3.28
00    12       '1'    188.9        192.4        1.83
11    3        '0'    72.4         72.2         0.24
11    4        '1'    275.4        283.4        2.81
11    11       '0'    72.4         74.5         2.86
11    12       '1'    275.4        282.6        2.54
====  =======  =====  ===========  ===========  =========

The largest error is 3.28 % against the specification's 15 %. The model
reads both halves alike, because the extracted halves differ by 1.5 aF,
while the transistor slice gives the bottom half 2.6 mV more at read '0'
and the top half 1.2 mV more at read '1'.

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
s is 19.2 mV for read '0' and 12.2 mV for read '1' (run of Section 2).

The bitline bench's 24 mismatch samples at typical, 1.2 V (``signoff sim
signoff/nerve_split.toml bitline --corner typ --samples 24`` on commit
d85059e, extracted column), against the model's spread from the run of
Section 2, give the following.

=======  =====  ==========  ==========  ==========  =====
Address  Read   Bench mean  Bench       Model s     Ratio
                (mV)        sigma (mV)  (mV)
=======  =====  ==========  ==========  ==========  =====
3        '0'    161.8       18.0        19.2        0.93
4        '1'    196.2       14.8        12.2        1.22
11       '0'    171.0       21.8        19.2        1.13
12       '1'    190.9       12.7        12.2        1.04
=======  =====  ==========  ==========  ==========  =====

Every ratio lies within the 15 % standard error of 24 samples of 1, except
read '1' in the top half at 1.5 standard errors.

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
10    876.5 mV  6.34        2.01        1.1e-10     2.2e-02
00    922.7 mV  4.69        3.07        1.3e-06     1.1e-03
01    968.9 mV  3.05        4.12        1.1e-03     1.9e-05
11    1015 mV   1.42        5.17        7.8e-02     1.2e-07
====  ========  ==========  ==========  ==========  ==========

Code 00 is chosen, by 0.015 sigma over code 01: read '1' is the weaker read
at code 00 and read '0' at code 01, and the margins balance at unit 19.2,
between the two taps, where both would be about 3.6 sigma. The gap between
the two codes is far inside the sampling error of the offset sigma (10 %),
so the choice between 00 and 01 is not resolved. Read '1' is the weak read
because the sense amplifier trips 70 mV on the side of BLT at a read '1''s
common mode, which a top-half read '1' must overcome, and its trip point
spreads by 37 mV. The taps stay where they are until the sense amplifier is
resized; the model then chooses again, and the bench's figures give the
balance.

5. Failure probability against supply and code
==============================================

The table gives the failure probability per bit of read '0' and read '1'
(worst half and stored pattern) from the typical table
``nerve_split/model_typ.toml``, the code that the model chooses at each
supply and the ladder unit at which the two reads balance. The table was
written by ``python3 -m nerve_split.model collect`` from the model bench at
typical at 0.8, 0.9, 1.0, 1.08 and 1.32 V (``signoff sim
signoff/nerve_split.toml model --corner typ --at vdd=... -j 1`` on commit
d85059e) and the run of Section 2 at 1.2 V.

=======  ======  =====  ===================  ===================  ===================  ===================
VDD (V)  Chosen  Unit   Code 10              Code 00              Code 01              Code 11
=======  ======  =====  ===================  ===================  ===================  ===================
0.80     00      18.7   4.7e-07 / 8.7e-03    5.1e-05 / 6.3e-04    2.0e-03 / 2.8e-05    2.9e-02 / 8.0e-07
0.90     01      19.4   8.4e-09 / 2.1e-02    5.2e-06 / 1.7e-03    7.2e-04 / 7.3e-05    2.4e-02 / 1.6e-06
1.00     01      19.6   3.3e-10 / 2.6e-02    1.0e-06 / 2.0e-03    4.1e-04 / 6.5e-05    2.5e-02 / 9.5e-07
1.08     01      19.5   9.9e-11 / 2.7e-02    6.7e-07 / 1.8e-03    4.6e-04 / 4.8e-05    3.5e-02 / 5.1e-07
1.20     00      19.2   1.1e-10 / 2.2e-02    1.3e-06 / 1.1e-03    1.1e-03 / 1.9e-05    7.8e-02 / 1.2e-07
1.32     00      18.9   7.5e-11 / 1.2e-02    1.7e-06 / 3.3e-04    1.9e-03 / 2.8e-06    1.2e-01 / 7.5e-09
=======  ======  =====  ===================  ===================  ===================  ===================

Read '1' fails between 3.3e-4 and 2.0e-3 of the bits at code 00 at every
supply, because the trip point sits 41 mV (0.8 V) to 77 mV (1.32 V) on the
side of BLT at a read '1' with a sigma of 23 mV to 38 mV. Both fall with
the supply, so read '1' fails most at 1.0 V and not at the lowest supply.
The balanced unit stays between 18.7 and 19.6, so no tap balances the reads
and the best code alternates between 00 and 01. The same runs agreed with
the transistor slice within 5.8 % (0.8 V), 7.4 % (0.9 V), 8.2 % (1.0 V),
7.1 % (1.08 V), 3.3 % (1.2 V) and 2.1 % (1.32 V), the worst pair being a
read '0' at code 11 at every supply but 1.2 V and 1.32 V.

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

The patch was applied to a copy of commit d85059e, the layout rebuilt there
and the model bench run at typical (``signoff sim signoff/nerve_split.toml
model --corner typ``). The table compares it with the run of Section 2.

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
on commit ea6e860) and 1,286 CPU s after it (the run of Section 2), of which
the 52 offset samples took about 1,000 s (19 s each) and the jitter run 73 s.
The bench allows 60 minutes.
