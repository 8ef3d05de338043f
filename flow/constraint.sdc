current_design clamp_selftest

# The tester clocks the sequencer at 1 MHz. We constrain it at 100 ns, ten
# times faster, so that the repair stages still see a real budget.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pin drivers and loads, as in the selftest testbench
set inputs [get_ports {rst_n start status}]
set outputs [get_ports {test busy done pass}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.010 $outputs

# The tester moves its pins up to 30 ns after its own clock edge and strobes
# outputs 30 ns before the next one. A pin may also move right at the edge.
set_input_delay -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.3 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
