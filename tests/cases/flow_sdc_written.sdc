###############################################################################
# Created by write_sdc
###############################################################################
current_design cavquad_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_ck -period 4000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {ref_ck}]
create_clock -name div_ck -period 1900.0000 [get_ports {div_ck}]
set_propagated_clock [get_clocks {div_ck}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {div_ck}]\
 -group [get_clocks {ref_ck}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wdata[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
