nerve-split reference supply: every margin-code change and one read
* ---------------------------------------------------------------------------
* benches/vref.sp  reference supply settling, droop and ladder current
* ---------------------------------------------------------------------------

.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_vref.sp

.param vdd  = 1.2
.param t0   = 30n
.param hold = 100n
.param edge = 0.25n
.param read = {t0+12*hold}

* ---------------------------------------------------------------- supplies
* The block has its own source, so its current is the ladder's.
Vvdd    vdd     0 {vdd}
Vladder vdd_ref 0 {vdd}

* ---------------------------------------------------------------- margin code
* Codes as MC1 MC0: 00 01 00 10 00 11 01 10 01 11 10 11 00 takes each of
* the twelve ordered changes once. Edges of 0.25 ns are 200 ps from 10 to
* 90 %. A hold of 100 ns lets the slow tail of the reservoirs die out, so
* the hold's end is a fair final value.
Vmc0 mc0_src 0 pwl(0 0
+ {t0+0*hold}  0     {t0+0*hold+edge}  {vdd}   $ 00 to 01
+ {t0+1*hold}  {vdd} {t0+1*hold+edge}  0       $ 01 to 00
+ {t0+2*hold}  0     {t0+2*hold+edge}  0       $ 00 to 10
+ {t0+3*hold}  0     {t0+3*hold+edge}  0       $ 10 to 00
+ {t0+4*hold}  0     {t0+4*hold+edge}  {vdd}   $ 00 to 11
+ {t0+5*hold}  {vdd} {t0+5*hold+edge}  {vdd}   $ 11 to 01
+ {t0+6*hold}  {vdd} {t0+6*hold+edge}  0       $ 01 to 10
+ {t0+7*hold}  0     {t0+7*hold+edge}  {vdd}   $ 10 to 01
+ {t0+8*hold}  {vdd} {t0+8*hold+edge}  {vdd}   $ 01 to 11
+ {t0+9*hold}  {vdd} {t0+9*hold+edge}  0       $ 11 to 10
+ {t0+10*hold} 0     {t0+10*hold+edge} {vdd}   $ 10 to 11
+ {t0+11*hold} {vdd} {t0+11*hold+edge} 0)      $ 11 to 00
Vmc1 mc1_src 0 pwl(0 0
+ {t0+0*hold}  0     {t0+0*hold+edge}  0       $ 00 to 01
+ {t0+1*hold}  0     {t0+1*hold+edge}  0       $ 01 to 00
+ {t0+2*hold}  0     {t0+2*hold+edge}  {vdd}   $ 00 to 10
+ {t0+3*hold}  {vdd} {t0+3*hold+edge}  0       $ 10 to 00
+ {t0+4*hold}  0     {t0+4*hold+edge}  {vdd}   $ 00 to 11
+ {t0+5*hold}  {vdd} {t0+5*hold+edge}  0       $ 11 to 01
+ {t0+6*hold}  0     {t0+6*hold+edge}  {vdd}   $ 01 to 10
+ {t0+7*hold}  {vdd} {t0+7*hold+edge}  0       $ 10 to 01
+ {t0+8*hold}  0     {t0+8*hold+edge}  {vdd}   $ 01 to 11
+ {t0+9*hold}  {vdd} {t0+9*hold+edge}  {vdd}   $ 11 to 10
+ {t0+10*hold} {vdd} {t0+10*hold+edge} {vdd}   $ 10 to 11
+ {t0+11*hold} {vdd} {t0+11*hold+edge} 0)      $ 11 to 00
Rmc0 mc0_src mc0 1k
Rmc1 mc1_src mc1 1k

* ---------------------------------------------------------------- block
Xdut mc0 mc1 vref vdd_ref 0 ns_vref

* ---------------------------------------------------------------- reference word lines
* Drivers as the row decoder's: PMOS source on VREF, bulk on VDD. Line A
* opens once for 2 ns at the nominal code, as a read does; line B stays shut.
Vrwla rwla_src 0 pwl(0 {vdd} {read} {vdd} {read+edge} 0 {read+2n} 0 {read+2n+edge} {vdd})
Vrwlb rwlb_src 0 {vdd}
Rrwla rwla_src rwla_in 1k
Rrwlb rwlb_src rwlb_in 1k

XPA rwla rwla_in vref vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ the row decoder's reference driver
XNA rwla rwla_in 0    0   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XPA
XPB rwlb rwlb_in vref vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u $ as XPA
XNB rwlb rwlb_in 0    0   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XPA

* Reference rows, eight cells each, bitlines held at VDD
XRA0 vdd vdd rwla vdd 0 ns_refcell
XRA1 vdd vdd rwla vdd 0 ns_refcell
XRA2 vdd vdd rwla vdd 0 ns_refcell
XRA3 vdd vdd rwla vdd 0 ns_refcell
XRA4 vdd vdd rwla vdd 0 ns_refcell
XRA5 vdd vdd rwla vdd 0 ns_refcell
XRA6 vdd vdd rwla vdd 0 ns_refcell
XRA7 vdd vdd rwla vdd 0 ns_refcell
XRB0 vdd vdd rwlb vdd 0 ns_refcell
XRB1 vdd vdd rwlb vdd 0 ns_refcell
XRB2 vdd vdd rwlb vdd 0 ns_refcell
XRB3 vdd vdd rwlb vdd 0 ns_refcell
XRB4 vdd vdd rwlb vdd 0 ns_refcell
XRB5 vdd vdd rwlb vdd 0 ns_refcell
XRB6 vdd vdd rwlb vdd 0 ns_refcell
XRB7 vdd vdd rwlb vdd 0 ns_refcell

* Wire loads
XWA rwla 0 cparasitic c=10f $ one row of eight columns and the run from the driver
XWB rwlb 0 cparasitic c=10f

* ---------------------------------------------------------------- run
.tran 0.05n {read+20n} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(mc0) v(mc1) v(vref) v(xdut.foot) v(vdd) i(vladder) v(rwla_in) v(rwla)
run
wrdata vref_wave.txt v(mc0) v(mc1) v(vref) v(xdut.foot) v(vdd) i(vladder) v(rwla_in) v(rwla)
.endc
.end
