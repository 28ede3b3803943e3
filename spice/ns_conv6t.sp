* ---------------------------------------------------------------------------
* spice/ns_conv6t.sp  conventional 6T cell for the area comparison
* ---------------------------------------------------------------------------
* Sized for drawing under the kit's ordinary logic rules, with no SRAM rule
* waivers, and a cell ratio PD/PG of 1.5.

.subckt ns_conv6t BL BLB WL VDD VSS
XPU1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum pull-up
XPD1 Q   QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.1530p as=0.1530p pd=1.58u ps=1.58u $ cell ratio 1.5 for read stability
XPG1 BL  WL Q   VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.1020p as=0.1020p pd=1.28u ps=1.28u $ twice the pull-up, for writes
XPU2 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum pull-up
XPD2 QB  Q  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.1530p as=0.1530p pd=1.58u ps=1.58u $ cell ratio 1.5 for read stability
XPG2 BLB WL QB  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.1020p as=0.1020p pd=1.28u ps=1.28u $ twice the pull-up, for writes
.ends ns_conv6t
