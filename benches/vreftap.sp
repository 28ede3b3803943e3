nerve-split reference taps: settled VREF at each margin code
* ---------------------------------------------------------------------------
* benches/vreftap.sp  operating point of the reference supply at each code
* ---------------------------------------------------------------------------
* The settled level of a code is the operating point with the reference
* lines closed, as between reads. One operating point for each code, with
* the sample's mismatch kept across alterparam and reset, gives the levels
* that the vref_order and vref_taps rows hold; benches/vref.sp times the
* changes between them.

.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_rowdec.sp
.include ../spice/ns_vref.sp

.param vdd = 1.2
.param mc1 = 0
.param mc0 = 0

* ---------------------------------------------------------------- supplies
Vvdd    vdd     0 {vdd}
Vladder vdd_ref 0 {vdd}

* ---------------------------------------------------------------- margin code
Vmc0 mc0_src 0 {mc0*vdd}
Vmc1 mc1_src 0 {mc1*vdd}
Rmc0 mc0_src mc0 1k
Rmc1 mc1_src mc1 1k

* ---------------------------------------------------------------- block
Xdut mc0 mc1 vref vdd_ref 0 ns_vref

* ---------------------------------------------------------------- reference word lines, closed
* The same drivers and rows as benches/vref.sp, with REFE low.
Vrefe refe_src 0 {vdd}
Va3   a3_src   0 0
Rrefe refe_src refe_in 1k
Ra3   a3_src   a3      1k
XDRE  refe_in  refe vdd 0 ns_inv wn=0.6u wp=0.9u $ the timing block's REFE stage
XA3   a3       a3b  vdd 0 ns_inv                 $ the decoder's address complement

XDA refe a3  rwla vref vdd 0 ns_refdriver
XDB refe a3b rwlb vref vdd 0 ns_refdriver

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

* ---------------------------------------------------------------- run
* Codes as MC1 MC0 in the order 10, 00, 01, 11; nerve_split/vreftap.py reads
* each row's code back from the pins.
.control
echo "step v(mc1) v(mc0) v(vref) v(xdut.foot) v(vdd)" > vreftap.txt
alterparam mc1 = 1
alterparam mc0 = 0
reset
op
let p1 = v(mc1)
let p0 = v(mc0)
let r = v(vref)
let f = v(xdut.foot)
let s = v(vdd)
echo 0 $&p1 $&p0 $&r $&f $&s >> vreftap.txt
alterparam mc1 = 0
alterparam mc0 = 0
reset
op
let p1 = v(mc1)
let p0 = v(mc0)
let r = v(vref)
let f = v(xdut.foot)
let s = v(vdd)
echo 1 $&p1 $&p0 $&r $&f $&s >> vreftap.txt
alterparam mc1 = 0
alterparam mc0 = 1
reset
op
let p1 = v(mc1)
let p0 = v(mc0)
let r = v(vref)
let f = v(xdut.foot)
let s = v(vdd)
echo 2 $&p1 $&p0 $&r $&f $&s >> vreftap.txt
alterparam mc1 = 1
alterparam mc0 = 1
reset
op
let p1 = v(mc1)
let p0 = v(mc0)
let r = v(vref)
let f = v(xdut.foot)
let s = v(vdd)
echo 3 $&p1 $&p0 $&r $&f $&s >> vreftap.txt
.endc
.end
