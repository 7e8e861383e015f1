current_design cavquad_logic

# CLOCKS
set ref_period 4000
set div_period 1900

create_clock -name ref_ck -period $ref_period [get_ports clk]
create_clock -name div_ck -period $div_period [get_ports div_ck]

# The ring and the reference are unrelated clocks. Every crossing passes a toggle
# handshake or a two-flop synchroniser, so paths between them are not timed.
set_clock_groups -asynchronous -group [get_clocks ref_ck] -group [get_clocks div_ck]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORTS
set inputs [get_ports {early duty_hi quad_hi rst_n addr[*] wdata[*] we}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

set_input_delay -clock ref_ck -max [expr {0.3 * $ref_period}] $inputs
set_input_delay -clock ref_ck -min 100 $inputs
set_output_delay -clock ref_ck -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay -clock ref_ck -min 0 [all_outputs]
