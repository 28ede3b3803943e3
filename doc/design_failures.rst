.. ---------------------------------------------------------------------------
.. doc/design_failures.rst  failures met during design, causes and fixes
.. ---------------------------------------------------------------------------

=========================
nerve-split design notes
=========================

Each note below is a failure seen in simulation while the first cut was
built, with its cause and the fix that the design now carries. Failures of
the cell and of the reference supply are kept in their own notes
(``doc/cell.rst`` and ``doc/vref.rst``).

1. Precharge on during the write pulse
======================================

Seen in a hand run of one column with the whole control at typical: a '0'
write pulled BLT only to 0.55 V, and the cell kept its '1'. The gate that
turns precharge off for the write took its third input from a tap of the
pulse-width chain with the same polarity as the pulse end, so precharge never
turned off. The input now comes from a tap of the opposite polarity.

2. Reference and replica rows opened before the data row
=========================================================

Seen in the same run: the reference word line rose 250 ps and the replica
word line 150 ps before the data word line, because their paths skipped the
predecoder. The differential at SAE was 80 mV to 90 mV at typical. REFE and
the replica word line now pass as many gates as the data path, and the
differential rose to 247 mV.

3. Precharge restarted under an open word line
==============================================

Seen in the column run after the row decoder's word-line driver was sized:
the word line fell 0.35 ns after the write pulse ended, and precharge
restarted before it had closed. A freshly written '0' rose to 0.08 V before
it recovered. Precharge now waits six more gates after the pulse, about
0.6 ns at typical.

4. Cells flipped by the integration, not by the circuit
=======================================================

Seen three times. In the column run with trapezoidal integration at reltol 1e-3,
ngspice took one 0.42 ns step across the end of the write pulse, and a cell
holding '1' came out of it at '0'. In the whole macro at typical and 85 C
with gear integration at reltol 1e-3, all eight cells of row 4 flipped in
the second half of a write to row 2, while neither of row 4's word lines
rose above 16 mV. The same four cycles at reltol 1e-4 kept every cell.

A third case came from an attempt to shorten the runs with chgtol = 1e-13,
which loosens the step control on small charges such as a cell's nodes. In
the pattern bench at typical, two cells on a bitline that a write pulled to
0 V flipped from '1' to '0' while their word lines stayed at -10 mV, and the
disturb bench lost whole rows at fast, 0 C and at sf, 85 C. Every run now
uses gear integration at reltol 1e-4 with the default chgtol, and the KLU
solver. Against the default solver, KLU moved the differentials of the
bitline bench by 0.3 mV at most and the access time by less than 1 ps, both
at typical.

5. No operating point at the slow corner
========================================

The bitline bench at the slow corner stopped when gmin stepping, source
stepping and the transient operating point all failed, with NaN on every
node. The timing block alone failed the same way, and passed once the read
loop (SAE, SEEN, the replica word line and the replica bitline) and the
dummy register had starting guesses. The generated array files now give
every register, latch and node of that loop a .nodeset, and the simulator
option rshunt = 1e12 (1 pA at 1 V on every node) lets source stepping
finish.

6. Bitline too fast for the replica timing
==========================================

With the final cell sizes a cell sinks about 90 uA at typical, and with a
24 fF load capacitor the data bitline fell 2.5 mV/ps. SAE fired with the
lower sense input at 0.54 V at typical (bitline bench, typ). Each half
bitline and the replica bitline now carry 64 fF, the replica discharges
through three cells instead of two, and the first gate of the SAE chain
trips high (0.9 um PMOS over 0.15 um NMOS), so SAE fires earlier in the
swing. In the bitline bench without mismatch the lower input at SAE is then
0.74 V at slow, 0.85 V at typical and 0.95 V at fast, and the smaller
differential 131 mV (fast, read '0').
