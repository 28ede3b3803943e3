* ---------------------------------------------------------------------------
* spice/ns_timing.sp  input registers, self-timed control and replica
* ---------------------------------------------------------------------------

.include ns_logic.sp
.include ns_replica.sp

.subckt ns_timing CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7
+ AQ0 AQ1 AQ2 AQ3 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ WLE WLED WRE REFE DWL PCHB SAE WT WB BLRC SEL SELB VDD VSS

* ---------------------------------------------------------------- clock
XCK1 CLK  CK1  VDD VSS ns_inv wn=0.4u wp=0.6u
XCK2 CK1  CKP  VDD VSS ns_inv wn=1.2u wp=1.8u $ fourteen flip-flops and the dummy
XCK3 CKP  CKN  VDD VSS ns_inv wn=1.2u wp=1.8u
XWCP CKP  VSS  cparasitic c=10f $ clock spine past the registers
XWCN CKN  VSS  cparasitic c=10f

* ---------------------------------------------------------------- input registers
XFCE CE  CEQ  CEQB  CKP CKN VDD VSS ns_dff
XFWE WE  WEQ  WEQB  CKP CKN VDD VSS ns_dff
XFA0 A0  AQ0  AQB0  CKP CKN VDD VSS ns_dff
XFA1 A1  AQ1  AQB1  CKP CKN VDD VSS ns_dff
XFA2 A2  AQ2  AQB2  CKP CKN VDD VSS ns_dff
XFA3 A3  AQ3  AQB3  CKP CKN VDD VSS ns_dff
XFD0 D0  DQ0  DB0   CKP CKN VDD VSS ns_dff
XFD1 D1  DQ1  DB1   CKP CKN VDD VSS ns_dff
XFD2 D2  DQ2  DB2   CKP CKN VDD VSS ns_dff
XFD3 D3  DQ3  DB3   CKP CKN VDD VSS ns_dff
XFD4 D4  DQ4  DB4   CKP CKN VDD VSS ns_dff
XFD5 D5  DQ5  DB5   CKP CKN VDD VSS ns_dff
XFD6 D6  DQ6  DB6   CKP CKN VDD VSS ns_dff
XFD7 D7  DQ7  DB7   CKP CKN VDD VSS ns_dff

* Cycle type
XRD1 CEQ WEQB RDB VDD VSS ns_nand2
XRD2 RDB RD       VDD VSS ns_inv
XWR1 CEQ WEQ  WRB VDD VSS ns_nand2
XWR2 WRB WR       VDD VSS ns_inv
XWR3 WRB BLRC     VDD VSS ns_inv wn=0.8u wp=1.2u $ eight reset-source drivers

* Half select
XSL1 AQB3 SEL  VDD VSS ns_inv wn=0.8u wp=1.2u $ thirty-two polarity gates
XSL2 AQ3  SELB VDD VSS ns_inv wn=0.8u wp=1.2u

* ---------------------------------------------------------------- word-line enable
* The dummy slave stage matches a register's clock-to-output delay, and its
* output is cleared while the clock is low, so WLEN is a pulse in the first
* half that starts only after the new address has reached the predecoders.
XDT  VSS  DS   CKP CKN VDD VSS ns_tg wn=0.2u wp=0.3u
XDN  DS   CKN  DQ   VDD VSS ns_nor2 wn=0.3u wp=0.9u
XDF  DQ   DS   CKN CKP VDD VSS ns_cinv wn=0.15u wp=0.15u l=0.18u
XDP1 DQ   VDD  DPB  VDD VSS ns_nand2 $ dummy predecoder gate
XDP2 DPB  WLEN      VDD VSS ns_inv
XDP3 WLEN WLENB     VDD VSS ns_inv

* ---------------------------------------------------------------- read
* SAE closes the word lines through SEEN. Precharge waits for the delayed
* copy, so the sense amplifier keeps its inputs until it has resolved.
XSN1 WLENB SEENB SEEN  VDD VSS ns_nor2
XSN2 SAE   SEEN  SEENB VDD VSS ns_nor2
XRW1 WLEN  RD    SEENB RDWLB VDD VSS ns_nand3
XRW2 RDWLB RDWL        VDD VSS ns_inv wn=0.6u wp=0.9u
* The reference row opens with the data row: its driver in the decoder is
* two gates shorter, so REFE passes the two gates that WLE passes here
* and two more standing in for the predecoder.
XRE3 RDWL  VSS   RE1   VDD VSS ns_nor2
XRE4 RE1   RE2         VDD VSS ns_inv
XRE5 RE2   VDD   RE3   VDD VSS ns_nand2
XRE6 RE3   REFE        VDD VSS ns_inv wn=0.6u wp=0.9u

* Resolution delay
XSD1 SEEN  SD1   VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u $ 0.3 ns resolution time at slow, with margin
XSD2 SD1   SD2   VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XSD3 SD2   SD3   VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XSD4 SD3   SD4   VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XSD5 SD4   SEENDB VDD VSS ns_inv wn=0.2u wp=0.3u
XRP1 WLEN  RD    SEENDB RDPCHB VDD VSS ns_nand3

* ---------------------------------------------------------------- write pulse
* The pulse starts after the falling edge has closed WLR, and its width is
* set by the slow inverter chain.
XWD1 CKN  W1  VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u $ waits for WLR to close
XWD2 W1   W2  VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWD3 W2   W3  VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWD4 W3   X1  VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWP1 X1   P1  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u $ pulse width, about 2.2 ns at typical
XWP2 P1   P2  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP3 P2   P3  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP4 P3   P4  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP5 P4   P5  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP6 P5   P6  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP7 P6   P7  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP8 P7   X2  VDD VSS ns_inv wn=0.15u wp=0.15u l=0.8u
XWP9 X2   X2B VDD VSS ns_inv
* Precharge restarts only once the word line has closed through the
* decoder, about 0.35 ns after WP at typical and 0.6 ns at slow. A
* precharge that meets an open word line can undo the '0' just written.
XWPA X2B  X2C VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u $ about 0.1 ns a stage at typical
XWPB X2C  X2D VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWPC X2D  X2E VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWPD X2E  X2F VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWPE X2F  X2G VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWPF X2G  X2H VDD VSS ns_inv wn=0.2u wp=0.3u l=0.3u
XWPL WR   X1  X2B  WPB VDD VSS ns_nand3
XWPI WPB  WP       VDD VSS ns_inv
XWPH WR   X1  X2H  WPCHB VDD VSS ns_nand3

* Reset window
XRE1 WLEN WR  WREB VDD VSS ns_nand2
XRE2 WREB WRE      VDD VSS ns_inv wn=0.6u wp=0.9u

* Half-selected write strobes
XWT1 WP   AQB3 WTB VDD VSS ns_nand2
XWT2 WTB  WT       VDD VSS ns_inv wn=0.8u wp=1.2u $ eight stacked write devices
XWB1 WP   AQ3  WBB VDD VSS ns_nand2
XWB2 WBB  WB       VDD VSS ns_inv wn=0.8u wp=1.2u

* Word-line enable
XWE1 RDWL WP  WLEB VDD VSS ns_nor2
XWE2 WLEB WLE      VDD VSS ns_inv wn=0.6u wp=0.9u
XWE3 WLEB WLED     VDD VSS ns_inv wn=0.15u wp=0.225u $ a quarter of XWE2 for the dummy row's two predecoders, so both rise alike

* Precharge control
* Precharge also waits for the decoder's dummy row to close. The first
* inverter trips low, so the row is near 0 V before the restart begins,
* and three more stages give the stated margin at the fast corner. The
* dummy row joins at the NOR, so the edge that ends precharge at the start
* of a read passes the same gates as before.
XDW1 DWL    DWC1  VDD VSS ns_inv wn=0.6u wp=0.15u $ trips near a quarter of the supply
XDW2 DWC1   DWC2  VDD VSS ns_inv
XDW3 DWC2   DWC3  VDD VSS ns_inv
XDW4 DWC3   DWLD  VDD VSS ns_inv
XPC1 RDPCHB WPCHB PCH0 VDD VSS ns_nand2
XPC2 PCH0   DWLD  PCH1 VDD VSS ns_nor2 wn=0.4u wp=0.9u $ parallel NMOS keep the falling edge of a lone inverter
XPC3 PCH1   PCHB       VDD VSS ns_inv wn=1.2u wp=1.8u $ twenty-five precharge gates

* ---------------------------------------------------------------- replica bitline
XREP RDWL PCHB SAE VDD VSS ns_replica

.ends ns_timing
