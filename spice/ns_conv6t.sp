* ---------------------------------------------------------------------------
* spice/ns_conv6t.sp  conventional 6T cell for the area comparison
* ---------------------------------------------------------------------------
* Sized for drawing under the kit's ordinary logic rules, with no SRAM rule
* waivers, and a cell ratio PD/PG of 1.5. The cell bench opens the loop
* between the two halves for the butterfly, so the cell is built from them.

* ---------------------------------------------------------------- half cell
.subckt ns_conv6t_half IN OUT BL WL VDD VSS
XPU OUT IN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0510p as=0.0510p pd=0.98u ps=0.98u $ minimum pull-up
XPD OUT IN  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.1530p as=0.1530p pd=1.58u ps=1.58u $ cell ratio 1.5 for read stability
XPG BL  WL  OUT VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.1020p as=0.1020p pd=1.28u ps=1.28u $ twice the pull-up, for writes
.ends ns_conv6t_half

* ---------------------------------------------------------------- cell
.subckt ns_conv6t BL BLB WL VDD VSS
XLEFT  QB Q  BL  WL VDD VSS ns_conv6t_half
XRIGHT Q  QB BLB WL VDD VSS ns_conv6t_half
.ends ns_conv6t
