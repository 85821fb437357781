current_design ldo_cal

# 32.768 kHz from the always-on domain
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports vin_ok]
set_load 0.01 [all_outputs]

# rst_n is asserted asynchronously and released through the two-stage synchroniser
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# cmp is read a full cycle after the comparator's strobe. Half the period is left
# to its latch, because a small input difference can take microseconds to resolve.
# The minimum of 0 is pessimistic for hold, since cmp moves only after cmp_clk rises.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# vin_ok comes from a continuous comparator and may change at any time, so the
# two-stage synchroniser takes its metastability. It is still timed like cmp, with
# half the period before the edge, to keep the route to the first stage short.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports vin_ok]
set_input_delay -clock clk -min 0 [get_ports vin_ok]

# every output reaches the analog blocks through a kit buffer on VOUT
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
