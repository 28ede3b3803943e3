nerve-split reference supply: every margin-code change and a read train
* ---------------------------------------------------------------------------
* benches/vref.sp  reference supply settling, read-train droop, ladder current
* ---------------------------------------------------------------------------

.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_rowdec.sp
.include ../spice/ns_vref.sp

.param vdd    = 1.2
.param t0     = 30n
.param hold   = 100n
.param edge   = 0.25n
.param train  = {t0+12*hold}
.param period = 20n
.param reads  = 20
.param open   = 2n

* ---------------------------------------------------------------- supplies
* The block has its own source, so its current is the ladder's.
Vvdd    vdd     0 {vdd}
Vladder vdd_ref 0 {vdd}

* ---------------------------------------------------------------- margin code
* Codes as MC1 MC0: 01 11 10 11 00 01 00 10 00 11 01 10 01 takes each of
* the twelve ordered changes once and ends at 01, the code of the read
* train. Edges of 0.25 ns are 200 ps from 10 to 90 %. A hold of 100 ns lets
* the slow tail of the reservoirs die out, so the hold's end is a fair
* final value.
Vmc0 mc0_src 0 pwl(0 {vdd}
+ {t0+0*hold}  {vdd} {t0+0*hold+edge}  {vdd}   $ 01 to 11
+ {t0+1*hold}  {vdd} {t0+1*hold+edge}  0       $ 11 to 10
+ {t0+2*hold}  0     {t0+2*hold+edge}  {vdd}   $ 10 to 11
+ {t0+3*hold}  {vdd} {t0+3*hold+edge}  0       $ 11 to 00
+ {t0+4*hold}  0     {t0+4*hold+edge}  {vdd}   $ 00 to 01
+ {t0+5*hold}  {vdd} {t0+5*hold+edge}  0       $ 01 to 00
+ {t0+6*hold}  0     {t0+6*hold+edge}  0       $ 00 to 10
+ {t0+7*hold}  0     {t0+7*hold+edge}  0       $ 10 to 00
+ {t0+8*hold}  0     {t0+8*hold+edge}  {vdd}   $ 00 to 11
+ {t0+9*hold}  {vdd} {t0+9*hold+edge}  {vdd}   $ 11 to 01
+ {t0+10*hold} {vdd} {t0+10*hold+edge} 0       $ 01 to 10
+ {t0+11*hold} 0     {t0+11*hold+edge} {vdd})  $ 10 to 01
Vmc1 mc1_src 0 pwl(0 0
+ {t0+0*hold}  0     {t0+0*hold+edge}  {vdd}   $ 01 to 11
+ {t0+1*hold}  {vdd} {t0+1*hold+edge}  {vdd}   $ 11 to 10
+ {t0+2*hold}  {vdd} {t0+2*hold+edge}  {vdd}   $ 10 to 11
+ {t0+3*hold}  {vdd} {t0+3*hold+edge}  0       $ 11 to 00
+ {t0+4*hold}  0     {t0+4*hold+edge}  0       $ 00 to 01
+ {t0+5*hold}  0     {t0+5*hold+edge}  0       $ 01 to 00
+ {t0+6*hold}  0     {t0+6*hold+edge}  {vdd}   $ 00 to 10
+ {t0+7*hold}  {vdd} {t0+7*hold+edge}  0       $ 10 to 00
+ {t0+8*hold}  0     {t0+8*hold+edge}  {vdd}   $ 00 to 11
+ {t0+9*hold}  {vdd} {t0+9*hold+edge}  0       $ 11 to 01
+ {t0+10*hold} 0     {t0+10*hold+edge} {vdd}   $ 01 to 10
+ {t0+11*hold} {vdd} {t0+11*hold+edge} 0)      $ 10 to 01
Rmc0 mc0_src mc0 1k
Rmc1 mc1_src mc1 1k

* ---------------------------------------------------------------- block
Xdut mc0 mc1 vref vdd_ref 0 ns_vref

* ---------------------------------------------------------------- reference word lines
* The drivers and rows of benches/refrows.sp. REFE comes from an inverter
* the size of the timing block's output stage and opens for 2 ns every
* 20 ns, reads at 50 MHz. A3 changes between reads,
* so the two lines take turns as in reads that alternate between the halves.
* Twenty reads let the dip stop growing at the slow corner, where the
* reservoirs recover slowest.
Vrefe refe_src 0 pulse({vdd} 0 {train} {edge} {edge} {open-edge} {period})
Va3   a3_src   0 pulse(0 {vdd} {train+period/2} {edge} {edge} {period-edge} {2*period})
Rrefe refe_src refe_in 1k
Ra3   a3_src   a3      1k

.include refrows.sp

* ---------------------------------------------------------------- run
.tran 0.05n {train+reads*period} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(mc0) v(mc1) v(vref) v(xdut.foot) v(vdd) i(vladder) v(refe) v(rwla) v(rwlb)
run
wrdata vref_wave.txt v(mc0) v(mc1) v(vref) v(xdut.foot) v(vdd) i(vladder) v(refe) v(rwla) v(rwlb)
.endc
.end
