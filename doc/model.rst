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
0.3 mV against a sense offset of about 25 mV.

The dip of VREF under a read is counted once, in t_ref. The strobe deck
simulates the reference supply, its row driver and the loaded reference
line, and t_ref integrates the swept reference current over that line's
waveform, so a read's droop already lowers the reference cell's charge.
The model takes nothing more off VREF.

Each read is taken in the half with the smaller margin diff / sigma. The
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
bitline           the bitline bench's slice with the extracted column,    transistor diff0 and diff1
                  its four reads, no mismatch
================  ======================================================  =====================================

The data and reference cells of the current sweeps are the schematics
(``spice/ns_cell.sp``, ``spice/ns_refcell.sp``), and the capacitance and the
transistor differential come from the extracted column. The table gives the
parameters at typical, 1.2 V and 27 C from ``signoff sim
signoff/nerve_split.toml model --corner typ`` on the final taps.

==========================  ==============  ==========================================
Parameter                   typ, 1.2 V      Note
==========================  ==============  ==========================================
I_cell                      91.4 uA         k = 153 uA, V_t = 0.524 V, alpha = 1.32
I_ref at code 00            42.0 uA         VREF 899.6 mV, V_foot 506.7 mV
lambda (data, reference)    0.144, 0.198    per volt of bitline drop
I_leak                      9.1 pA          one cell holding '0', word line at 0 V
C_top, C_bottom             79.3 fF         extracted column with periphery
t_s                         338 ps          word line at VDD/2 to SAE at VDD/2
t_cell                      312 ps          data word line
t_ref (10, 00, 01, 11)      289, 324,       the reference line rises earlier than the
                            350, 369 ps     word line, and faster at a higher VREF
sigma_os                    24.7 mV         rms of 16 sense amplifiers
sigma_t                     9.5 ps          6 replica paths
sigma_cell, sigma_ref       3.6 %, 5.0 %    16 cells each, reference at code 00
==========================  ==============  ==========================================

The typical table ``nerve_split/model_typ.toml`` is generated by ``make
model-params``, which runs the same bench at the typical corner at 0.8,
0.9, 1.0, 1.08, 1.2 and 1.32 V (``signoff sim signoff/nerve_split.toml model
--corner typ --at vdd=...``) and merges the fitted parameters with
``python3 -m nerve_split.model collect``. ``read_failure`` interpolates the
margins linearly between those supplies and refuses a supply outside them.

3. Agreement with the transistors
=================================

The bench prints ``model.bl_diff_error_pct``, the largest error
|model - transistor| / transistor over the paired reads, in percent. The
transistor slice of the bitline bench runs twice, at code 00 and at code 11
(MC0 and MC1 high, the tap farthest from the nominal one), and each of its
four reads (read '0' and read '1' in each half) is paired with the model's
read of the same address and stored pattern at the same code. Each pair's
error is printed as ``error_<code>_a<address>_pct`` beside the two
differentials (``model_...`` and ``tran_..._mv``).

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
neither the sense offset nor kT/C, so s leaves both out. The tables below are from
before this change and give the worse of read '0' and read '1' of the
minimum differentials at code 00. The transistor figures are from the
extracted column, the model's parameters from schematic cells and the
extracted column's capacitance.

======  =======  ====  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========
Corner  VDD (V)  T(C)  Model       Transistor  Model       Transistor  Error    Code  p_fail '0'  p_fail '1'
                       diff0 (mV)  diff0 (mV)  diff1 (mV)  diff1 (mV)  (%)
======  =======  ====  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========
typ     1.20     27    162.8       162.2       192.5       193.6       0.59     00    3.0e-08     4.5e-12
slow    1.08     0     185.1       181.8       160.0       163.5       2.16     00    5.0e-10     8.9e-11
fast    1.32     85    135.2       141.1       225.6       230.6       4.18     10    2.1e-06     4.0e-15
sf      1.08     0     147.4       146.3       162.4       165.4       1.83     10    2.1e-07     1.2e-10
fs      1.08     85    158.6       161.7       179.5       182.0       1.92     00    1.3e-07     2.5e-10
======  =======  ====  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========

The table is on the taps in use (16, 18, 20 and 22), from ``signoff sim
signoff/nerve_split.toml model --corner typ,slow,fast,sf,fs -j 5``. Every
corner meets the specification's 15 %, the largest error being 4.18 % at
the fast corner. The chosen code is 00 at typ, slow and fs, and code 10 at
fast and sf, where read '0' is the weaker read. Only the typical corner's
code is held (``model_code_typ``). One run took about 3.3 CPU minutes, and
the bench allows 10 minutes because a loaded host stretched one run past 8.

Those runs took gear steps at trtol 7. The CI run of commit ea23103, with
trapezoidal steps at trtol 14 on every simulation (``doc/design_failures.rst``,
note 14), gave the following, from the model bench's output at each corner:

======  =======  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========
Corner  VDD (V)  Model       Transistor  Model       Transistor  Error    Code  p_fail '0'  p_fail '1'
                 diff0 (mV)  diff0 (mV)  diff1 (mV)  diff1 (mV)  (%)
======  =======  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========
typ     1.20     158.9       161.7       188.9       192.4       1.83     00    1.0e-07     3.7e-11
slow    1.08     182.9       181.4       158.5       161.9       2.10     00    1.7e-09     7.1e-10
fast    1.32     140.5       142.5       229.7       230.4       1.42     10    2.9e-06     3.8e-14
sf      1.08     150.7       147.0       164.1       163.9       2.52     10    8.1e-08     2.6e-11
fs      1.08     158.4       162.0       178.3       182.4       2.27     00    7.2e-08     1.1e-10
======  =======  ==========  ==========  ==========  ==========  =======  ====  ==========  ==========

The codes are the same at every corner, the worst error is 2.52 % (sf), and
the failure probabilities moved by less than a factor of ten; the model
bench took 143 s of wall time at typical there.
The parameter table of Section 2 comes from the run on the lower taps of
Section 4, so its reference current and VREF at code 00 belong to those
taps (45.5 uA and 922.7 mV on the taps in use).

4. Margin code and tap move
===========================

On the taps in use (unit nodes 16, 18, 20 and 22 for codes 10, 00, 01 and
11), read '0' is the weaker read at code 00 at typical, with a margin of
5.42 sigma against 6.82 sigma for read '1'. Read '0' has the larger spread,
because both cell currents vary. Code 00 is still the best of the four
codes, ahead of code 10 (5.38 sigma), because one code step is two units.
The taps were moved down one unit (15, 17, 19 and 21), which puts code 00
where the model's margins of the two reads cross. The table compares the
two at typical, 1.2 V, both from ``signoff sim signoff/nerve_split.toml
model --corner typ``.

=============  ========  ==========  ==========  ==========  ==========  ==========  ==========
Taps           VREF 00   Model       Model       Transistor  Transistor  Margin '0'  Margin '1'
                         diff0 (mV)  diff1 (mV)  diff0 (mV)  diff1 (mV)  (sigma)     (sigma)
=============  ========  ==========  ==========  ==========  ==========  ==========  ==========
16/18/20/22    922.7 mV  162.8       192.5       162.2       193.6       5.42        6.82
15/17/19/21    899.6 mV  181.6       168.9       184.1       171.7       6.09        6.04
=============  ========  ==========  ==========  ==========  ==========  ==========  ==========

The lower taps were taken back. In the CI run of commit 09ff50b, on the
lower taps, mismatch sample 1 of the bitline bench latched a wrong read '1'
in the top half at the sf and the fs corner (bitline_latched, at most 0),
with 157 mV and 172 mV of differential at SAE. A hand run of sf sample 1
with the probe of both sense outputs showed the latch resolving OUTB with
153 mV at the input when SAE passed 0.35 V, and resolving OUTT with 169 mV
on the taps in use. So that sample's sense amplifier has an input offset
above 150 mV at the bitlines' common mode, six times the model's 24.7 mV
from 16 copies, and read '1', whose differential grows only as the
reference cell discharges, needs the higher tap. The model's failure
probabilities take the offset as Gaussian with that sigma and are
optimistic in the tail by as much. The balanced point of the model is
therefore not used, and code 00 is held as the best code, which the row
model_code_typ checks.

The margins of each code on the taps in use are listed below (worst stored
pattern, read '1' with the 15 mV droop that the model took off then), from
the model's typical table.

====  ========  ===========  ===========
Code  VREF      p_fail '0'   p_fail '1'
====  ========  ===========  ===========
10    876.5 mV  3.1e-12      3.7e-08
00    922.7 mV  3.0e-08      4.5e-12
01    968.9 mV  3.8e-05      8.3e-17
11    1015 mV   6.5e-03      2.5e-22
====  ========  ===========  ===========

5. Failure probability against supply and code
==============================================

The table gives the failure probability per bit of read '0' and read '1'
(worst stored pattern, read '1' with the 15 mV droop that the model took off
then) from the typical table, and
the code that the model chooses at each supply. It was generated by ``make
model-params`` on the taps in use. The runs at 0.7 V failed twice, because
some of the sixteen sense amplifiers of the offset run had not resolved
next to their offset within the SAE window (2.85 ns below 1 V), so the
table and the model stop at 0.8 V. The same runs compared the model with
the transistor slice at each supply, and the worse read agreed within
4.7 % at 0.8 V, 2.6 % at 0.9 V, 2.3 % at 1.0 V, 1.5 % at 1.08 V, 0.6 % at
1.2 V and 2.8 % at 1.32 V. The model chooses code 10 at 0.8 V, 0.9 V and
1.32 V, where read '0' is the weaker read.

=======  ======  ===================  ===================  ===================  ===================
VDD (V)  Chosen  Code 10              Code 00              Code 01              Code 11
=======  ======  ===================  ===================  ===================  ===================
0.80     10      8.2e-07 / 3.0e-06    4.3e-05 / 2.6e-08    1.2e-03 / 1.4e-10    1.5e-02 / 4.7e-13
0.90     10      5.9e-09 / 6.8e-07    1.8e-06 / 1.4e-09    2.0e-04 / 1.1e-12    7.3e-03 / 3.7e-16
1.00     00      1.7e-10 / 3.6e-07    2.2e-07 / 2.8e-10    7.0e-05 / 5.6e-14    5.3e-03 / 3.2e-18
1.08     00      1.6e-11 / 1.2e-07    5.9e-08 / 3.9e-11    4.0e-05 / 2.4e-15    5.0e-03 / 3.2e-20
1.20     00      3.1e-12 / 3.7e-08    3.0e-08 / 4.5e-12    3.8e-05 / 8.3e-17    6.5e-03 / 2.5e-22
1.32     10      1.2e-12 / 4.6e-09    2.6e-08 / 1.6e-13    5.4e-05 / 6.8e-19    1.1e-02 / 3.8e-25
=======  ======  ===================  ===================  ===================  ===================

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
width, and the fault ``reference_na_half`` must fail ``model_code_typ``.

The patch was applied by hand to a copy of the project, and the model bench
was run there at typical (``signoff sim signoff/nerve_split.toml model
--corner typ``). The schematic reference cells, the replica cells of the
timing block among them, then draw less current. On the taps in use the
reference current at code 00 fell from 45.5 uA to 32.4 uA, the SAE delay
grew from 339 ps to 414 ps, and the model chose code 01 (``model.code`` =
1), so ``model_code_typ`` fails. The agreement row failed there too (34.6 %),
because the transistor slice simulates the extracted column, whose
reference cells the patch does not touch. The fault entry reruns only
``model_code_typ``. ``signoff run signoff/nerve_split.toml --only faults``
was not run.

8. Limits of the model
======================

The sense offset is taken as Gaussian, and one bitline-bench sample showed an
offset above 150 mV (Section 4), so the tail is optimistic. It is the rms of sixteen draws and the strobe jitter the
spread of six, both with the kit's mismatch at one fixed seed, so each
sigma carries a sampling error of about 18 % and 32 % (one standard
deviation). The cell currents are fitted on the schematic cells, while the
bitline capacitance and the transistor comparison use the extracted column.
The thermal term is kT/C and was not taken from a .noise run, and the
worst stored pattern is assumed for every read. Supplies below 0.8 V are not
covered (Section 5).
