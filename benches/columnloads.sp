* ---------------------------------------------------------------------------
* benches/columnloads.sp  seven more columns on the row and control lines
* ---------------------------------------------------------------------------
* Wiring is seven times one column's, summed over every capacitor on the net
* in build/extracted/ns_column.spice (doc/layout.rst, Section 7). Gates are
* seven of each drawn device on the line, with m=7.

.subckt columnloads
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB SAE PCHB VDD VSS

* Word-line wiring
XWW0  WL0   VSS cparasitic c=10.76f $ 7 x 1.5374 fF, WL0 of the extracted column
XWW1  WL1   VSS cparasitic c=10.62f $ 7 x 1.5175 fF, WL1 of the extracted column
XWW2  WL2   VSS cparasitic c=10.62f $ 7 x 1.5171 fF, WL2 of the extracted column
XWW3  WL3   VSS cparasitic c=10.62f $ 7 x 1.5170 fF, WL3 of the extracted column
XWW4  WL4   VSS cparasitic c=10.62f $ 7 x 1.5170 fF, WL4 of the extracted column
XWW5  WL5   VSS cparasitic c=10.62f $ 7 x 1.5171 fF, WL5 of the extracted column
XWW6  WL6   VSS cparasitic c=10.62f $ 7 x 1.5175 fF, WL6 of the extracted column
XWW7  WL7   VSS cparasitic c=10.63f $ 7 x 1.5186 fF, WL7 of the extracted column
XWW8  WL8   VSS cparasitic c=10.76f $ 7 x 1.5374 fF, WL8 of the extracted column
XWW9  WL9   VSS cparasitic c=10.62f $ 7 x 1.5175 fF, WL9 of the extracted column
XWW10 WL10  VSS cparasitic c=10.62f $ 7 x 1.5171 fF, WL10 of the extracted column
XWW11 WL11  VSS cparasitic c=10.62f $ 7 x 1.5170 fF, WL11 of the extracted column
XWW12 WL12  VSS cparasitic c=10.62f $ 7 x 1.5170 fF, WL12 of the extracted column
XWW13 WL13  VSS cparasitic c=10.62f $ 7 x 1.5171 fF, WL13 of the extracted column
XWW14 WL14  VSS cparasitic c=10.62f $ 7 x 1.5175 fF, WL14 of the extracted column
XWW15 WL15  VSS cparasitic c=10.63f $ 7 x 1.5186 fF, WL15 of the extracted column

* Access gates
* Each sits as in a cell holding '0' under a precharged bitline, the heavier
* of the two states, so it draws a read current from VDD while its line is open.
XNA0  VDD WL0   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA1  VDD WL1   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA2  VDD WL2   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA3  VDD WL3   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA4  VDD WL4   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA5  VDD WL5   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA6  VDD WL6   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA7  VDD WL7   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA8  VDD WL8   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA9  VDD WL9   VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA10 VDD WL10  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA11 VDD WL11  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA12 VDD WL12  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA13 VDD WL13  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA14 VDD WL14  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns
XNA15 VDD WL15  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_cell in seven columns

* Reset word-line wiring
XWR0  WLR0  VSS cparasitic c=12.90f $ 7 x 1.8425 fF, WLR0 of the extracted column
XWR1  WLR1  VSS cparasitic c=10.67f $ 7 x 1.5246 fF, WLR1 of the extracted column
XWR2  WLR2  VSS cparasitic c=10.67f $ 7 x 1.5245 fF, WLR2 of the extracted column
XWR3  WLR3  VSS cparasitic c=10.67f $ 7 x 1.5244 fF, WLR3 of the extracted column
XWR4  WLR4  VSS cparasitic c=10.67f $ 7 x 1.5244 fF, WLR4 of the extracted column
XWR5  WLR5  VSS cparasitic c=10.67f $ 7 x 1.5245 fF, WLR5 of the extracted column
XWR6  WLR6  VSS cparasitic c=10.67f $ 7 x 1.5247 fF, WLR6 of the extracted column
XWR7  WLR7  VSS cparasitic c=10.68f $ 7 x 1.5263 fF, WLR7 of the extracted column
XWR8  WLR8  VSS cparasitic c=12.90f $ 7 x 1.8425 fF, WLR8 of the extracted column
XWR9  WLR9  VSS cparasitic c=10.67f $ 7 x 1.5246 fF, WLR9 of the extracted column
XWR10 WLR10 VSS cparasitic c=10.67f $ 7 x 1.5245 fF, WLR10 of the extracted column
XWR11 WLR11 VSS cparasitic c=10.67f $ 7 x 1.5244 fF, WLR11 of the extracted column
XWR12 WLR12 VSS cparasitic c=10.67f $ 7 x 1.5244 fF, WLR12 of the extracted column
XWR13 WLR13 VSS cparasitic c=10.67f $ 7 x 1.5245 fF, WLR13 of the extracted column
XWR14 WLR14 VSS cparasitic c=10.67f $ 7 x 1.5247 fF, WLR14 of the extracted column
XWR15 WLR15 VSS cparasitic c=10.68f $ 7 x 1.5263 fF, WLR15 of the extracted column

* Reset gates
* A write holds BLR low before WLR opens and the reset pulls QB down, so both
* ends sit at VSS while the line is open.
XNR0  VSS WLR0  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR1  VSS WLR1  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR2  VSS WLR2  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR3  VSS WLR3  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR4  VSS WLR4  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR5  VSS WLR5  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR6  VSS WLR6  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR7  VSS WLR7  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR8  VSS WLR8  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR9  VSS WLR9  VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR10 VSS WLR10 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR11 VSS WLR11 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR12 VSS WLR12 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR13 VSS WLR13 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR14 VSS WLR14 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns
XNR15 VSS WLR15 VSS VSS sg13_lv_nmos w=0.38u l=0.13u m=7 $ XNR of ns_cell in seven columns

* Reference rows
XWRT  RWLT  VSS cparasitic c=8.12f  $ 7 x 1.1596 fF, RWLT of the extracted column
XWRB  RWLB  VSS cparasitic c=8.12f  $ 7 x 1.1596 fF, RWLB of the extracted column
XNAT  VDD RWLT  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_refcell, Q held at '0'
XNAB  VDD RWLB  VSS VSS sg13_lv_nmos w=0.39u l=0.13u m=7 $ XNA of ns_refcell, Q held at '0'

* Precharge and equaliser
XWPC  PCHB  VSS cparasitic c=28.02f $ 7 x 4.0024 fF, PCHB of the extracted column
XPT   VDD PCHB  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u m=7 $ XPT of ns_column, bitline precharged
XPB   VDD PCHB  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u m=7 $ XPB of ns_column, bitline precharged
XPE   VDD PCHB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u m=7 $ XPE of ns_column, both bitlines precharged

* Sense enable
* Change these sizes with spice/ns_sense.sp, which they copy.
XWSA  SAE   VSS cparasitic c=39.45f $ 7 x 5.6358 fF, SAE of the extracted column
XMT   VSS SAE   VSS VSS sg13_lv_nmos w=1.2u  l=0.13u m=7 $ XMT of ns_sense, TAIL falls to VSS as SAE opens it
XMR1  VDD SAE   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u m=7 $ XMR1 of ns_sense, OUTT held at VDD
XMR2  VDD SAE   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u m=7 $ XMR2 of ns_sense, OUTB held at VDD
XMR3  VDD SAE   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u m=7 $ XMR3 of ns_sense, X1 held at VDD
XMR4  VDD SAE   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u m=7 $ XMR4 of ns_sense, X2 held at VDD

.ends columnloads
