# lufhr8_seq timing constraints (ORFS flow and the flow script's own slack reports).
current_design lufhr8_seq

# 16 MHz crystal reference
set clk_period 62.5
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
# setup: crystal jitter and margin; hold: the tree's skew is propagated, so only a small margin
set_clock_uncertainty -setup 0.25 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# wake is asynchronous to ref_clk: two flops synchronise it, so no path from it is timed.
set_false_path -from [get_ports wake]
# rst_n (power-on reset) is timed as if released by logic on the same reference, 20 % of the period after
# an edge: recovery and removal at every flop then hold with margin.
set_input_delay [expr 0.2 * $clk_period] -clock ref_clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n wake}]

# en, lo_rst and ready go to the analog blocks (bias enable, the phase generator's synchroniser, the
# receiver's controller): 20 % of the period reserved outside, 20 fF of wire and pin each.
set_output_delay [expr 0.2 * $clk_period] -clock ref_clk [get_ports {en lo_rst ready}]
set_load 0.02 [get_ports {en lo_rst ready}]

# 5 % on-chip variation: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
