# ---------------------------------------------------------------------------
# flow/constraint.sdc  controller clock, macro and tester budgets
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Every input comes through 1 kOhm with 200 ps edges, as at the bench.
set_input_transition 0.2 [all_inputs]

set macro_inputs  [get_ports {ce we a[*] d[*]}]
set tester_inputs [get_ports {start ce_in we_in a_in[*] d_in[*]}]
set tester_outputs [get_ports {pass fail fail_addr[*]}]

set_load 0.010 $macro_inputs
set_load 0.020 $tester_outputs

# ---------------------------------------------------------------- macro
# The macro's input registers sit behind its own clock buffer, which is
# not this block's tree, so their budget counts from the clk port. They
# need the data 1.0 ns before the edge and held 0.3 ns after it.
set_output_delay -clock clk -max  1.0 $macro_inputs
set_output_delay -clock clk -min -0.3 $macro_inputs

# Q changes no sooner than 0.5 ns after the edge, and at the latest at the
# access-time limit of 6 ns.
set_input_delay -clock clk -max 6.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {q[*]}]

# ---------------------------------------------------------------- tester
set_input_delay  -clock clk -max 5.0 $tester_inputs
set_input_delay  -clock clk -min 1.0 $tester_inputs
set_output_delay -clock clk -max 5.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
