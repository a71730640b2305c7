# apc_ctrl timing: 10 MHz nominal clock, timed at 100 ns with a 5% on-chip derate.
current_design apc_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and skew margin: generous for setup (the period is long), small for hold (flop to flop
# hold is a race within one edge, set by the tree's skew, which the flow computes once it is built).
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate: early paths 5% faster, late paths 5% slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs arrive from the chip's 1.2 V logic (en, code, trim_in) and from the level-down shifters
# (vdd_ok, ilim, synchronised inside); 20% of the period either side for the chip's own paths.
set non_clock_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clock_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_input_transition 2.0 $non_clock_inputs
# Outputs drive the level shifters' hv NMOS gates and a wire to the macro's edge: about 20 fF.
set_load 0.02 [all_outputs]
