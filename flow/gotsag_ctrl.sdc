current_design gotsag_ctrl

set period 20.0
set unit_enables [get_ports {dump[*] coarse[*] fine[*]}]

# clock, from CLK through a clkbuf_4
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# drivers and loads: each enable drives a unit's driver gate (about 5 fF) and
# some 100 um of wire to the pass array
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n uds ovs ready err q[*]}]
set_load 0.02 [all_outputs]

# err leaves the error latch 0.6 ns after the falling edge at ss_cold
set_input_delay -clock clk -clock_fall 1.0 [get_ports err]

# Clocked outputs settle within half a period, before the error latch
# decides. The unit enables take this as a max delay from the clock rather
# than an output delay, because OpenSTA subtracts an output delay from every
# max delay that ends on the port, the event path's included.
set_output_delay -clock clk [expr {$period / 2}] [get_ports {qclr written}]
set_max_delay [expr {$period / 2}] -from [get_clocks clk] -to $unit_enables

# event path: the flash code, ready and the raw OVS reach the enables with no
# clock edge in between. uds, ovs, ready and q enter the registers through
# synchronisers or only while the strobe holds them, so they have no input
# delay, and rst_n is synchronised too.
set_max_delay 3.0 -from [get_ports {q[*] ready ovs}] -to $unit_enables

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
