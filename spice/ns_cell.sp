* ---------------------------------------------------------------------------
* spice/ns_cell.sp  asymmetric dual-word-line 6T cell
* ---------------------------------------------------------------------------
* Iso-area with the conventional cell ns_conv6t (PD 0.45u, PG 0.30u, PU 0.15u),
* whose width sum 2*(max(PD,PG) + PU) is 1.20u. Here the same 1.20u is
* max(N1,NA) + P1 + P2 + max(N2,NR) = 0.52u + 0.15u + 0.15u + 0.38u.
* Every gate is 0.13u long in both cells.
*
* The bench opens the loop between the two halves for the butterfly, so the
* cell is built from exactly those halves.

* ---------------------------------------------------------------- left half
.subckt ns_cell_left QB Q BL WL VDD VSS
XP1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum, so NA wins the write phase
XN1 Q  QB VSS VSS sg13_lv_nmos w=0.52u l=0.13u ad=0.1768p as=0.1768p pd=1.72u ps=1.72u $ n-strong, holds '0' against NA in a read (N1/NA 1.33)
XNA BL WL Q   VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u $ widest that keeps the read lobe level with the write margin
.ends ns_cell_left

* ---------------------------------------------------------------- right half
.subckt ns_cell_right Q QB BLR WLR VDD VSS
XP2 QB  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum, a wider P2 resists NR in the reset phase
XN2 QB  Q   VSS VSS sg13_lv_nmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u $ widened from minimum under NR's stripe, for matching of the read trip point
XNR BLR WLR QB  VSS sg13_lv_nmos w=0.38u l=0.13u ad=0.1292p as=0.1292p pd=1.44u ps=1.44u $ the rest of the width sum, for the reset phase
.ends ns_cell_right

* ---------------------------------------------------------------- cell
.subckt ns_cell BL BLR WL WLR VDD VSS
XLEFT  QB Q  BL  WL  VDD VSS ns_cell_left
XRIGHT Q  QB BLR WLR VDD VSS ns_cell_right
.ends ns_cell
