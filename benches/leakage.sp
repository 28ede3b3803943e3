nerve-split leakage bench, array standby current per bit
* ---------------------------------------------------------------------------
* benches/leakage.sp  array standby leakage, stored '0' and stored '1'
* ---------------------------------------------------------------------------
.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_sense.sp
.include ../spice/ns_column.sp
.include stimulus/leakage_array.sp

* ---------------------------------------------------------------- array
* Eight columns and the replica bitline in standby: every word line low,
* precharge on, BLR held at VDD by its driver, sense amplifiers reset.
.subckt array VDD VSS
XCOL0 BLT0 BLB0 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT0 OUTB0 VDD VSS ns_column
XCOL1 BLT1 BLB1 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT1 OUTB1 VDD VSS ns_column
XCOL2 BLT2 BLB2 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT2 OUTB2 VDD VSS ns_column
XCOL3 BLT3 BLB3 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT3 OUTB3 VDD VSS ns_column
XCOL4 BLT4 BLB4 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT4 OUTB4 VDD VSS ns_column
XCOL5 BLT5 BLB5 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT5 OUTB5 VDD VSS ns_column
XCOL6 BLT6 BLB6 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT6 OUTB6 VDD VSS ns_column
XCOL7 BLT7 BLB7 VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS OUTT7 OUTB7 VDD VSS ns_column

* Replica bitline
XRP  RBL VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRC0 RBL VDD VSS VDD VSS ns_refcell
XRC1 RBL VDD VSS VDD VSS ns_refcell
XRC2 RBL VDD VSS VDD VSS ns_refcell
XRC3 RBL VDD VSS VDD VSS ns_refcell
XRC4 RBL VDD VSS VDD VSS ns_refcell
XRC5 RBL VDD VSS VDD VSS ns_refcell
XRC6 RBL VDD VSS VDD VSS ns_refcell
XRC7 RBL VDD VSS VDD VSS ns_refcell
XRC8 RBL VDD VSS VDD VSS ns_refcell
.ends array

* ---------------------------------------------------------------- two arrays
* One array holds '0' in every data cell, the other '1'.
VZERO VDDZERO 0 {vdd}
VONE  VDDONE  0 {vdd}
XZERO VDDZERO 0 array
XONE  VDDONE  0 array

.tran 1n 200n

* Standby from 150 ns on, the array set by .ic
.control
run
meas tran izero avg i(vzero) from=150n to=200n
meas tran ione  avg i(vone)  from=150n to=200n
let na_per_bit = -(izero + ione) / 2 / 128 * 1e9
let na_zero = -izero / 128 * 1e9
let na_one = -ione / 128 * 1e9
print na_per_bit na_zero na_one
.endc
.end
