* ---------------------------------------------------------------------------
* spice/ns_refcell.sp  reference cell holding '0' by construction
* ---------------------------------------------------------------------------
* The six devices repeat those of ns_cell with the same sizes, and the cell
* tests compare the two files. QB is strapped to VDD and the reset gate to
* VSS, so Q stays at '0' and BL discharges through NA and N1 only, under a WL
* that the row decoder holds at VREF.

.subckt ns_refcell BL BLR WL VDD VSS
XP1 Q   VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ as in ns_cell, held off by QB
XN1 Q   VDD VSS VSS sg13_lv_nmos w=0.52u l=0.13u ad=0.1768p as=0.1768p pd=1.72u ps=1.72u $ as in ns_cell, the read pull-down
XNA BL  WL  Q   VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u $ as in ns_cell, weakened by VREF on WL
XP2 VDD Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ as in ns_cell, drain on the strap
XN2 VDD Q   VSS VSS sg13_lv_nmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u $ as in ns_cell, drain on the strap
XNR BLR VSS VDD VSS sg13_lv_nmos w=0.38u l=0.13u ad=0.1292p as=0.1292p pd=1.44u ps=1.44u $ as in ns_cell, gate tied off
.ends ns_refcell
