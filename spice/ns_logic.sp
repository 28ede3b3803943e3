* ---------------------------------------------------------------------------
* spice/ns_logic.sp  static gates and flip-flops for the periphery
* ---------------------------------------------------------------------------
* Junction areas follow the kit's own defaults for one finger: 0.34 um of
* diffusion beyond the gate, perimeter around both sides.

* Inverter
.subckt ns_inv A Y VDD VSS wn=0.3u wp=0.45u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ns_inv

* Two-input NAND
.subckt ns_nand2 A B Y VDD VSS wn=0.4u wp=0.45u l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.19e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.19e-6)}
XMNB N1 B VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.19e-6} as={wn*0.34e-6} pd={2*(wn+0.19e-6)} ps={2*(wn+0.34e-6)}
.ends ns_nand2

* Three-input NAND
.subckt ns_nand3 A B C Y VDD VSS wn=0.5u wp=0.45u l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMNA Y A N1 VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.19e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.19e-6)}
XMNB N1 B N2 VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.19e-6} as={wn*0.19e-6} pd={2*(wn+0.19e-6)} ps={2*(wn+0.19e-6)}
XMNC N2 C VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.19e-6} as={wn*0.34e-6} pd={2*(wn+0.19e-6)} ps={2*(wn+0.34e-6)}
.ends ns_nand3

* Two-input NOR
.subckt ns_nor2 A B Y VDD VSS wn=0.3u wp=0.9u l=0.13u
XMPA N1 A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.19e-6} as={wp*0.34e-6} pd={2*(wp+0.19e-6)} ps={2*(wp+0.34e-6)}
XMPB Y B N1 VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.19e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.19e-6)}
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ns_nor2

* Transmission gate
.subckt ns_tg A Y EN ENB VDD VSS wn=0.3u wp=0.45u l=0.13u
XMP A ENB Y VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XMN A EN Y VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ns_tg

* Clocked inverter, drives Y while EN is high
.subckt ns_cinv A Y EN ENB VDD VSS wn=0.3u wp=0.45u l=0.13u
XMP1 N1 A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.19e-6} as={wp*0.34e-6} pd={2*(wp+0.19e-6)} ps={2*(wp+0.34e-6)}
XMP2 Y ENB N1 VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.19e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.19e-6)}
XMN2 Y EN N2 VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.19e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.19e-6)}
XMN1 N2 A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.19e-6} as={wn*0.34e-6} pd={2*(wn+0.19e-6)} ps={2*(wn+0.34e-6)}
.ends ns_cinv

* Rising-edge flip-flop on shared clock phases
* CKP is the buffered clock and CKN its complement. The master is
* transparent while CKP is low.
.subckt ns_dff D Q QB CKP CKN VDD VSS
XTM D M CKN CKP VDD VSS ns_tg wn=0.2u wp=0.3u
XIM M MB VDD VSS ns_inv wn=0.2u wp=0.3u
XFM MB M CKP CKN VDD VSS ns_cinv wn=0.15u wp=0.15u l=0.18u
XTS MB S CKP CKN VDD VSS ns_tg wn=0.2u wp=0.3u
XIS S Q VDD VSS ns_inv wn=0.3u wp=0.45u
XFS Q S CKN CKP VDD VSS ns_cinv wn=0.15u wp=0.15u l=0.18u
XIQ Q QB VDD VSS ns_inv wn=0.2u wp=0.3u
.ends ns_dff
