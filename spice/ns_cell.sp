* ---------------------------------------------------------------------------
* spice/ns_cell.sp  asymmetric dual-word-line 6T cell
* ---------------------------------------------------------------------------
* Iso-area with the conventional cell ns_conv6t (PD 0.45u, PG 0.30u, PU 0.15u),
* whose width sum 2*(max(PD,PG) + PU) is 1.20u. Here the same 1.20u is
* max(N1,NA) + P1 + P2 + max(N2,NR) = 0.48u + 0.15u + 0.20u + 0.37u.
* Every gate is 0.13u long in both cells.
*
* The bench opens the loop between the two halves for the butterfly, so the
* cell is built from exactly those halves.

* ---------------------------------------------------------------- left half
.subckt ns_cell_left QB Q BL WL VDD VSS
XP1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum, loses to NA in the write phase
XN1 Q  QB VSS VSS sg13_lv_nmos w=0.48u l=0.13u ad=0.1632p as=0.1632p pd=1.64u ps=1.64u $ n-strong, holds '0' against NA in a read
XNA BL WL Q   VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ enlarged for the write phase, kept below N1
.ends ns_cell_left

* ---------------------------------------------------------------- right half
.subckt ns_cell_right Q QB BLR WLR VDD VSS
XP2 QB  Q   VDD VDD sg13_lv_pmos w=0.20u l=0.13u ad=0.0680p as=0.0680p pd=1.08u ps=1.08u $ p-strong, raises the trip seen by Q in a read
XN2 QB  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum, makes P2-N2 p-strong
XNR BLR WLR QB  VSS sg13_lv_nmos w=0.37u l=0.13u ad=0.1258p as=0.1258p pd=1.42u ps=1.42u $ widened to overpower P2 in the reset
.ends ns_cell_right

* ---------------------------------------------------------------- cell
.subckt ns_cell BL BLR WL WLR VDD VSS
XLEFT  QB Q  BL  WL  VDD VSS ns_cell_left
XRIGHT Q  QB BLR WLR VDD VSS ns_cell_right
.ends ns_cell
