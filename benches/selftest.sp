nerve-split self-test bench, March C- controller in d_cosim against the macro
* ---------------------------------------------------------------------------
* benches/selftest.sp  March C- through d_cosim on the transistor macro
* ---------------------------------------------------------------------------
* nerve_split/selftest.py fills in the @name@ paths and runs this deck.
.include @header@
.include @netlist@
.include @macro@
.include @array@

* Controller clock-to-output delay through its kit cells at typical, less
* the 100 ps that the controller itself takes
.param launch=@launch@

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

* ---------------------------------------------------------------- pins
VCLK   SCLK   0 PULSE(0 {vdd} 4.875n 250p 250p 9.75n 20n)
RCLK   SCLK   CLK   1000
VSTART SSTART 0 PWL(0 0 34.875n 0 35.125n {vdd})
RSTART SSTART START 1000
VMC    SMC    0 0
RMC0   SMC    MC0   1000
RMC1   SMC    MC1   1000

* ---------------------------------------------------------------- controller
* The clock bridge and the controller carry the launch delay, so the
* controller's outputs start to change that long after CLK crosses half the
* supply. The data bridges take 10 ps, because XSPICE defaults to 1 ns.
* Icarus can't step back in time, and with a 10 ps controller delay an
* analog step rejected after an output event reversed its time, so the
* controller takes 100 ps and the clock bridge the rest.
ACLK   [CLK START] [DCLK DSTART] clockin
.model clockin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={launch} fall_delay={launch}

AQ     [Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] [DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0] datain
.model datain adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Functional pins held low
AZERO  DZERO low
.model low d_pulldown

ACTL   [DCLK DSTART DZERO DZERO DZERO DZERO DZERO DZERO
+       DZERO DZERO DZERO DZERO DZERO DZERO DZERO DZERO
+       DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0]
+      [DCE DWE DA3 DA2 DA1 DA0 DD7 DD6 DD5 DD4 DD3 DD2 DD1 DD0
+       DPASS DFAIL DFA3 DFA2 DFA1 DFA0] selftest
.model selftest d_cosim simulation="ivlng" sim_args=["@vvp@"] delay=100p

* Real edges into the macro's input source impedance
ADRV   [DCE DWE DA3 DA2 DA1 DA0 DD7 DD6 DD5 DD4 DD3 DD2 DD1 DD0]
+      [SCE SWE SA3 SA2 SA1 SA0 SD7 SD6 SD5 SD4 SD3 SD2 SD1 SD0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=250p t_fall=250p
RCE SCE CE 1000
RWE SWE WE 1000
RA0 SA0 A0 1000
RA1 SA1 A1 1000
RA2 SA2 A2 1000
RA3 SA3 A3 1000
RD0 SD0 D0 1000
RD1 SD1 D1 1000
RD2 SD2 D2 1000
RD3 SD3 D3 1000
RD4 SD4 D4 1000
RD5 SD5 D5 1000
RD6 SD6 D6 1000
RD7 SD7 D7 1000

* Result pins on the same 250 ps edges
ARES   [DPASS DFAIL DFA3 DFA2 DFA1 DFA0] [PASS FAIL FA3 FA2 FA1 FA0] drive

.save v(vdd) v(start) v(pass) v(fail) v(fa3) v(fa2) v(fa1) v(fa0) v(ce) v(we) v(a0) v(q0)
.tran 0.1n @stop@ 0 0.5n

.control
* ngspice drops trtol to 1 when XSPICE devices are present, which doubles
* the time steps of the analog macro. Take the trtol of [spice] options in
* signoff/nerve_split.toml (doc/design_failures.rst, note 14).
set xtrtol=14
set wr_singlescale
set wr_vecnames
run
wrdata selftest.txt v(vdd) v(start) v(pass) v(fail) v(fa3) v(fa2) v(fa1) v(fa0) v(ce) v(we) v(a0) v(q0)
rusage totcputime
.endc
.end
