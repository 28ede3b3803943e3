nerve-split hold bench, macro address register against the controller launch
* ---------------------------------------------------------------------------
* benches/hold.sp  hold margin of address bit 0 at the macro
* ---------------------------------------------------------------------------
.include ../spice/ns_timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param skew = 0

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- clock and reset
* The macro's clock is the controller's pulse delayed by the swept skew,
* each through its own 1 kOhm; a later macro edge stands for a launch path
* that is that much faster.
VCLK  clk_source      0 pulse(0 {vdd} 4.875n 250p 250p 9.75n 20n)
VCLKM clk_macro_source 0 pulse(0 {vdd} {4.875n + skew} 250p 250p 9.75n 20n)
RCLK  clk_source       clk       1k
RCLKM clk_macro_source clk_macro 1k

* The launch register is cleared once, so its first edge drives a[0] high.
VRST reset_source 0 pwl(0 0 1.5n 0 1.75n {vdd})
RRST reset_source reset_b 1k

* ---------------------------------------------------------------- controller clock tree
* Kit cells and wire loads of the routed controller (its 6_final.spef):
* clk port to clkbuf_0_clk, clknet_0_clk to the leaf clkbuf_3_3__f_clk,
* and clknet_3_3__leaf_clk to the launch register. Other sinks of each
* net are their typical Liberty input capacitance.
XCWP  clk       0 cparasitic c=11.4f $ port to root buffer
XROOT clknet_0  clk       vdd 0 sg13g2_buf_4
XCW0  clknet_0  0 cparasitic c=22.7f $ root net
XCS0  clknet_0  0 cparasitic c=25.9f $ seven other leaf buffers, 3.70 fF each
XLEAF clknet_33 clknet_0  vdd 0 sg13g2_buf_4
XCW3  clknet_33 0 cparasitic c=5.8f $ leaf net
XCS3  clknet_33 0 cparasitic c=11.1f $ four other registers, 2.77 fF each

* ---------------------------------------------------------------- launch path
* check1_addr[0] (merged with test_a[0] by synthesis), and2 _186_ with
* start high, a21o _187_ with the functional pin deselected, and the
* output buffer output60. The inverter makes the register toggle and
* stands in for the next-state gate on its output.
XREG  q0 clknet_33 d0 reset_b vdd 0 sg13g2_dfrbpq_1
XTOG  d0 q0 vdd 0 sg13g2_inv_1
XCWQ  q0 0 cparasitic c=2.3f $ check1_addr[0]
XAND  n033 q0 vdd vdd 0 sg13g2_and2_1
XCWA  n033 0 cparasitic c=3.0f $ _033_
XCSA  n033 0 cparasitic c=1.4f $ check2_addr[0] register input
XAO   n059 0 0 n033 vdd 0 sg13g2_a21o_1
XCWO  n059 0 cparasitic c=1.3f $ net59
XOUT  a0 n059 vdd 0 sg13g2_buf_1
XCWP0 a0 0 cparasitic c=3.4f $ a[0] inside the controller
XCWM0 a0 0 cparasitic c=5f $ run to the macro's A0 pin, estimated

* ---------------------------------------------------------------- macro timing block
XMAC clk_macro 0 0 a0 0 0 0 0 0 0 0 0 0 0 0
+ aq0 aq1 aq2 aq3 db0 db1 db2 db3 db4 db5 db6 db7
+ wle wled wre refe 0 pchb sae wt wb blrc sel selb vdd 0 ns_timing
XCQ0 aq0 0 cparasitic c=5f $ predecoder inverter, two NOR inputs and wire

.tran 10p 29n 0 50p

* ---------------------------------------------------------------- skew search
* Edges at 5 ns (a[0] rises) and 25 ns (a[0] falls). A skew passes when
* the macro holds the old value after both of its edges: 0 after the
* first, 1 after the second. Both ends of the bracket are run first, then
* eight bisection steps resolve the margin to 8 ps.
.control
set num_threads=1
save v(a0) v(aq0) v(vdd)

let low  = -0.5n
let high = 1.5n
let steps = 10
let step = 0
let wrong_low = 0
let wrong_high = 0
let broken = 0

while step lt steps
  if step = 0
    let skew_now = low
  else
    if step = 1
      let skew_now = high
    else
      let skew_now = (low + high) / 2
    end
  end
  alterparam skew = $&skew_now
  reset
  run

  let half = v(vdd)[0] / 2
  let first = 8n + skew_now
  let second = 27n + skew_now
  * A failed measure keeps its old value, so each starts from one that
  * fails the range check. Their lines go to /dev/null to keep them out
  * of the figures.
  let a_before = 1e3
  let a_after = 1e3
  let q_first = 1e3
  let q_second = 1e3
  meas tran a_before find v(a0) at=4.5n > /dev/null
  meas tran a_after find v(a0) at=9n > /dev/null
  meas tran q_first find v(aq0) at=$&first > /dev/null
  meas tran q_second find v(aq0) at=$&second > /dev/null
  let measured = (a_before lt 10) and (a_after lt 10) and (q_first lt 10) and (q_second lt 10)
  let launch_ok = measured and (a_before lt half) and (a_after gt half)
  let capture_ok = (q_first lt half) and (q_second gt half)

  if launch_ok = 0
    let broken = 1
  end
  if step = 0
    let wrong_low = 1 - capture_ok
  end
  if step = 1
    let wrong_high = capture_ok
  end
  if step gt 1
    if capture_ok
      let low = skew_now
    else
      let high = skew_now
    end
  end
  let step = step + 1
end

* A bracket that does not hold, or a launch that never toggled, prints no
* figure.
if broken
  echo "Error: a measure failed, or the launch register did not drive a[0] through both edges"
else
  if wrong_low
    echo "Error: the macro takes the new address even 0.5 ns early"
  else
    if wrong_high
      echo "Error: the macro still holds the old address 1.5 ns late"
    else
      let margin_ps = low * 1e12
      print margin_ps
    end
  end
end
.endc
.end
