set period 250.0
set budget [expr {0.2 * $period}]

# CLOCK
create_clock -name ckl -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ckl]
set_clock_uncertainty -hold 0.05 [get_clocks ckl]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay $budget -clock ckl $inputs
# CMP settles within 100 ns of STROBE, which rises just after the edge before the one that
# takes it, so half a period is allowed on its latest arrival.
set_input_delay -max [expr {0.5 * $period}] -clock ckl [get_ports cmp]
set_output_delay $budget -clock ckl [all_outputs]
set_load 0.01 [all_outputs]

# RESET
# rst goes only to the two synchroniser stages, which may see its release at any time
set_false_path -from [get_ports rst]

# DERATE
# No Liberty of the kit reaches 125 C or 1.98 V, so 5% early and late on cells and nets
# stands in for them at the ss_100C_1v60 and ff_n40C_1v95 corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
