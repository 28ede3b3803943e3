# ---------------------------------------------------------------------------
# flow/io_pins.tcl  pin edges of the self-test controller
# ---------------------------------------------------------------------------
# The macro-side pins face the macro on the top edge and the tester pins
# take the bottom edge. Left to itself the placer put clk on Metal3 at the
# right edge beside a VDD shape, and the detailed router needed 19
# iterations to clear that one spacing violation.

proc bus {name width} {
  set bits {}
  for {set i 0} {$i < $width} {incr i} {
    lappend bits "${name}\[$i\]"
  }
  return $bits
}

# ---------------------------------------------------------------- macro side
set macro_pins [concat ce we [bus a 4] [bus d 8] [bus q 8]]
set_io_pin_constraint -pin_names $macro_pins -region top:*

# ---------------------------------------------------------------- tester side
set tester_pins [concat clk start ce_in we_in [bus a_in 4] [bus d_in 8] pass fail [bus fail_addr 4]]
set_io_pin_constraint -pin_names $tester_pins -region bottom:*
