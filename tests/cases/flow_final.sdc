###############################################################################
# Created by write_sdc
###############################################################################
current_design tavref_tar
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name tck -period 20.0000 [get_ports {TCK}]
set_clock_transition 0.5000 [get_clocks {tck}]
set_clock_uncertainty -setup 0.5000 tck
set_clock_uncertainty -hold 0.1000 tck
set_input_delay -0.0000 -clock [get_clocks {tck}] -clock_fall -min -add_delay [get_ports {TDI}]
set_false_path\
    -from [list [get_ports {TRST_N}]]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0800
