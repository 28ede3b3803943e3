* ---------------------------------------------------------------------------
* spice/ns_colperiph.sp  write driver, reset source and data output
* ---------------------------------------------------------------------------

.include ns_logic.sp

.subckt ns_colperiph BLT BLB BLR DB WT WB BLRC SEL SELB OUTT OUTB Q VDD VSS

* Write driver
* The half select rides on WT and WB, so only the addressed half's bitline
* is pulled low, and only for a '0'.
XWT1 BLT  WT  WTS  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.152p pd=2.28u ps=1.98u $ pulls a 75 fF bitline to 0 V well within the pulse
XWT2 WTS  DB  VSS  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.98u ps=2.28u $ stacked with XWT1
XWB1 BLB  WB  WBS  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.152p pd=2.28u ps=1.98u $ matched to XWT1
XWB2 WBS  DB  VSS  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.98u ps=2.28u $ matched to XWT2

* Reset source driver
XBP  BLR  BLRC VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ restores BLR within the next cycle
XBN  BLR  BLRC VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sinks the selected NR's reset current, holds sixteen drains low

* Output polarity
* A bottom-half read swaps the latch's set and reset inputs.
XTS0 OUTT SETN SELB SEL VDD VSS ns_tg wn=0.3u wp=0.3u
XTS1 OUTB SETN SEL SELB VDD VSS ns_tg wn=0.3u wp=0.3u
XTR0 OUTB RSTN SELB SEL VDD VSS ns_tg wn=0.3u wp=0.3u
XTR1 OUTT RSTN SEL SELB VDD VSS ns_tg wn=0.3u wp=0.3u

* Output latch
* Both sense outputs idle high, so the latch holds until the next read.
XLS  SETN QLB QL  VDD VSS ns_nand2 wn=0.4u wp=0.3u
XLR  RSTN QL  QLB VDD VSS ns_nand2 wn=0.4u wp=0.3u

* Output driver
XO1  QL   QO  VDD VSS ns_inv wn=0.3u wp=0.45u
XO2  QO   Q   VDD VSS ns_inv wn=0.6u wp=0.9u
XWQ  Q    VSS cparasitic c=2f $ run to the pin

.ends ns_colperiph
