current_design conversion_loop

# fine and coarse counters and the direction, at the highest ring frequency of any corner; every
# path of the counter is single-cycle, because a borrow can follow a carry on the next edge
create_clock -name cco_clk -period 0.8333 [get_ports cco_clk]
set cco_period 0.8333

# quantizer, decimator, dither and the monitor's direction check
create_clock -name drive -period 500 [get_ports drive]

# the references come from the drive's phase generator at 70 and 110 degrees; they clock the
# monitor's missing-drive watchdogs and are data to the direction flip-flop
create_clock -name ref_early -period 500 -waveform {97.222 347.222} [get_ports ref_early]
create_clock -name ref_late -period 500 -waveform {152.778 402.778} [get_ports ref_late]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0 -clock drive [get_ports {ref_early ref_late reset_n trim_mode}]
set_output_delay 0 -clock drive [all_outputs]

# the selected reference is asynchronous to cco_clk and only the direction flip-flop samples it;
# its delay adds to the reference phase, so it is held within one cco_clk period
set_max_delay $cco_period -ignore_clock_latency -from [get_ports {ref_early ref_late trim_mode}] \
  -to [get_pins {u_direction.u_sample.u_cell/D}]
set_false_path -hold -from [get_ports {ref_early ref_late trim_mode}] -to [get_pins {u_direction.u_sample.u_cell/D}]

# the quantizer switches the reference mux only at a drive edge, when both references have been
# low for at least 97 ns and stay low for 97 ns more, so nothing passes from its select to the
# direction
set_false_path -from [get_pins {u_quantizer.bit_out*/CLK}] -to [get_pins {u_direction.u_sample.u_cell/D}]

# drive_run (and trim mode) into the first flip-flop of the counter's release synchroniser
set_max_delay $cco_period -ignore_clock_latency -from [get_clocks drive] -to [get_pins {count_sync[0]*/D}]
set_false_path -hold -from [get_clocks drive] -to [get_pins {count_sync[0]*/D}]

# reset_n asserts asynchronously; what it releases is either the first flip-flop of a release
# synchroniser or the monitor's drive toggle and watchdogs, which may start a period late
set_max_delay $cco_period -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# the state's msb is sampled by the quantizer while the counter runs; the quantizer selects the
# reference, which stays low for 97 ns after the drive edge, so a late decision cannot glitch it
set_max_delay $cco_period -ignore_clock_latency -from [get_clocks cco_clk] -to [get_pins {u_quantizer.bit_out*/D}]
set_false_path -hold -from [get_clocks cco_clk] -to [get_pins {u_quantizer.bit_out*/D}]

# the monitor samples the direction at both drive edges, where it holds for 97 ns or more either
# side, so a bound of 5 ns is ample; the first flip-flop of each pair resolves a stopped or stuck
# case
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks cco_clk] \
  -to [get_pins {u_monitor.low_sync[0]*/D u_monitor.high_sync[0]*/D}]
set_false_path -hold -from [get_clocks cco_clk] -to [get_pins {u_monitor.low_sync[0]*/D u_monitor.high_sync[0]*/D}]

# the trim mode's bitstream is the free-running msb (cco_clk / 128), read by a frequency count
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks cco_clk] -to [get_ports bitstream]
set_false_path -hold -from [get_clocks cco_clk] -to [get_ports bitstream]
