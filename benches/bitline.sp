nerve-split bitline bench, differential at sense enable in one column
* ---------------------------------------------------------------------------
* benches/bitline.sp  bitline differential at SAE, column 0 with its timing
* ---------------------------------------------------------------------------
.include ../spice/ns_logic.sp
.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_sense.sp
.include ../spice/ns_column.sp
.include ../spice/ns_colperiph.sp
.include ../spice/ns_rowdec.sp
.include ../spice/ns_vref.sp
.include ../spice/ns_timing.sp
.include stimulus/bitline.sp
.include stimulus/bitline_array.sp
* Reached through stimulus/, since the model's copy of this deck
* (nerve_split/blockruns.py) makes only those includes whole paths.
.include stimulus/../columnloads.sp

* ---------------------------------------------------------------- slice
* Column 0 with the whole control. The seven other columns load the row
* and control lines with the wiring of the extracted column and the gates
* of their own devices (benches/columnloads.sp).
.subckt slice CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 MC0 MC1 Q0 VDD VSS
XTIM CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7
+ AQ0 AQ1 AQ2 AQ3 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ WLE WLED WRE REFE DWL PCHB SAE WT WB BLRC SEL SELB VDD VSS ns_timing
XDEC AQ0 AQ1 AQ2 AQ3 WLE WLED WRE REFE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB DWL VREF VDD VSS ns_rowdec
XREF MC0 MC1 VREF VDD VSS ns_vref
XCOL0 BLT0 BLB0 BLR0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB PCHB SAE OUTT0 OUTB0 VDD VSS ns_column
XPER0 BLT0 BLB0 BLR0 DB0 WT WB BLRC SEL SELB OUTT0 OUTB0 Q0 VDD VSS ns_colperiph

* Seven more columns
XLOADS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB SAE PCHB VDD VSS columnloads
.ends slice

VDD VDD 0 {vdd}
XDUT CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 MC0 MC1 Q0 VDD 0 slice
CQ0 Q0 0 20f

.save v(vdd) v(q0) v(xdut.sae) v(xdut.blt0) v(xdut.blb0) v(xdut.pchb)
+ v(xdut.wl3) v(xdut.wl4) v(xdut.wl6) v(xdut.wl11) v(xdut.wl12)
* The direct Newton attempt at the operating point never converges on this
* circuit, and gmin stepping reaches the same point without it.
.option noopiter
.tran 0.1n {stop_time} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata bitline.txt v(vdd) v(q0) v(xdut.sae) v(xdut.blt0) v(xdut.blb0) v(xdut.pchb) v(xdut.wl3) v(xdut.wl4) v(xdut.wl6) v(xdut.wl11) v(xdut.wl12)
.endc
.end
