* ---------------------------------------------------------------------------
* spice/ns_sense.sp  StrongARM latch sense amplifier
* ---------------------------------------------------------------------------
* OUTT falls when INT is the higher input, OUTB when INB is. Both outputs
* and both internal nodes are held at VDD while SAE is low.

.subckt ns_sense INT INB SAE OUTT OUTB VDD VSS

* Tail
XMT   TAIL SAE VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ sets the regeneration current

* Input pair
XMI1  X1   INT TAIL VSS sg13_lv_nmos w=1.6u l=0.2u  ad=0.544p as=0.304p pd=3.88u ps=3.58u $ 0.32 um2: 6.9 mV Vt sigma each by the kit's mismatch
XMI2  X2   INB TAIL VSS sg13_lv_nmos w=1.6u l=0.2u  ad=0.544p as=0.304p pd=3.88u ps=3.58u $ matched to XMI1

* Cross-coupled latch
XMN1  OUTT OUTB X1  VSS sg13_lv_nmos w=0.8u l=0.3u  ad=0.272p as=0.272p pd=2.28u ps=2.28u $ its Vt mismatch dominates at a read '1' common mode; long to match
XMN2  OUTB OUTT X2  VSS sg13_lv_nmos w=0.8u l=0.3u  ad=0.272p as=0.272p pd=2.28u ps=2.28u $ matched to XMN1
XMP1  OUTT OUTB VDD VDD sg13_lv_pmos w=0.6u l=0.3u  ad=0.204p as=0.204p pd=1.88u ps=1.88u $ restores the high side; shares the NMOS gate's length
XMP2  OUTB OUTT VDD VDD sg13_lv_pmos w=0.6u l=0.3u  ad=0.204p as=0.204p pd=1.88u ps=1.88u $ matched to XMP1

* Reset
XMR1  OUTT SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ resets the output between reads
XMR2  OUTB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matched to XMR1
XMR3  X1   SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clears memory of the last decision
XMR4  X2   SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matched to XMR3

.ends ns_sense
