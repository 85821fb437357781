current_design ldo_cal

# 32.768 kHz from the always-on domain
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n test_en test_code[*] lp_en}]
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

# test_en, test_code and lp_en come from the chip's test and mode registers in
# another clock domain. test_en and lp_en enter two-stage synchronisers, and are
# timed like vin_ok for the same reason.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports {test_en test_code[*] lp_en}]
set_input_delay -clock clk -min 0 [get_ports {test_en test_code[*] lp_en}]

# test_en and test_code also reach trim and hold through the override's mux alone,
# and lp_en reaches ea_sleep. These paths are timed between the input and output
# budgets, so they must settle within the 0.3 of a period left over, inside the
# clock cycle in which the ladder must take a forced code. lp_en also reaches the
# clock gate's enable, which the gate's own check holds to the next rising edge.
# No exception is needed.

# every output reaches the analog blocks through a kit buffer on VOUT
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
