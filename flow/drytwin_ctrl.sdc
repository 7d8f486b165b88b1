# Drytwin control logic constraints

set period 6.25
create_clock -name clk -period $period [get_ports clk]

# The analog core takes clk from the macro's pin, so every window below counts
# from the falling edge at that pin. Once the tree is built, its latency falls
# inside the windows.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Pins at the analog blocks
#
# Inputs come with 100 ps edges, and every output drives an analog block's
# input inverter of a few fF.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decisions
set decisions [get_ports {dec_a dec_b}]
set_input_delay -clock clk -clock_fall -max [expr {$period - 0.3}] $decisions ;# settled 0.3 ns before the edge that takes it
set_input_delay -clock clk -clock_fall -min 3.2 $decisions ;# the comparator's latch holds it past the next rising edge

# Output windows after the falling edge
proc output_window {ports earliest latest} {
    set period [get_property [get_clocks clk] period]
    set_output_delay -clock clk -clock_fall -max [expr {$period - $latest}] [get_ports $ports]
    set_output_delay -clock clk -clock_fall -min [expr {-$earliest}] [get_ports $ports]
}

output_window {m1_a[*] m0_a[*] m1_b[*] m0_b[*]} 0.0 1.5 ;# the MSB move settles to 0.25 LSB in 1.5 ns at slow
output_window {arm_a arm_b} 0.05 1.5 ;# too early resets the sampling latch, too late moves the sampling edge
output_window {cen_a cen_b} 0.05 2.5 ;# too early glitches the comparator clock
output_window {win_a win_b} 0.0 2.0 ;# a late win only shortens the 21.9 ns track
output_window {pn_a pn_b} 0.0 2.0 ;# pn moves one edge ahead of win, so it takes win's window
output_window run 0.0 2.5 ;# both channels are idle at run's edges
output_window {dout[*] dout_pn dout_ch dout_valid} 0.0 3.0 ;# the system reads them at the next falling edge

# Asynchronous inputs
#
# sleep only reaches the first flop of its two-flop synchroniser, and rst_n
# every register's reset or set pin. While sleep_sync is high, every register
# except the synchroniser's first stage has its reset value as its next state,
# and that stage is followed by the second one, so a reset release may land at
# any edge. Both inputs keep a bound on their delay and have no hold or
# removal check.
set asynchronous [get_ports {sleep rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency 1.0 -from [get_ports sleep]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports rst_n]
set_false_path -hold -from $asynchronous
