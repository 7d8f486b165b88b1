# Drytwin control logic constraints
source /opt/signoff/sdc.tcl

set period 6.25
create_clock -name clk -period $period [get_ports clk]

# Pins at the analog blocks
#
# Inputs come with 100 ps edges, and every output drives an analog block's
# input inverter of a few fF.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival once the tree is
# built, and from the ideal clock before it.
set outside [at_mean_arrival clk]

# Comparator decisions
#
# A decision is settled 0.3 ns before the falling edge that takes it, and the
# comparator's latch changes no earlier than the next rising edge, when the
# next evaluation starts.
set decisions [get_ports {dec_a dec_b}]
set_input_delay {*}$outside -clock_fall -max [expr {$period - 0.3}] $decisions
set_input_delay {*}$outside -clock_fall -min [expr {$period / 2}] $decisions

# Output window
#
# Every output must change 0.2 to 0.6 ns after the falling edge, so the
# maximum delay leaves 0.6 ns of the period and the minimum asks for 0.2 ns.
set_output_delay {*}$outside -clock_fall -max [expr {$period - 0.6}] [all_outputs]
set_output_delay {*}$outside -clock_fall -min -0.2 [all_outputs]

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
