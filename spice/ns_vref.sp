* ---------------------------------------------------------------------------
* spice/ns_vref.sp  reference word-line supply on an rhigh ladder
* ---------------------------------------------------------------------------
* Every tap carries its own cap_cmim, and the switches hand a charged tap to
* VREF. One capacitor on VREF would be recharged through the ladder after
* each code change, and at this ladder current no size of it both settles
* in 20 ns at the slow corner and holds a read's droop to 20 mV
* (doc/vref.rst). With a reservoir per tap, a code change only shares the
* charge of the VREF node itself, and a read draws from the selected
* reservoir.
*
* Taps sit on unit nodes, so each share of (VDD - FOOT) is an exact ratio of
* identical units. To retune a tap, move its reservoir and switch to another
* unit node and change TAPS in nerve_split/vrefsettle.py to match.

.subckt ns_vref MC0 MC1 VREF VDD VSS

* ---------------------------------------------------------------- ladder
* Thirty identical units from the foot (unit node 0) to VDD (unit node 30)
XR1  L1   FOOT VSS rhigh w=4u l=3u $ 1.08 kOhm typ; 12 um2 each for tap matching, thirty draw 21 uA typ and 40 uA at the fast corner
XR2  L2   L1   VSS rhigh w=4u l=3u
XR3  L3   L2   VSS rhigh w=4u l=3u
XR4  L4   L3   VSS rhigh w=4u l=3u
XR5  L5   L4   VSS rhigh w=4u l=3u
XR6  L6   L5   VSS rhigh w=4u l=3u
XR7  L7   L6   VSS rhigh w=4u l=3u
XR8  L8   L7   VSS rhigh w=4u l=3u
XR9  L9   L8   VSS rhigh w=4u l=3u
XR10 L10  L9   VSS rhigh w=4u l=3u
XR11 L11  L10  VSS rhigh w=4u l=3u
XR12 L12  L11  VSS rhigh w=4u l=3u
XR13 L13  L12  VSS rhigh w=4u l=3u
XR14 L14  L13  VSS rhigh w=4u l=3u
XR15 L15  L14  VSS rhigh w=4u l=3u
XR16 L16  L15  VSS rhigh w=4u l=3u
XR17 L17  L16  VSS rhigh w=4u l=3u
XR18 L18  L17  VSS rhigh w=4u l=3u
XR19 L19  L18  VSS rhigh w=4u l=3u
XR20 L20  L19  VSS rhigh w=4u l=3u
XR21 L21  L20  VSS rhigh w=4u l=3u
XR22 L22  L21  VSS rhigh w=4u l=3u
XR23 L23  L22  VSS rhigh w=4u l=3u
XR24 L24  L23  VSS rhigh w=4u l=3u
XR25 L25  L24  VSS rhigh w=4u l=3u
XR26 L26  L25  VSS rhigh w=4u l=3u
XR27 L27  L26  VSS rhigh w=4u l=3u
XR28 L28  L27  VSS rhigh w=4u l=3u
XR29 L29  L28  VSS rhigh w=4u l=3u
XR30 VDD  L29  VSS rhigh w=4u l=3u

* Diode foot
XMF FOOT FOOT VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NA's length, so it shares NA's short-channel threshold; 7 uA/um puts it at 0.51 V typ

* ---------------------------------------------------------------- tap reservoirs
* Shares of (VDD - FOOT): 16/30 weakest (10), 18/30 nominal (00),
* 20/30 stronger (01), 22/30 strongest (11)
XC10 L16 VSS cap_cmim w=40u l=40u $ 2.4 pF typ; with XT10P, twenty reads at 50 MHz dip VREF at most 15.3 mV over the corners and samples
XC00 L18 VSS cap_cmim w=40u l=40u $ as XC10
XC01 L20 VSS cap_cmim w=40u l=40u $ as XC10
XC11 L22 VSS cap_cmim w=40u l=40u $ as XC10

* ---------------------------------------------------------------- code decoder
* Input inverters
XI0P MC0B MC0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the code pins
XI0N MC0B MC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI1P MC1B MC1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XI0P
XI1N MC1B MC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P

* Break before make
* SBxx is low while code xx is selected. Each NAND rises fast and falls
* slowly into the switch gate, and each Sxx inverter falls fast, so the
* old switch opens before the new one closes; an overlap would let two
* reservoirs share charge through both switches.
XN10PA SB10 MC1  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ fast rise opens the switch first
XN10PB SB10 MC0B VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN10NA SB10 MC1  X10  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u $ weak stack closes the switch late
XN10NB X10  MC0B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ as XN10NA
XS10P  S10  SB10 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ closes the NMOS side late
XS10N  S10  SB10 VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ opens the NMOS side first

XN00PA SB00 MC1B VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN00PB SB00 MC0B VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN00NA SB00 MC1B X00  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u $ as XN10NA
XN00NB X00  MC0B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ as XN10NA
XS00P  S00  SB00 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XS10P
XS00N  S00  SB00 VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XS10N

XN01PA SB01 MC1B VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN01PB SB01 MC0  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN01NA SB01 MC1B X01  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u $ as XN10NA
XN01NB X01  MC0  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ as XN10NA
XS01P  S01  SB01 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XS10P
XS01N  S01  SB01 VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XS10N

XN11PA SB11 MC1  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN11PB SB11 MC0  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XN10PA
XN11NA SB11 MC1  X11  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u $ as XN10NA
XN11NB X11  MC0  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ as XN10NA
XS11P  S11  SB11 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XS10P
XS11N  S11  SB11 VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XS10N

* ---------------------------------------------------------------- tap switches
* VREF lies above VDD - Vtn at most corners, so the PMOS carries the tap.
* Junctions on VREF add to the charge that a code change shares with the
* new reservoir, hence four fingers with the drains inside and a small NMOS.
XT10P VREF SB10 L16 VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.60p as=10.60p pd=41.52u ps=62.12u $ carries the tap alone at the slow corner; wider cuts the dip and slows settling
XT10N VREF S10  L16 VSS sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ conducts only at low VREF; small for its junction
XT00P VREF SB00 L18 VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.60p as=10.60p pd=41.52u ps=62.12u $ as XT10P
XT00N VREF S00  L18 VSS sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XT10N
XT01P VREF SB01 L20 VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.60p as=10.60p pd=41.52u ps=62.12u $ as XT10P
XT01N VREF S01  L20 VSS sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XT10N
XT11P VREF SB11 L22 VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.60p as=10.60p pd=41.52u ps=62.12u $ as XT10P
XT11N VREF S11  L22 VSS sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XT10N

.ends ns_vref
