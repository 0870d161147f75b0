# Constraints of the trim's decoder sescap_trim.
#
# The decoder is static combinational logic with no clock and no register: every
# select line is a function of the code trim[5:0] alone, which the chip sets once
# (a static trim word). So no path is clocked and none is timed against a clock
# period. Its one timing bound is the settling of sel_n after a change of trim, a
# max-delay from every trim input to every sel_n output. 20 ns is far inside the
# analog loop's time scale (the regulator settles in microseconds), yet it makes
# the flow time and repair the paths.
current_design sescap_trim

set_max_delay 20.0 -from [get_ports {trim[*]}] -to [get_ports {sel_n[*]}]

# 5 % derate on cell and net delays, late paths longer and early paths shorter.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The inputs come from the chip's logic through a small buffer; each select line
# drives the gate of one PMOS tap switch and its wire (a few fF; 10 fF here).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {trim[*]}]
set_load 0.010 [get_ports {sel_n[*]}]
