current_design cavquad_logic

# CLOCKS
set ref_period 4000
set div_period 1900

create_clock -name ref_ck -period $ref_period [get_ports clk]
create_clock -name div_ck -period $div_period [get_ports div_ck]

# CLOCK DOMAIN CROSSINGS
# The ring and the reference are unrelated, so no crossing can be timed as a setup
# check. Each crossing is bounded below by name with a max delay that ignores clock
# latency, and its kind is given. There is no blanket group, so a crossing left out of
# this list is timed between the two clocks, and the final report lists every register
# crossing with the constraint that it met.

# Two-flop synchronisers. The first stage may go metastable and has a whole cycle of its
# own clock to resolve: the count gate and the watchdog beat into div_ck, the count
# acknowledge and the reference-loss flag into ref_ck. Their inputs are bounded to one
# div_ck period.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_ck] \
  -to [get_cells {u_count.u_gate_sync.meta* u_watchdog.u_beat_sync.meta*}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_ck] \
  -to [get_cells {u_count.u_ack_sync.meta* u_lost_sync.meta*}]

# Handshake. held is written when the gate closes and toggles ack in the same div_ck
# edge, and ref_ck takes it into count only after ack has passed its synchroniser, at
# least one ref_ck period later. held then stays until the next gate closes. Its path is
# bounded to one div_ck period, well inside that.
set_max_delay -ignore_clock_latency $div_period -from [get_cells u_count.held*] -to [get_cells u_count.count*]

# Holdover levels. The watchdog's ref_lost drives icp, lock and lol without a
# synchroniser, so the pump and the flags react while the reference is stopped. They are
# static levels for the analog blocks and the register reader, bounded to one ref_ck period.
set_max_delay -ignore_clock_latency $ref_period -from [get_cells u_watchdog.ref_lost*] \
  -to [get_ports {icp[*] lock lol}]

# Reset. rst_n asserts both reset synchronisers at once, and each releases its own
# domain on its own clock. The port's path into the div_ck domain is bounded like a
# synchroniser input.
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n] -to [get_clocks div_ck]

# Hold has no meaning between clocks with no phase relation.
set_false_path -hold -from [get_clocks ref_ck] -to [get_clocks div_ck]
set_false_path -hold -from [get_clocks div_ck] -to [get_clocks ref_ck]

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
