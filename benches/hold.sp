nerve-split hold bench, macro input registers against the controller launch
* ---------------------------------------------------------------------------
* benches/hold.sp  hold margin of a[0], we, ce and d[1] at the macro
* ---------------------------------------------------------------------------
.include ../spice/ns_timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param skew = 0

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- clock and reset
* The macro's clock is the controller's pulse delayed by the swept skew,
* each through its own 1 kOhm; a later macro edge stands for a launch path
* that is that much faster.
VCLK  clk_source       0 pulse(0 {vdd} 4.875n 250p 250p 9.75n 20n)
VCLKM clk_macro_source 0 pulse(0 {vdd} {4.875n + skew} 250p 250p 9.75n 20n)
RCLK  clk_source       clk       1k
RCLKM clk_macro_source clk_macro 1k

* The launch registers are cleared once, so their first edge drives every
* output high.
VRST reset_source 0 pwl(0 0 1.5n 0 1.75n {vdd})
RRST reset_source reset_b 1k

* ---------------------------------------------------------------- controller clock tree
* Kit cells and wire loads of the routed controller (its 6_final.spef):
* clk port to clkbuf_0_clk, clknet_0_clk to the leaf buffers of the four
* launch registers, and each leaf net to its register. Other sinks of each
* net are their typical Liberty input capacitance.
XCWP  clk       0 cparasitic c=14.5f $ port to root buffer
XROOT clknet_0  clk       vdd 0 sg13g2_buf_4
XCW0  clknet_0  0 cparasitic c=22.6f $ root net
XCS0  clknet_0  0 cparasitic c=14.8f $ four other leaf buffers, 3.70 fF each

XLF31 clknet_31 clknet_0  vdd 0 sg13g2_buf_4 $ clkbuf_3_1__f_clk
XCW31 clknet_31 0 cparasitic c=12.3f $ leaf net
XCS31 clknet_31 0 cparasitic c=16.7f $ five other registers and clkload0

XLF33 clknet_33 clknet_0  vdd 0 sg13g2_buf_4 $ clkbuf_3_3__f_clk
XCW33 clknet_33 0 cparasitic c=10.1f $ leaf net
XCS33 clknet_33 0 cparasitic c=16.7f $ five other registers and clkload2

XLF37 clknet_37 clknet_0  vdd 0 sg13g2_buf_4 $ clkbuf_3_7__f_clk
XCW37 clknet_37 0 cparasitic c=8.5f $ leaf net
XCS37 clknet_37 0 cparasitic c=16.7f $ five other registers and clkload6

XLF32 clknet_32 clknet_0  vdd 0 sg13g2_buf_4 $ clkbuf_3_2__f_clk
XCW32 clknet_32 0 cparasitic c=10.9f $ leaf net
XCS32 clknet_32 0 cparasitic c=16.7f $ five other registers and clkload1

* ---------------------------------------------------------------- launch path a[0]
* check1_addr[0] (merged with test_a[0] by synthesis), and2 _258_ with
* start high, a21o _259_ with the functional pin deselected, and the
* output buffer output73. Each inverter from Q to D makes its register
* toggle and stands in for the next-state gate on its output.
XRGA  qa0 clknet_31 da0 reset_b vdd 0 sg13g2_dfrbpq_1
XTGA  da0 qa0 vdd 0 sg13g2_inv_1
XCWQA qa0 0 cparasitic c=2.0f $ check1_addr[0]
XAND  n008 qa0 vdd vdd 0 sg13g2_and2_1
XCWAN n008 0 cparasitic c=3.0f $ _008_
XCSAN n008 0 cparasitic c=1.4f $ check2_addr[0] register input
XAO   n072 0 0 n008 vdd 0 sg13g2_a21o_1
XCWAO n072 0 cparasitic c=10.6f $ net72
XOBA  a0 n072 vdd 0 sg13g2_buf_1
XCWPA a0 0 cparasitic c=3.2f $ a[0] inside the controller
XCWMA a0 0 cparasitic c=5f $ run to the macro's A0 pin, estimated

* ---------------------------------------------------------------- launch path we
* test_we, mux2 _289_ with start high and we_in low, and the output
* buffer output92.
XRGW  qwe clknet_33 dwe reset_b vdd 0 sg13g2_dfrbpq_1
XTGW  dwe qwe vdd 0 sg13g2_inv_1
XCWQW qwe 0 cparasitic c=3.3f $ test_we
XMUXW n091 0 qwe vdd vdd 0 sg13g2_mux2_1
XCWMW n091 0 cparasitic c=3.2f $ net91
XOBW  we n091 vdd 0 sg13g2_buf_1
XCWPW we 0 cparasitic c=9.8f $ we inside the controller
XCWRW we 0 cparasitic c=5f $ run to the macro's WE pin, estimated

* ---------------------------------------------------------------- launch path ce
* test_ce, mux2 _288_ with start high and ce_in low, and the output
* buffer output77. ce leaves through the cells of we from another leaf
* and has the less hold slack of the two in the flow's timing.
XRGC  qce clknet_37 dce reset_b vdd 0 sg13g2_dfrbpq_1
XTGC  dce qce vdd 0 sg13g2_inv_1
XCWQC qce 0 cparasitic c=1.6f $ test_ce
XMUXC n076 0 qce vdd vdd 0 sg13g2_mux2_1
XCWMC n076 0 cparasitic c=1.8f $ net76
XOBC  ce n076 vdd 0 sg13g2_buf_1
XCWPC ce 0 cparasitic c=8.5f $ ce inside the controller
XCWRC ce 0 cparasitic c=5f $ run to the macro's CE pin, estimated

* ---------------------------------------------------------------- launch path d[1]
* Every d bit has its own register and mux2. test_d[1], mux2 _251_ with
* start high and d_in[1] low, and the output buffer output79; d[1] has
* the least hold slack of the eight in the flow's timing.
XRGD  qd1 clknet_32 dd1 reset_b vdd 0 sg13g2_dfrbpq_1
XTGD  dd1 qd1 vdd 0 sg13g2_inv_1
XCWQD qd1 0 cparasitic c=3.7f $ test_d[1]
XMUXD n078 0 qd1 vdd vdd 0 sg13g2_mux2_1
XCWMD n078 0 cparasitic c=0.6f $ net78
XOBD  d1 n078 vdd 0 sg13g2_buf_1
XCWPD d1 0 cparasitic c=1.8f $ d[1] inside the controller
XCWRD d1 0 cparasitic c=5f $ run to the macro's D1 pin, estimated

* ---------------------------------------------------------------- macro timing block
* CE and WE toggle together, so the macro alternates a write cycle with an
* idle one. It holds no array here, and its outputs carry no load but the
* two named below.
XMAC clk_macro ce we a0 0 0 0 0 d1 0 0 0 0 0 0
+ aq0 aq1 aq2 aq3 db0 db1 db2 db3 db4 db5 db6 db7
+ wle wled wre refe 0 pchb sae wt wb blrc sel selb vdd 0 ns_timing
XCQ0 aq0 0 cparasitic c=5f $ predecoder inverter, two NOR inputs and wire
XCD1 db1 0 cparasitic c=5f $ two write-driver gates and wire

.tran 10p 29n 0 0.5n

* ---------------------------------------------------------------- skew search
* Edges at 5 ns (outputs rise) and 25 ns (outputs fall). A skew passes for
* a path when its macro register holds the old value after both of its
* edges: 0 after the first, 1 after the second. Both ends of the bracket
* are run first for every path, then each path gets eight bisection steps
* of its own (8 ps). Paths whose brackets coincide share a run, so a level
* costs one to four runs.
.control
set num_threads=1
save v(vdd) v(a0) v(we) v(ce) v(d1) v(aq0) v(xmac.weq) v(xmac.ceq) v(xmac.dq1)

let paths = 4
let levels = 8
let low = vector(paths) * 0 - 0.5n
let high = vector(paths) * 0 + 1.5n
let capture = vector(paths) * 0
let done = vector(paths) * 0
let wrong_low = vector(paths) * 0
let wrong_high = vector(paths) * 0
let broken = vector(paths) * 0
let runs = 0

* Run -1 is the low end, run 0 the high end, and each later run is one
* level of bisection for the paths whose bracket is centred on it.
let level = -2
while level lt levels
  let done = vector(paths) * 0
  let path = 0
  while path lt paths
    if done[path] = 0
      if level = -2
        let skew_now = -0.5n
      else
        if level = -1
          let skew_now = 1.5n
        else
          let skew_now = (low[path] + high[path]) / 2
        end
      end
      * Moving the pulse keeps the parsed circuit, which reset would build again
      let delay = 4.875n + skew_now
      let supply = @vdd[dc]
      alter @vclkm[pulse] = [ 0 $&supply $&delay 250p 250p 9.75n 20n ]
      tran 10p 29n 0 0.5n
      let runs = runs + 1

      let half = v(vdd)[0] / 2
      let first = 8n + skew_now
      let second = 27n + skew_now
      * A failed measure keeps its old value, so each starts from one that
      * fails the range check. Their lines go to /dev/null to keep them out
      * of the figures.
      let launch_before = vector(paths) * 0 + 1e3
      let launch_after = vector(paths) * 0 + 1e3
      let held_first = vector(paths) * 0 + 1e3
      let held_second = vector(paths) * 0 + 1e3
      let value = 1e3
      meas tran value find v(a0) at=4.5n > /dev/null
      let launch_before[0] = value
      let value = 1e3
      meas tran value find v(a0) at=9n > /dev/null
      let launch_after[0] = value
      let value = 1e3
      meas tran value find v(aq0) at=$&first > /dev/null
      let held_first[0] = value
      let value = 1e3
      meas tran value find v(aq0) at=$&second > /dev/null
      let held_second[0] = value
      let value = 1e3
      meas tran value find v(we) at=4.5n > /dev/null
      let launch_before[1] = value
      let value = 1e3
      meas tran value find v(we) at=9n > /dev/null
      let launch_after[1] = value
      let value = 1e3
      meas tran value find v(xmac.weq) at=$&first > /dev/null
      let held_first[1] = value
      let value = 1e3
      meas tran value find v(xmac.weq) at=$&second > /dev/null
      let held_second[1] = value
      let value = 1e3
      meas tran value find v(ce) at=4.5n > /dev/null
      let launch_before[2] = value
      let value = 1e3
      meas tran value find v(ce) at=9n > /dev/null
      let launch_after[2] = value
      let value = 1e3
      meas tran value find v(xmac.ceq) at=$&first > /dev/null
      let held_first[2] = value
      let value = 1e3
      meas tran value find v(xmac.ceq) at=$&second > /dev/null
      let held_second[2] = value
      let value = 1e3
      meas tran value find v(d1) at=4.5n > /dev/null
      let launch_before[3] = value
      let value = 1e3
      meas tran value find v(d1) at=9n > /dev/null
      let launch_after[3] = value
      let value = 1e3
      meas tran value find v(xmac.dq1) at=$&first > /dev/null
      let held_first[3] = value
      let value = 1e3
      meas tran value find v(xmac.dq1) at=$&second > /dev/null
      let held_second[3] = value

      * Every path is checked on every run, and updated where its own
      * bracket is centred on this skew.
      let other = 0
      while other lt paths
        let measured = (launch_before[other] lt 10) and (launch_after[other] lt 10) and (held_first[other] lt 10) and (held_second[other] lt 10)
        if measured = 0
          let broken[other] = 1
        end
        if (launch_before[other] gt half) or (launch_after[other] lt half)
          let broken[other] = 1
        end
        let capture_ok = (held_first[other] lt half) and (held_second[other] gt half)
        if level = -2
          let wrong_low[other] = 1 - capture_ok
          let done[other] = 1
        end
        if level = -1
          let wrong_high[other] = capture_ok
          let done[other] = 1
        end
        if level ge 0
          let centre = (low[other] + high[other]) / 2
          if (done[other] = 0) and (abs(centre - skew_now) lt 1e-15)
            if capture_ok
              let low[other] = skew_now
            else
              let high[other] = skew_now
            end
            let done[other] = 1
          end
        end
        let other = other + 1
      end
    end
    let path = path + 1
  end
  let level = level + 1
end

* A bracket that does not hold, or a launch that never toggled, prints no
* figure.
let failed = 0
let path = 0
while path lt paths
  if broken[path]
    echo "Error: path $&path, a measure failed or the launch register did not drive its output through both edges"
    let failed = 1
  else
    if wrong_low[path]
      echo "Error: path $&path, the macro takes the new value even 0.5 ns early"
      let failed = 1
    end
    if wrong_high[path]
      echo "Error: path $&path, the macro still holds the old value 1.5 ns late"
      let failed = 1
    end
  end
  let path = path + 1
end

if failed = 0
  let margin_a0_ps = low[0] * 1e12
  let margin_we_ps = low[1] * 1e12
  let margin_ce_ps = low[2] * 1e12
  let margin_d1_ps = low[3] * 1e12
  let margin_ps = margin_a0_ps
  if margin_we_ps lt margin_ps
    let margin_ps = margin_we_ps
  end
  if margin_ce_ps lt margin_ps
    let margin_ps = margin_ce_ps
  end
  if margin_d1_ps lt margin_ps
    let margin_ps = margin_d1_ps
  end
  print margin_a0_ps
  print margin_we_ps
  print margin_ce_ps
  print margin_d1_ps
  print margin_ps
  echo "bisection runs: $&runs"
end
.endc
.end
