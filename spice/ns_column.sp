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
XCT  BLT VSS cap_cmim w=6.5u l=6.5u $ 64 fF, six times the bare half bitline: a cell sinks 90 uA at typical
XCB  BLB VSS cap_cmim w=6.5u l=6.5u $ matched to XCT

* Sense amplifier
XSA  BLT BLB SAE OUTT OUTB VDD VSS ns_sense

* Wire loads
XWT  BLT  VSS cparasitic c=3.5f $ nine cells of 2 um and the run to the sense amplifier
XWB  BLB  VSS cparasitic c=3.5f
XWS  BLR  VSS cparasitic c=6.5f $ eighteen cells
XWW0  WL0  VSS cparasitic c=0.5f $ one cell width of word line
XWW1  WL1  VSS cparasitic c=0.5f
XWW2  WL2  VSS cparasitic c=0.5f
XWW3  WL3  VSS cparasitic c=0.5f
XWW4  WL4  VSS cparasitic c=0.5f
XWW5  WL5  VSS cparasitic c=0.5f
XWW6  WL6  VSS cparasitic c=0.5f
XWW7  WL7  VSS cparasitic c=0.5f
XWW8  WL8  VSS cparasitic c=0.5f
XWW9  WL9  VSS cparasitic c=0.5f
XWW10 WL10 VSS cparasitic c=0.5f
XWW11 WL11 VSS cparasitic c=0.5f
XWW12 WL12 VSS cparasitic c=0.5f
XWW13 WL13 VSS cparasitic c=0.5f
XWW14 WL14 VSS cparasitic c=0.5f
XWW15 WL15 VSS cparasitic c=0.5f
XWR0  WLR0  VSS cparasitic c=0.5f
XWR1  WLR1  VSS cparasitic c=0.5f
XWR2  WLR2  VSS cparasitic c=0.5f
XWR3  WLR3  VSS cparasitic c=0.5f
XWR4  WLR4  VSS cparasitic c=0.5f
XWR5  WLR5  VSS cparasitic c=0.5f
XWR6  WLR6  VSS cparasitic c=0.5f
XWR7  WLR7  VSS cparasitic c=0.5f
XWR8  WLR8  VSS cparasitic c=0.5f
XWR9  WLR9  VSS cparasitic c=0.5f
XWR10 WLR10 VSS cparasitic c=0.5f
XWR11 WLR11 VSS cparasitic c=0.5f
XWR12 WLR12 VSS cparasitic c=0.5f
XWR13 WLR13 VSS cparasitic c=0.5f
XWR14 WLR14 VSS cparasitic c=0.5f
XWR15 WLR15 VSS cparasitic c=0.5f
XWRT  RWLT  VSS cparasitic c=0.5f
XWRB  RWLB  VSS cparasitic c=0.5f

.ends ns_column
