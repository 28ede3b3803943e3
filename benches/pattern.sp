nerve-split pattern bench, checkerboard and inverse at every address
* ---------------------------------------------------------------------------
* benches/pattern.sp  checkerboard and inverse read back, whole macro
* ---------------------------------------------------------------------------
.include ../spice/ns_macro.sp
.include stimulus/pattern.sp
.include stimulus/pattern_array.sp

VDD VDD 0 {vdd}
XDUT CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 MC0 MC1
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD 0 ns_macro

* Output loads
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f
CQ4 Q4 0 20f
CQ5 Q5 0 20f
CQ6 Q6 0 20f
CQ7 Q7 0 20f

.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* The direct Newton attempt at the operating point never converges on this
* circuit, and gmin stepping reaches the same point without it.
.option noopiter
.tran 0.1n {stop_time} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pattern.txt v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage totiter traniter tranpoints totcputime
.endc
.end
