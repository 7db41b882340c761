current_design tavref_tar

# CLOCK
create_clock -name tck -period 20.0 [get_ports TCK]
# The tester's jitter shortens a period but moves both ends of a hold path alike.
set_clock_uncertainty -setup 0.5 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]
set_clock_transition 0.5 [get_clocks tck]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# The tester launches TDI and TLD on the falling TCK; 2 ns covers its edge placement and the
# skew between its pins and cables.
set_input_delay -clock tck -clock_fall -max 2.0 [get_ports {TDI TLD}]
set_input_delay -clock tck -clock_fall -min -2.0 [get_ports {TDI TLD}]
set_input_transition 0.5 [get_ports {TCK TDI TLD TRST_N TRIM[*]}]

# TESTER OUTPUT
# The tester compares TDO at the next rising TCK: 5 ns of pad, cable and comparator setup, and
# at least 1 ns of path against its 0.5 ns hold.
set_output_delay -clock tck -max 5.0 [get_ports TDO]
set_output_delay -clock tck -min 0.5 [get_ports TDO]

# LOADS
# Wires across the macro to the analog blocks and to the macro's edge, as in its netlist.
set_load 0.05 [all_outputs]

# STATIC AND ASYNCHRONOUS PINS
# TRST_N is released many TCK periods before the first shift, the TRIM pins come from fuses,
# and the selects and code drive analog blocks that settle over microseconds.
set_false_path -from [get_ports TRST_N]
set_false_path -from [get_ports {TRIM[*]}]
set_false_path -to [get_ports {C[*] SVD SPTAT SVREF FSTART}]
