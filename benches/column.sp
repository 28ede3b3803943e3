nerve-split column: bitline differential at a fixed strobe, one column alone
* ---------------------------------------------------------------------------
* benches/column.sp  bitline differential at sense enable, column alone
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The present nominal tap of the reference ladder
.param vref_share = 0.77
* Strobe delay after the word lines start to rise
.param strobe = 0.45n

VDD vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Four reads, one 4 ns slot each: '0' on BLT (row 0), '1' on BLB (row 8),
* '0' on BLB (row 9), '1' on BLT (row 1), each against the other half's
* reference cell on VREF. Precharge ends at 1.0 ns into the slot, the word
* lines open at 1.2 ns and close at 2.6 ns, precharge restarts at 2.8 ns.
* Every source has 250 ps linear ramps (200 ps from 10% to 90%) and drives
* through 1 kOhm.
VPCH pchb_in 0 pwl(0 0  1.0n 0 1.25n {vdd}  2.8n {vdd} 3.05n 0
+                 5.0n 0 5.25n {vdd}  6.8n {vdd} 7.05n 0
+                 9.0n 0 9.25n {vdd}  10.8n {vdd} 11.05n 0
+                 13.0n 0 13.25n {vdd}  14.8n {vdd} 15.05n 0)
VWL0 wl0_in 0 pwl(0 0  1.2n 0 1.45n {vdd}  2.6n {vdd} 2.85n 0)
VWL8 wl8_in 0 pwl(0 0  5.2n 0 5.45n {vdd}  6.6n {vdd} 6.85n 0)
VWL9 wl9_in 0 pwl(0 0  9.2n 0 9.45n {vdd}  10.6n {vdd} 10.85n 0)
VWL1 wl1_in 0 pwl(0 0  13.2n 0 13.45n {vdd}  14.6n {vdd} 14.85n 0)
VRWB rwlb_in 0 pwl(0 0  1.2n 0 1.45n {vref_share*vdd}  2.6n {vref_share*vdd} 2.85n 0
+                  13.2n 0 13.45n {vref_share*vdd}  14.6n {vref_share*vdd} 14.85n 0)
VRWT rwlt_in 0 pwl(0 0  5.2n 0 5.45n {vref_share*vdd}  6.6n {vref_share*vdd} 6.85n 0
+                  9.2n 0 9.45n {vref_share*vdd}  10.6n {vref_share*vdd} 10.85n 0)
VSAE sae_in 0 pwl(0 0  {1.2n+strobe} 0 {1.45n+strobe} {vdd}  3.0n {vdd} 3.25n 0
+                 {5.2n+strobe} 0 {5.45n+strobe} {vdd}  7.0n {vdd} 7.25n 0
+                 {9.2n+strobe} 0 {9.45n+strobe} {vdd}  11.0n {vdd} 11.25n 0
+                 {13.2n+strobe} 0 {13.45n+strobe} {vdd}  15.0n {vdd} 15.25n 0)

* Source impedance
RPCH pchb_in pchb 1k
RWL0 wl0_in  wl0  1k
RWL8 wl8_in  wl8  1k
RWL9 wl9_in  wl9  1k
RWL1 wl1_in  wl1  1k
RRWB rwlb_in rwlb 1k
RRWT rwlt_in rwlt 1k
RSAE sae_in  sae  1k

* Idle lines held by their drivers: word lines low, BLR high as in a read
RWL2  wl2  0 1k
RWL3  wl3  0 1k
RWL4  wl4  0 1k
RWL5  wl5  0 1k
RWL6  wl6  0 1k
RWL7  wl7  0 1k
RWL10 wl10 0 1k
RWL11 wl11 0 1k
RWL12 wl12 0 1k
RWL13 wl13 0 1k
RWL14 wl14 0 1k
RWL15 wl15 0 1k
RWR0  wlr0  0 1k
RWR1  wlr1  0 1k
RWR2  wlr2  0 1k
RWR3  wlr3  0 1k
RWR4  wlr4  0 1k
RWR5  wlr5  0 1k
RWR6  wlr6  0 1k
RWR7  wlr7  0 1k
RWR8  wlr8  0 1k
RWR9  wlr9  0 1k
RWR10 wlr10 0 1k
RWR11 wlr11 0 1k
RWR12 wlr12 0 1k
RWR13 wlr13 0 1k
RWR14 wlr14 0 1k
RWR15 wlr15 0 1k
RBLR  vdd   blr 1k

* ---------------------------------------------------------------------------
* Column and its loads
* ---------------------------------------------------------------------------

XCOL blt blb blr
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ rwlt rwlb pchb sae outt outb vdd 0 ns_column

* The column periphery's output stage
COUTT outt 0 3f
COUTB outb 0 3f

* Stored word: '0' in rows 0 and 9, '1' elsewhere
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0 v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0 v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(blt)={vdd} v(blb)={vdd}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(blt) v(blb) v(sae) v(outt) v(outb)
tran 5p 16n 0 10p

let supply = v(vdd)[0]
let half = supply / 2

* Bitlines and outputs at each strobe (SAE through half supply)
meas tran t_s0 when v(sae)=$&half rise=1
meas tran t_s1 when v(sae)=$&half rise=2
meas tran t_s2 when v(sae)=$&half rise=3
meas tran t_s3 when v(sae)=$&half rise=4
meas tran blt_s0 find v(blt) at=t_s0
meas tran blb_s0 find v(blb) at=t_s0
meas tran blt_s1 find v(blt) at=t_s1
meas tran blb_s1 find v(blb) at=t_s1
meas tran blt_s2 find v(blt) at=t_s2
meas tran blb_s2 find v(blb) at=t_s2
meas tran blt_s3 find v(blt) at=t_s3
meas tran blb_s3 find v(blb) at=t_s3

* Latched outputs 0.5 ns after each strobe: OUTT falls when BLT is higher
let t_o0 = t_s0 + 0.5e-9
let t_o1 = t_s1 + 0.5e-9
let t_o2 = t_s2 + 0.5e-9
let t_o3 = t_s3 + 0.5e-9
meas tran outt_0 find v(outt) at=$&t_o0
meas tran outt_1 find v(outt) at=$&t_o1
meas tran outt_2 find v(outt) at=$&t_o2
meas tran outt_3 find v(outt) at=$&t_o3

* Figures
* A window past the end of a cut-short run measures 0 at 0 s without an
* error, so nothing is printed unless the run reached its end.
let finish = time[length(time) - 1]
if finish < 15.99e-9
  echo "Error: the transient stopped at $&finish s"
else
  let read0_blt = (blb_s0 - blt_s0) * 1000
  let read1_blb = (blb_s1 - blt_s1) * 1000
  let read0_blb = (blt_s2 - blb_s2) * 1000
  let read1_blt = (blt_s3 - blb_s3) * 1000
  let diff0_mv = read0_blt
  if read0_blb < diff0_mv
    let diff0_mv = read0_blb
  end
  let diff1_mv = read1_blb
  if read1_blt < diff1_mv
    let diff1_mv = read1_blt
  end
  let diff_mv = diff0_mv
  if diff1_mv < diff_mv
    let diff_mv = diff1_mv
  end
  let low_input_mv = blt_s0
  if blb_s1 < low_input_mv
    let low_input_mv = blb_s1
  end
  if blb_s2 < low_input_mv
    let low_input_mv = blb_s2
  end
  if blt_s3 < low_input_mv
    let low_input_mv = blt_s3
  end
  let low_input_mv = low_input_mv * 1000
  let wrong_reads = (outt_0 lt half) + (outt_1 lt half) + (outt_2 gt half) + (outt_3 gt half)
  print read0_blt read1_blb read0_blb read1_blt diff0_mv diff1_mv diff_mv low_input_mv wrong_reads
end
.endc

.end
