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
* The drivers and rows of benches/refrows.sp, with REFE low.
Vrefe refe_src 0 {vdd}
Va3   a3_src   0 0
Rrefe refe_src refe_in 1k
Ra3   a3_src   a3      1k

.include refrows.sp

* ---------------------------------------------------------------- run
* Codes as MC1 MC0 in the order 10, 00, 01, 11; nerve_split/vreftap.py reads
* each row's code back from the pins.
.control
compose mc1_of values 1 0 0 1
compose mc0_of values 0 0 1 1
echo "step v(mc1) v(mc0) v(vref) v(xdut.foot) v(vdd)" > vreftap.txt
let step = 0
while step < 4
  let c1 = mc1_of[step]
  let c0 = mc0_of[step]
  alterparam mc1 = $&c1
  alterparam mc0 = $&c0
  reset
  op
  let p1 = v(mc1)
  let p0 = v(mc0)
  let r = v(vref)
  let f = v(xdut.foot)
  let s = v(vdd)
  echo $&step $&p1 $&p0 $&r $&f $&s >> vreftap.txt
  let step = step + 1
end
.endc
.end
