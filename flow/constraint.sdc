current_design hilgem_ctrl

set clk_period 20.0
set refresh_period 2500.0

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name refclk -period $refresh_period [get_ports refclk]

# done is the timing generator's end-of-cycle strobe. its fall clocks the finished flop, and it
# clears go, which ends it, so it is high only for the loop through the logic and the core: 0.33 ns
# at the fast corner. the waveform carries that, so that the pulse-width check sees the real strobe.
create_clock -name done -period $clk_period -waveform {0 0.3} [get_ports done]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the three clocks are unrelated. refclk reaches clk only through the two-stage synchronisers
# of asleep and tick_toggle, and through the refresh count, which changes on refclk falling
# edges, far from the clk edge that reads it.
set_clock_groups -asynchronous -group clk -group refclk -group done

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# host inputs. rst_n is timed against clk alone, so its release is checked only at the clk
# registers and not at the refclk or done registers.
set host_inputs [get_ports {rst_n sleep ce we a[*] d[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# qc has settled in the sense latches before done falls, which is at least one clk rise before the
# fall that loads q, and it holds until the next sense, which no cycle starts before the following
# rise. it is timed as launched at that first rise.
set_input_delay -clock clk -max 0.0 [get_ports {qc[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {qc[*]}]

# outputs to the core and the host
set core_outputs [get_ports {row[*] go rd wr wb dc[*]}]
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs
set_output_delay -clock refclk -max [expr {0.3 * $refresh_period}] -add_delay $core_outputs
set_output_delay -clock refclk -min 0.0 -add_delay $core_outputs
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports {q[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {q[*]}]
