nerve-split supply bench, alternating reads and writes at 50 MHz
* ---------------------------------------------------------------------------
* benches/supply.sp  average supply current, whole macro
* ---------------------------------------------------------------------------
.include ../spice/ns_macro.sp
.include stimulus/supply.sp
.include stimulus/supply_array.sp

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

.save i(vdd)
* The direct Newton attempt at the operating point never converges on this
* circuit, and gmin stepping reaches the same point without it.
.option noopiter
.tran 0.1n {stop_time} 0 0.5n

* Eight cycles after two settling ones, read and write alternating
.control
run
meas tran iavg avg i(vdd) from=45n to=205n
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
