# pll_ctrl timing constraints
current_design pll_ctrl

# clocks
# fb is 50 MHz in lock, but the band search counts it in every band, up to about 175 MHz
# (band 15 at vmid at ff, N = 8), so the fb domain and its late tap are timed at 200 MHz.
create_clock -name ref -period 20 [get_ports ref]
create_clock -name fb -period 5 [get_ports fb]
create_clock -name ref_late -period 20 [get_ports ref_late]
create_clock -name fb_late -period 5 [get_ports fb_late]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation, on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and analog codes, against ref
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_we bus_re}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock ref -max 6 $bus_inputs
set_input_delay -clock ref -min 1 $bus_inputs
set_output_delay -clock ref -max 6 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

# asynchronous inputs
# rst_n asserts at once and is released through pll_reset_sync, so its delay to the
# synchroniser's two flops is bounded and hold is not checked.
set_input_delay -clock ref 0 [get_ports rst_n]
set_max_delay 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# up and dn are the pfd's pulses, which rise on ref and fb and are sampled by the late
# taps on purpose. Their delay to the sampling flop shifts the phase test's 1 ns
# threshold, so it is kept short.
set_input_delay -clock ref 0 [get_ports up]
set_input_delay -clock fb 0 [get_ports dn]
set_max_delay 1 -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]

# crossings
# The falling-edge synchroniser reads a valid Gray count, old or new, only if each change
# of the count reaches it before the next one, so the crossing is bounded to one fb period.
set_max_delay 5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The phase test's samples cross into ref through two flops. A bound of a quarter of a
# ref period leaves the first flop most of its cycle to settle.
set_max_delay 5 -ignore_clock_latency -from [get_clocks {ref_late fb_late}] -to [get_clocks ref]
set_false_path -hold -from [get_clocks {ref_late fb_late}] -to [get_clocks ref]

# The synchronised reset from ref clears the fb reset synchroniser and the phase test's
# sample flops at once. A release near their own clock's edge can only leave one sample
# unknown, which the next two flops resolve, so only the delay is bounded.
set_max_delay 5 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks {fb ref_late fb_late}]
set_false_path -hold -from [get_clocks ref] -to [get_clocks {fb ref_late fb_late}]
