nerve-split sense trip bench, extracted amplifier's trip point both ways
* ---------------------------------------------------------------------------
* benches/sensetrip.sp  sense amplifier trip point, column alone
* ---------------------------------------------------------------------------

* Staircase of the differential V(BLT) - V(BLB): 0.5 mV steps from -10 mV
* up to +10 mV, then back down, one decision a 4 ns step. The common mode
* is that of a read '1' at SAE in the bitline bench, 75 mV below the supply.
.param span   = 10m
.param step   = 0.5m
.param period = 4n
.param steps  = 41
.param common = {vdd - 75m}

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- stimulus
* The step index k counts up for the first 41 periods and down for the
* next 41, and the differential changes while SAE is low.
BDIF diff 0 V = {-span} + {step} * (time < {steps * period} ? floor(time / {period}) : {2 * steps - 1} - floor(time / {period}))
BBT  bt_in 0 V = {common} + v(diff) / 2
BBB  bb_in 0 V = {common} - v(diff) / 2

* Bitlines through a cell's output impedance, about 10 kOhm at 20 uA
RBT bt_in blt 10k
RBB bb_in blb 10k

* SAE with the replica driver's edge: 130 ps from 10 % to 90 % at typical
VSAE sae 0 pulse(0 {vdd} 2.0n 160p 160p 1.5n {period})

* ---------------------------------------------------------------- column
XCOL blt blb blr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd sae outt outb vdd 0 ns_column
RBLR vdd blr 1k
COUTT outt 0 3f
COUTB outb 0 3f

.save v(vdd) v(sae) v(outt) v(outb) v(diff)
.tran 10p {2 * steps * period} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sensetrip.txt v(vdd) v(sae) v(outt) v(outb) v(diff)
.endc

.end
