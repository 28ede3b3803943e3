* ---------------------------------------------------------------------------
* spice/ns_replica.sp  replica word line, replica bitline and sense enable
* ---------------------------------------------------------------------------
* From the read word-line enable RDWL to SAE: the replica word line passes
* the gates of a data word line, three replica cells discharge a copy of
* the half bitline, and SAE fires when it has fallen a fixed fraction of a
* data cell's swing. ns_timing holds it; the offset bench drives it alone.

.include ns_logic.sp

.subckt ns_replica RDWL PCHB SAE VDD VSS
* Three replica cells discharge a copy of the half bitline, so SAE fires
* at a fixed fraction of a data cell's swing at every corner.
* The replica word line passes the same gates as a data word line.
XRL1 RDWL  VSS  RL1  VDD VSS ns_nor2
XRL2 RL1   RLA       VDD VSS ns_inv
XRLA RLA   RLB       VDD VSS ns_inv $ the predecoder lines' wire delay
XRLB RLB   RL2       VDD VSS ns_inv
XRL3 RL2   VDD  VDD  RL3 VDD VSS ns_nand3
XRL4 RL3   RL4       VDD VSS ns_inv
XRL5 RL4   VDD  RL5  VDD VSS ns_nand2
XRL6 RL5   RWL       VDD VSS ns_inv
XRC0 RBL VDD  RWL VDD VSS ns_refcell
XRC1 RBL VDD  RWL VDD VSS ns_refcell
XRC2 RBL VDD  RWL VDD VSS ns_refcell
XRC3 RBL VDD  VSS VDD VSS ns_refcell
XRC4 RBL VDD  VSS VDD VSS ns_refcell
XRC5 RBL VDD  VSS VDD VSS ns_refcell
XRC6 RBL VDD  VSS VDD VSS ns_refcell
XRC7 RBL VDD  VSS VDD VSS ns_refcell
XRC8 RBL VDD  VSS VDD VSS ns_refcell
XRP  RBL  PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as a column's precharge
XRPE RBL  VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equaliser drain load, held off
* XRSI's channel is on, unlike the sense input's, and with the schematic
* drains it made RBL 4.6 to 7.0 % heavier than an extracted half bitline
* over the corners (benches/replicaload.sp), so XRWB gives back 4.6 fF.
XRCP RBL  VSS cap_cmim w=3.14u l=13.4u $ as a column's bitline load
XRWB RBL  VSS cparasitic c=5.2f $ 9.8 fF of half-bitline wiring, less 4.6 fF for XRSI
XRSI VSS  RBL VSS VSS sg13_lv_nmos w=1.6u l=0.2u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ sense input gate load, heavier with its channel on
XRWD RBL  VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ write driver drain load


* Sense enable
XSE1 RBL  SE1  VDD VSS ns_inv wn=0.15u wp=0.9u $ trips high, so SAE fires before the lower input nears Vtn
XSE2 SE1  SE2  VDD VSS ns_inv wn=0.6u wp=0.9u
XSE3 SE2  SAE  VDD VSS ns_inv wn=1.2u wp=2.4u $ eight sense amplifier tails

.ends ns_replica
