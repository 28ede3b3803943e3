* ---------------------------------------------------------------------------
* spice/ns_rowdec.sp  row decoder, word-line and reference drivers
* ---------------------------------------------------------------------------

.include ns_logic.sp

* ---------------------------------------------------------------------------
* Predecoder line drivers
* ---------------------------------------------------------------------------

* Low pair, one enable
.subckt ns_predecode_low ENABLE MATCH LINE VDD VSS
XN ENABLE MATCH LINEB VDD VSS ns_nand2 wn=0.90u wp=0.60u $ enable on the NMOS next to the output; PMOS for the closing edge
XI LINEB  LINE        VDD VSS ns_inv   wn=0.90u wp=2.20u $ 4 row NANDs and 8 fF of wire
.ends ns_predecode_low

* High pair, either enable
* One OAI21 stage takes the OR of both enables and the match, so this line
* rises with the low lines rather than a stage later.
.subckt ns_predecode_high READ RESET MATCH LINE VDD VSS
XNR LINEB READ  NODE  VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.340p as=0.190p pd=2.68u ps=2.38u $ enables in parallel next to the output
XNS LINEB RESET NODE  VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.340p as=0.190p pd=2.68u ps=2.38u $ as XNR
XNM NODE  MATCH VSS   VSS sg13_lv_nmos w=1.20u l=0.13u ad=0.228p as=0.408p pd=2.78u ps=3.08u $ series device, widened freely because only the address drives it
XPM LINEB MATCH VDD   VDD sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ holds the output high on a mismatch, no timed edge
XPR STACK READ  VDD   VDD sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=1.58u ps=1.88u $ closing edge only; the low line closes the row first
XPS LINEB RESET STACK VDD sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=1.58u $ as XPR
XI  LINEB LINE        VDD VSS ns_inv   wn=0.60u wp=3.00u $ 8 row NANDs and 8 fF of wire, twice a low line's fanout
.ends ns_predecode_high

* ---------------------------------------------------------------------------
* Row driver
* ---------------------------------------------------------------------------

* Word lines and reset word lines carry the same load, eight 0.3 um gates
* and the row wire, so both use this driver.
.subckt ns_rowdriver HIGH LOW LINE VDD VSS
XN HIGH LOW LINEB VDD VSS ns_nand2 wn=0.70u wp=0.50u $ stacked fall opens the row; PMOS for the closing edge
XI LINEB LINE     VDD VSS ns_inv   wn=0.60u wp=2.00u $ 8 cell gates and 5 fF; larger PMOS gains under 5 ps
.ends ns_rowdriver

* ---------------------------------------------------------------------------
* Reference row driver
* ---------------------------------------------------------------------------

* The PMOS source is VREF with its bulk on VDD, so the line swings 0 to
* VREF. All the charge it gives the line comes from a tap reservoir through
* a tap switch, so the PMOS is kept small, because its peak current sets
* most of a read's dip on VREF. benches/vref.sp instantiates this driver
* as well.
.subckt ns_refdriver ENABLE SELECT LINE VREF VDD VSS
XG ENABLE SELECT LINEB VDD VSS ns_nand2 wn=0.60u wp=0.30u $ ENABLE is its only timed input
XP LINE LINEB VREF VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u $ small for a read's dip; the line rises in 0.59 ns at slow on 0.7 VDD
XN LINE LINEB VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ closing edge only
.ends ns_refdriver

* ---------------------------------------------------------------------------
* Decoder
* ---------------------------------------------------------------------------

.subckt ns_rowdec A0 A1 A2 A3 WLE WLED WRE REFE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB DWL VREF VDD VSS

* Address complements
XA0 A0 A0B VDD VSS ns_inv $ shared gate size; the address settles before any enable
XA1 A1 A1B VDD VSS ns_inv $ as XA0
XA2 A2 A2B VDD VSS ns_inv $ as XA0
XA3 A3 A3B VDD VSS ns_inv $ as XA0

* Address match, active high
XML0 A1  A0  ML0 VDD VSS ns_nor2 $ shared gate size, off the enable path
XML1 A1  A0B ML1 VDD VSS ns_nor2 $ as XML0
XML2 A1B A0  ML2 VDD VSS ns_nor2 $ as XML0
XML3 A1B A0B ML3 VDD VSS ns_nor2 $ as XML0
XMH0 A3  A2  MH0 VDD VSS ns_nor2 $ as XML0
XMH1 A3  A2B MH1 VDD VSS ns_nor2 $ as XML0
XMH2 A3B A2  MH2 VDD VSS ns_nor2 $ as XML0
XMH3 A3B A2B MH3 VDD VSS ns_nor2 $ as XML0

* Predecoded lines
* Each line is its enable ANDed with a settled address match, so every line
* stays low until the enable and no row opens on an address in flight.
XPW0 WLE     ML0 PW0 VDD VSS ns_predecode_low
XPW1 WLE     ML1 PW1 VDD VSS ns_predecode_low
XPW2 WLE     ML2 PW2 VDD VSS ns_predecode_low
XPW3 WLE     ML3 PW3 VDD VSS ns_predecode_low
XPR0 WRE     ML0 PR0 VDD VSS ns_predecode_low
XPR1 WRE     ML1 PR1 VDD VSS ns_predecode_low
XPR2 WRE     ML2 PR2 VDD VSS ns_predecode_low
XPR3 WRE     ML3 PR3 VDD VSS ns_predecode_low
XPH0 WLE WRE MH0 PH0 VDD VSS ns_predecode_high
XPH1 WLE WRE MH1 PH1 VDD VSS ns_predecode_high
XPH2 WLE WRE MH2 PH2 VDD VSS ns_predecode_high
XPH3 WLE WRE MH3 PH3 VDD VSS ns_predecode_high

* Predecoded line wire, 40 um past 16 rows
XCPW0 PW0 VSS cparasitic c=8f
XCPW1 PW1 VSS cparasitic c=8f
XCPW2 PW2 VSS cparasitic c=8f
XCPW3 PW3 VSS cparasitic c=8f
XCPR0 PR0 VSS cparasitic c=8f
XCPR1 PR1 VSS cparasitic c=8f
XCPR2 PR2 VSS cparasitic c=8f
XCPR3 PR3 VSS cparasitic c=8f
XCPH0 PH0 VSS cparasitic c=8f
XCPH1 PH1 VSS cparasitic c=8f
XCPH2 PH2 VSS cparasitic c=8f
XCPH3 PH3 VSS cparasitic c=8f

* Word lines, top half
XW0  PH0 PW0 WL0  VDD VSS ns_rowdriver
XW1  PH0 PW1 WL1  VDD VSS ns_rowdriver
XW2  PH0 PW2 WL2  VDD VSS ns_rowdriver
XW3  PH0 PW3 WL3  VDD VSS ns_rowdriver
XW4  PH1 PW0 WL4  VDD VSS ns_rowdriver
XW5  PH1 PW1 WL5  VDD VSS ns_rowdriver
XW6  PH1 PW2 WL6  VDD VSS ns_rowdriver
XW7  PH1 PW3 WL7  VDD VSS ns_rowdriver

* Word lines, bottom half
XW8  PH2 PW0 WL8  VDD VSS ns_rowdriver
XW9  PH2 PW1 WL9  VDD VSS ns_rowdriver
XW10 PH2 PW2 WL10 VDD VSS ns_rowdriver
XW11 PH2 PW3 WL11 VDD VSS ns_rowdriver
XW12 PH3 PW0 WL12 VDD VSS ns_rowdriver
XW13 PH3 PW1 WL13 VDD VSS ns_rowdriver
XW14 PH3 PW2 WL14 VDD VSS ns_rowdriver
XW15 PH3 PW3 WL15 VDD VSS ns_rowdriver

* Reset word lines, top half
XR0  PH0 PR0 WLR0  VDD VSS ns_rowdriver
XR1  PH0 PR1 WLR1  VDD VSS ns_rowdriver
XR2  PH0 PR2 WLR2  VDD VSS ns_rowdriver
XR3  PH0 PR3 WLR3  VDD VSS ns_rowdriver
XR4  PH1 PR0 WLR4  VDD VSS ns_rowdriver
XR5  PH1 PR1 WLR5  VDD VSS ns_rowdriver
XR6  PH1 PR2 WLR6  VDD VSS ns_rowdriver
XR7  PH1 PR3 WLR7  VDD VSS ns_rowdriver

* Reset word lines, bottom half
XR8  PH2 PR0 WLR8  VDD VSS ns_rowdriver
XR9  PH2 PR1 WLR9  VDD VSS ns_rowdriver
XR10 PH2 PR2 WLR10 VDD VSS ns_rowdriver
XR11 PH2 PR3 WLR11 VDD VSS ns_rowdriver
XR12 PH3 PR0 WLR12 VDD VSS ns_rowdriver
XR13 PH3 PR1 WLR13 VDD VSS ns_rowdriver
XR14 PH3 PR2 WLR14 VDD VSS ns_rowdriver
XR15 PH3 PR3 WLR15 VDD VSS ns_rowdriver

* Dummy row
* A copy of the word-line path that every read and write opens, with the
* loads of a real row, so DWL closes with the slowest word line. Precharge
* waits for it, so it never restarts under an open row.
XPWD WLED      VDD PWD VDD VSS ns_predecode_low
XPHD WLED VSS  VDD PHD VDD VSS ns_predecode_high
XWD  PHD PWD DWL VDD VSS ns_rowdriver
XLW1 PWD VSS LW1 VDD VSS ns_nand2 wn=0.70u wp=0.50u $ three more row NANDs on the low line
XLW2 PWD VSS LW2 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLW3 PWD VSS LW3 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH1 PHD VSS LH1 VDD VSS ns_nand2 wn=0.70u wp=0.50u $ seven more on the high line
XLH2 PHD VSS LH2 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH3 PHD VSS LH3 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH4 PHD VSS LH4 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH5 PHD VSS LH5 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH6 PHD VSS LH6 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XLH7 PHD VSS LH7 VDD VSS ns_nand2 wn=0.70u wp=0.50u
XCPWD PWD VSS cparasitic c=8f
XCPHD PHD VSS cparasitic c=8f

* Dummy row load: eight access gates and the row wire
XDA0 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u $ as a cell's NA
XDA1 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA2 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA3 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA4 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA5 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA6 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XDA7 VSS DWL VSS VSS sg13_lv_nmos w=0.39u l=0.13u ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XCDW DWL VSS cparasitic c=12.3f $ eight columns of row wiring, 1.54 fF each in the extracted column

* Reference word lines
XRT REFE A3  RWLT VREF VDD VSS ns_refdriver
XRB REFE A3B RWLB VREF VDD VSS ns_refdriver

.ends ns_rowdec
