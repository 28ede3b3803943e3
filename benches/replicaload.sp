nerve-split replica load, replica bitline against an extracted half bitline
* ---------------------------------------------------------------------------
* benches/replicaload.sp  replica bitline load against a half bitline
* ---------------------------------------------------------------------------
.include ../spice/ns_logic.sp
.include ../spice/ns_cell.sp
.include ../spice/ns_refcell.sp
.include ../spice/ns_sense.sp
.include ../spice/ns_column.sp
.include ../spice/ns_colperiph.sp
.include ../spice/ns_replica.sp

* ---------------------------------------------------------------- bias
VDD   VDD  0 {vdd}
VBIAS BIAS 0 {vdd-0.1}

* ---------------------------------------------------------------- half bitlines
* As in the model's capacitance deck: every line idle, precharge off, both
* bitlines on 1 GOhm to the bias. Each copy takes the current on one half.
XCOLT BLTT BLBT BLRT
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 VDD 0 OUTTT OUTBT VDD 0 ns_column
XPERT BLTT BLBT BLRT VDD 0 0 0 VDD 0 OUTTT OUTBT QOT VDD 0 ns_colperiph
RBTT  BLTT BIAS 1g
RBBT  BLBT BIAS 1g
IT    0 BLTT dc 0 ac 1

XCOLB BLTB BLBB BLRB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 VDD 0 OUTTB OUTBB VDD 0 ns_column
XPERB BLTB BLBB BLRB VDD 0 0 0 VDD 0 OUTTB OUTBB QOB VDD 0 ns_colperiph
RBTB  BLTB BIAS 1g
RBBB  BLBB BIAS 1g
IB    0 BLBB dc 0 ac 1

* Every cell holds '0', as the replica's cells do.
.nodeset v(xcolt.xc0.q)=0 v(xcolt.xc0.qb)={vdd}
.nodeset v(xcolt.xc1.q)=0 v(xcolt.xc1.qb)={vdd}
.nodeset v(xcolt.xc2.q)=0 v(xcolt.xc2.qb)={vdd}
.nodeset v(xcolt.xc3.q)=0 v(xcolt.xc3.qb)={vdd}
.nodeset v(xcolt.xc4.q)=0 v(xcolt.xc4.qb)={vdd}
.nodeset v(xcolt.xc5.q)=0 v(xcolt.xc5.qb)={vdd}
.nodeset v(xcolt.xc6.q)=0 v(xcolt.xc6.qb)={vdd}
.nodeset v(xcolt.xc7.q)=0 v(xcolt.xc7.qb)={vdd}
.nodeset v(xcolt.xc8.q)=0 v(xcolt.xc8.qb)={vdd}
.nodeset v(xcolt.xc9.q)=0 v(xcolt.xc9.qb)={vdd}
.nodeset v(xcolt.xc10.q)=0 v(xcolt.xc10.qb)={vdd}
.nodeset v(xcolt.xc11.q)=0 v(xcolt.xc11.qb)={vdd}
.nodeset v(xcolt.xc12.q)=0 v(xcolt.xc12.qb)={vdd}
.nodeset v(xcolt.xc13.q)=0 v(xcolt.xc13.qb)={vdd}
.nodeset v(xcolt.xc14.q)=0 v(xcolt.xc14.qb)={vdd}
.nodeset v(xcolt.xc15.q)=0 v(xcolt.xc15.qb)={vdd}
.nodeset v(xcolb.xc0.q)=0 v(xcolb.xc0.qb)={vdd}
.nodeset v(xcolb.xc1.q)=0 v(xcolb.xc1.qb)={vdd}
.nodeset v(xcolb.xc2.q)=0 v(xcolb.xc2.qb)={vdd}
.nodeset v(xcolb.xc3.q)=0 v(xcolb.xc3.qb)={vdd}
.nodeset v(xcolb.xc4.q)=0 v(xcolb.xc4.qb)={vdd}
.nodeset v(xcolb.xc5.q)=0 v(xcolb.xc5.qb)={vdd}
.nodeset v(xcolb.xc6.q)=0 v(xcolb.xc6.qb)={vdd}
.nodeset v(xcolb.xc7.q)=0 v(xcolb.xc7.qb)={vdd}
.nodeset v(xcolb.xc8.q)=0 v(xcolb.xc8.qb)={vdd}
.nodeset v(xcolb.xc9.q)=0 v(xcolb.xc9.qb)={vdd}
.nodeset v(xcolb.xc10.q)=0 v(xcolb.xc10.qb)={vdd}
.nodeset v(xcolb.xc11.q)=0 v(xcolb.xc11.qb)={vdd}
.nodeset v(xcolb.xc12.q)=0 v(xcolb.xc12.qb)={vdd}
.nodeset v(xcolb.xc13.q)=0 v(xcolb.xc13.qb)={vdd}
.nodeset v(xcolb.xc14.q)=0 v(xcolb.xc14.qb)={vdd}
.nodeset v(xcolb.xc15.q)=0 v(xcolb.xc15.qb)={vdd}

* ---------------------------------------------------------------- replica bitline
* Read word line idle and precharge off, RBL on 1 GOhm to the same bias.
XREP 0 VDD SAE VDD 0 ns_replica
RREP XREP.RBL BIAS 1g
IREP 0 XREP.RBL dc 0 ac 1

* ---------------------------------------------------------------- capacitance
.control
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let half_top_ff = 1e15/(omega*mag(v(bltt)))
let half_bottom_ff = 1e15/(omega*mag(v(blbb)))
let half_ff = (half_top_ff + half_bottom_ff)/2
let replica_ff = 1e15/(omega*mag(v(xrep.rbl)))
let mismatch_pct = 100*(replica_ff/half_ff - 1)
print half_top_ff
print half_bottom_ff
print half_ff
print replica_ff
print mismatch_pct
.endc
.end
