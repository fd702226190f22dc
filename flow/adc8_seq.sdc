current_design adc8_seq

# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is
# built, so the tree's latency is not charged to the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {en rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {en rst_n}]

# The comparator's decision is valid at most 150 ns after the phase starts
# (the comp_time row) and is taken at the next rising edge.
set_input_delay {*}$outside -max 150.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

set registered [get_ports {in_on ref_on ped_on h_on a_on b_on cmp_on cmp_rst cmp_strobe dout[*] sout done sample start}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $registered
set_output_delay {*}$outside -min 0.0 $registered

# SAMPLE WINDOWS
# A gate switch control is the AND of a rising-edge register, which closes the
# switch, and a falling-edge copy, which opens it at the sample instant. Each
# register is held to 5 ns from its clock edge at the clk port to the output,
# so that both edges of the 125 ns window are timed and the window loses at
# most 5 ns. Settling to 0.02 % with a time constant of at most 14 ns takes
# 119 ns of it. The output delay is zero because the max delay is the budget.
set switches [get_ports {h_smp a_smp b_smp}]
set_output_delay {*}$outside -max 0.0 $switches
set_output_delay {*}$outside -min 0.0 $switches
foreach switch {h_smp a_smp b_smp} {
  set_max_delay 5.0 -from [get_cells "${switch}_sel*"] -to [get_ports $switch]
  set_max_delay 5.0 -from [get_cells "${switch}_late*"] -to [get_ports $switch]
}
