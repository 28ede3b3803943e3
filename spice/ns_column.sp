* ---------------------------------------------------------------------------
* spice/ns_column.sp  split column with reference cells and sense amplifier
* ---------------------------------------------------------------------------
* Rows 0 to 7 sit on BLT and rows 8 to 15 on BLB. Each half has one
* reference cell, opened from the other half's read on VREF.

.subckt ns_column BLT BLB BLR
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB PCHB SAE OUTT OUTB VDD VSS

* Top half
XC0  BLT BLR WL0  WLR0  VDD VSS ns_cell
XC1  BLT BLR WL1  WLR1  VDD VSS ns_cell
XC2  BLT BLR WL2  WLR2  VDD VSS ns_cell
XC3  BLT BLR WL3  WLR3  VDD VSS ns_cell
XC4  BLT BLR WL4  WLR4  VDD VSS ns_cell
XC5  BLT BLR WL5  WLR5  VDD VSS ns_cell
XC6  BLT BLR WL6  WLR6  VDD VSS ns_cell
XC7  BLT BLR WL7  WLR7  VDD VSS ns_cell
XRT  BLT BLR RWLT VDD VSS ns_refcell

* Bottom half
XC8  BLB BLR WL8  WLR8  VDD VSS ns_cell
XC9  BLB BLR WL9  WLR9  VDD VSS ns_cell
XC10 BLB BLR WL10 WLR10 VDD VSS ns_cell
XC11 BLB BLR WL11 WLR11 VDD VSS ns_cell
XC12 BLB BLR WL12 WLR12 VDD VSS ns_cell
XC13 BLB BLR WL13 WLR13 VDD VSS ns_cell
XC14 BLB BLR WL14 WLR14 VDD VSS ns_cell
XC15 BLB BLR WL15 WLR15 VDD VSS ns_cell
XRB  BLB BLR RWLB VDD VSS ns_refcell

* Precharge and equaliser
XPT  BLT PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ restores a bitline from 0 V well within the half cycle
XPB  BLB PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ matched to XPT
XPE  BLT PCHB BLB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cancels the precharge devices' mismatch

* Bitline loads
* Added capacitance keeps the read window wide at the fast corner and the
* lower sense input above Vtn at the slow corner.
XCT  BLT VSS cap_cmim w=3.14u l=13.4u $ 64 fF, six times the bare half bitline; long and narrow to lie over its half
XCB  BLB VSS cap_cmim w=3.14u l=13.4u $ matched to XCT

* Sense amplifier
XSA  BLT BLB SAE OUTT OUTB VDD VSS ns_sense

.ends ns_column
