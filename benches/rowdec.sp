* row decoder: enable to word-line delays and decode check
* ---------------------------------------------------------------------------
* benches/rowdec.sp  row decoder delays and wrong-line count
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* A little under the ladder's lowest tap, the slow case for the reference
* driver
.param vref_share = 0.7

VDD  vdd  0 {vdd}
VREF vref 0 {vref_share*vdd}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Address sequence 0 5 10 15 7 8 3 12, one 5 ns slot each, new address at
* 0.1 ns into the slot. Read enables open at 1.0 ns, the reset enable at
* 2.8 ns. Every source has 250 ps linear ramps (200 ps from 10% to 90%).
VA0  a0_in  0 pwl(0 0  5.1n 0  5.35n {vdd}  10.1n {vdd} 10.35n 0  15.1n 0 15.35n {vdd}
+                25.1n {vdd} 25.35n 0  30.1n 0 30.35n {vdd}  35.1n {vdd} 35.35n 0)
VA1  a1_in  0 pwl(0 0  10.1n 0 10.35n {vdd}  25.1n {vdd} 25.35n 0  30.1n 0 30.35n {vdd}
+                35.1n {vdd} 35.35n 0)
VA2  a2_in  0 pwl(0 0  5.1n 0  5.35n {vdd}  10.1n {vdd} 10.35n 0  15.1n 0 15.35n {vdd}
+                25.1n {vdd} 25.35n 0  35.1n 0 35.35n {vdd})
VA3  a3_in  0 pwl(0 0  10.1n 0 10.35n {vdd}  20.1n {vdd} 20.35n 0  25.1n 0 25.35n {vdd}
+                30.1n {vdd} 30.35n 0  35.1n 0 35.35n {vdd})
VWLE wle_in  0 pulse({vdd} 0 1.0n 250p 250p 1.0n 5n)
VREE refe_in 0 pulse({vdd} 0 1.0n 250p 250p 1.0n 5n)
VWRE wre_in  0 pulse({vdd} 0 2.8n 250p 250p 1.0n 5n)

* Source impedance
RA0  a0_in   a0      1k
RA1  a1_in   a1      1k
RA2  a2_in   a2      1k
RA3  a3_in   a3      1k
RWLE wle_in  wle_inb 1k
RREE refe_in refe_inb 1k
RWRE wre_in  wre_inb 1k

* Enable drivers, the size of the timing block's output stages
XDWL wle_inb  wle  vdd 0 ns_inv wn=0.6u wp=0.9u
XDWD wle_inb  wled vdd 0 ns_inv wn=0.15u wp=0.225u
XDRE refe_inb refe vdd 0 ns_inv wn=0.6u wp=0.9u
XDWR wre_inb  wre  vdd 0 ns_inv wn=0.6u wp=0.9u

* ---------------------------------------------------------------------------
* Decoder
* ---------------------------------------------------------------------------

XDEC a0 a1 a2 a3 wle wled wre refe
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ rwlt rwlb dwl vref vdd 0 ns_rowdec

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* Row 0 and both reference rows: one row of cells each, with bitlines held
* precharged and the reset source low as in a write's first half
XC0  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC1  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC2  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC3  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC4  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC5  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC6  vdd 0 wl0 wlr0 vdd 0 ns_cell
XC7  vdd 0 wl0 wlr0 vdd 0 ns_cell
XT0  vdd 0 rwlt vdd 0 ns_refcell
XT1  vdd 0 rwlt vdd 0 ns_refcell
XT2  vdd 0 rwlt vdd 0 ns_refcell
XT3  vdd 0 rwlt vdd 0 ns_refcell
XT4  vdd 0 rwlt vdd 0 ns_refcell
XT5  vdd 0 rwlt vdd 0 ns_refcell
XT6  vdd 0 rwlt vdd 0 ns_refcell
XT7  vdd 0 rwlt vdd 0 ns_refcell
XB0  vdd 0 rwlb vdd 0 ns_refcell
XB1  vdd 0 rwlb vdd 0 ns_refcell
XB2  vdd 0 rwlb vdd 0 ns_refcell
XB3  vdd 0 rwlb vdd 0 ns_refcell
XB4  vdd 0 rwlb vdd 0 ns_refcell
XB5  vdd 0 rwlb vdd 0 ns_refcell
XB6  vdd 0 rwlb vdd 0 ns_refcell
XB7  vdd 0 rwlb vdd 0 ns_refcell

* Dummy row detector, as in the timing block
XDDW dwl dwl_out vdd 0 ns_inv wn=0.6u wp=0.15u

* Row wire
XCW0 wl0  0 cparasitic c=5f
XCR0 wlr0 0 cparasitic c=5f
XCRT rwlt 0 cparasitic c=5f
XCRB rwlb 0 cparasitic c=5f

* Other rows: eight 0.3 um gates with a formed channel, about 0.51 fF each
* at typical, plus the wire
XCW1  wl1  0 cparasitic c=9.1f
XCW2  wl2  0 cparasitic c=9.1f
XCW3  wl3  0 cparasitic c=9.1f
XCW4  wl4  0 cparasitic c=9.1f
XCW5  wl5  0 cparasitic c=9.1f
XCW6  wl6  0 cparasitic c=9.1f
XCW7  wl7  0 cparasitic c=9.1f
XCW8  wl8  0 cparasitic c=9.1f
XCW9  wl9  0 cparasitic c=9.1f
XCW10 wl10 0 cparasitic c=9.1f
XCW11 wl11 0 cparasitic c=9.1f
XCW12 wl12 0 cparasitic c=9.1f
XCW13 wl13 0 cparasitic c=9.1f
XCW14 wl14 0 cparasitic c=9.1f
XCW15 wl15 0 cparasitic c=9.1f
XCR1  wlr1  0 cparasitic c=9.1f
XCR2  wlr2  0 cparasitic c=9.1f
XCR3  wlr3  0 cparasitic c=9.1f
XCR4  wlr4  0 cparasitic c=9.1f
XCR5  wlr5  0 cparasitic c=9.1f
XCR6  wlr6  0 cparasitic c=9.1f
XCR7  wlr7  0 cparasitic c=9.1f
XCR8  wlr8  0 cparasitic c=9.1f
XCR9  wlr9  0 cparasitic c=9.1f
XCR10 wlr10 0 cparasitic c=9.1f
XCR11 wlr11 0 cparasitic c=9.1f
XCR12 wlr12 0 cparasitic c=9.1f
XCR13 wlr13 0 cparasitic c=9.1f
XCR14 wlr14 0 cparasitic c=9.1f
XCR15 wlr15 0 cparasitic c=9.1f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vref) v(wle) v(wre) v(refe) v(rwlt) v(rwlb)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(wlr0) v(wlr1) v(wlr2) v(wlr3) v(wlr4) v(wlr5) v(wlr6) v(wlr7)
+ v(wlr8) v(wlr9) v(wlr10) v(wlr11) v(wlr12) v(wlr13) v(wlr14) v(wlr15)
* A 10 ps step limit keeps the edges as accurate as a short run's
tran 5p 40n 0 10p

* Levels
let supply = v(vdd)[0]
let reference = v(vref)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let half_ref = reference / 2
let high_ref = 0.9 * reference

* Delays in slot 0 (address 0, bottom reference row)
meas tran t_wl_rise  trig v(wle)  val=$&half rise=1 targ v(wl0)  val=$&high rise=1
meas tran t_wl_fall  trig v(wle)  val=$&half fall=1 targ v(wl0)  val=$&low  fall=1
meas tran t_wlr_rise trig v(wre)  val=$&half rise=1 targ v(wlr0) val=$&high rise=1
meas tran t_rwl_rise trig v(refe) val=$&half rise=1 targ v(rwlb) val=$&high_ref rise=1

* Lines above half swing at each moment
let lines = (v(rwlt) gt half_ref) + (v(rwlb) gt half_ref)
let lines = lines + (v(wl0) gt half) + (v(wl1) gt half) + (v(wl2) gt half) + (v(wl3) gt half)
let lines = lines + (v(wl4) gt half) + (v(wl5) gt half) + (v(wl6) gt half) + (v(wl7) gt half)
let lines = lines + (v(wl8) gt half) + (v(wl9) gt half) + (v(wl10) gt half) + (v(wl11) gt half)
let lines = lines + (v(wl12) gt half) + (v(wl13) gt half) + (v(wl14) gt half) + (v(wl15) gt half)
let lines = lines + (v(wlr0) gt half) + (v(wlr1) gt half) + (v(wlr2) gt half) + (v(wlr3) gt half)
let lines = lines + (v(wlr4) gt half) + (v(wlr5) gt half) + (v(wlr6) gt half) + (v(wlr7) gt half)
let lines = lines + (v(wlr8) gt half) + (v(wlr9) gt half) + (v(wlr10) gt half) + (v(wlr11) gt half)
let lines = lines + (v(wlr12) gt half) + (v(wlr13) gt half) + (v(wlr14) gt half) + (v(wlr15) gt half)

* Wrong lines in each slot
* Idle: no line above half swing while the address changes. Read: the
* addressed word line and the other half's reference row, nothing else.
* Reset: the addressed reset word line alone. Each window is counted as
* lines that should be low but are high, plus lines that should be high
* but are low.
meas tran idle0  max lines from=0.2n  to=0.95n
meas tran read0  max lines from=1.9n  to=2.2n
meas tran word0  min v(wl0)   from=1.9n  to=2.2n
meas tran ref0   min v(rwlb)  from=1.9n  to=2.2n
meas tran reset0 max lines from=3.7n  to=4.0n
meas tran rline0 min v(wlr0)  from=3.7n  to=4.0n

meas tran idle1  max lines from=5.2n  to=5.95n
meas tran read1  max lines from=6.9n  to=7.2n
meas tran word1  min v(wl5)   from=6.9n  to=7.2n
meas tran ref1   min v(rwlb)  from=6.9n  to=7.2n
meas tran reset1 max lines from=8.7n  to=9.0n
meas tran rline1 min v(wlr5)  from=8.7n  to=9.0n

meas tran idle2  max lines from=10.2n to=10.95n
meas tran read2  max lines from=11.9n to=12.2n
meas tran word2  min v(wl10)  from=11.9n to=12.2n
meas tran ref2   min v(rwlt)  from=11.9n to=12.2n
meas tran reset2 max lines from=13.7n to=14.0n
meas tran rline2 min v(wlr10) from=13.7n to=14.0n

meas tran idle3  max lines from=15.2n to=15.95n
meas tran read3  max lines from=16.9n to=17.2n
meas tran word3  min v(wl15)  from=16.9n to=17.2n
meas tran ref3   min v(rwlt)  from=16.9n to=17.2n
meas tran reset3 max lines from=18.7n to=19.0n
meas tran rline3 min v(wlr15) from=18.7n to=19.0n

meas tran idle4  max lines from=20.2n to=20.95n
meas tran read4  max lines from=21.9n to=22.2n
meas tran word4  min v(wl7)   from=21.9n to=22.2n
meas tran ref4   min v(rwlb)  from=21.9n to=22.2n
meas tran reset4 max lines from=23.7n to=24.0n
meas tran rline4 min v(wlr7)  from=23.7n to=24.0n

meas tran idle5  max lines from=25.2n to=25.95n
meas tran read5  max lines from=26.9n to=27.2n
meas tran word5  min v(wl8)   from=26.9n to=27.2n
meas tran ref5   min v(rwlt)  from=26.9n to=27.2n
meas tran reset5 max lines from=28.7n to=29.0n
meas tran rline5 min v(wlr8)  from=28.7n to=29.0n

meas tran idle6  max lines from=30.2n to=30.95n
meas tran read6  max lines from=31.9n to=32.2n
meas tran word6  min v(wl3)   from=31.9n to=32.2n
meas tran ref6   min v(rwlb)  from=31.9n to=32.2n
meas tran reset6 max lines from=33.7n to=34.0n
meas tran rline6 min v(wlr3)  from=33.7n to=34.0n

meas tran idle7  max lines from=35.2n to=35.95n
meas tran read7  max lines from=36.9n to=37.2n
meas tran word7  min v(wl12)  from=36.9n to=37.2n
meas tran ref7   min v(rwlt)  from=36.9n to=37.2n
meas tran reset7 max lines from=38.7n to=39.0n
meas tran rline7 min v(wlr12) from=38.7n to=39.0n

let wrong = 0
let hits = (word0 gt half) + (ref0 gt half_ref)
let wrong = wrong + idle0 + (read0 - hits) + (2 - hits) + (reset0 - (rline0 gt half)) + (1 - (rline0 gt half))
let hits = (word1 gt half) + (ref1 gt half_ref)
let wrong = wrong + idle1 + (read1 - hits) + (2 - hits) + (reset1 - (rline1 gt half)) + (1 - (rline1 gt half))
let hits = (word2 gt half) + (ref2 gt half_ref)
let wrong = wrong + idle2 + (read2 - hits) + (2 - hits) + (reset2 - (rline2 gt half)) + (1 - (rline2 gt half))
let hits = (word3 gt half) + (ref3 gt half_ref)
let wrong = wrong + idle3 + (read3 - hits) + (2 - hits) + (reset3 - (rline3 gt half)) + (1 - (rline3 gt half))
let hits = (word4 gt half) + (ref4 gt half_ref)
let wrong = wrong + idle4 + (read4 - hits) + (2 - hits) + (reset4 - (rline4 gt half)) + (1 - (rline4 gt half))
let hits = (word5 gt half) + (ref5 gt half_ref)
let wrong = wrong + idle5 + (read5 - hits) + (2 - hits) + (reset5 - (rline5 gt half)) + (1 - (rline5 gt half))
let hits = (word6 gt half) + (ref6 gt half_ref)
let wrong = wrong + idle6 + (read6 - hits) + (2 - hits) + (reset6 - (rline6 gt half)) + (1 - (rline6 gt half))
let hits = (word7 gt half) + (ref7 gt half_ref)
let wrong = wrong + idle7 + (read7 - hits) + (2 - hits) + (reset7 - (rline7 gt half)) + (1 - (rline7 gt half))

* Figures
* A window past the end of a cut-short run measures 0 at 0 s without an
* error, so nothing is printed unless the run reached its end.
let finish = time[length(time) - 1]
if finish < 39.99e-9
  echo "Error: the transient stopped at $&finish s"
else
  let wl_rise_ns  = t_wl_rise * 1e9
  let wl_fall_ns  = t_wl_fall * 1e9
  let wlr_rise_ns = t_wlr_rise * 1e9
  let rwl_rise_ns = t_rwl_rise * 1e9
  let wrong_lines = wrong
  print wl_rise_ns wl_fall_ns wlr_rise_ns rwl_rise_ns wrong_lines
end
.endc

.end
