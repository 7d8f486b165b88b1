# Clock skew for the port registers
#
# A decision settles 0.3 ns before the falling edge that takes it, and every
# output must change 0.2 to 0.6 ns after that edge. A register that takes dec
# or drives an output therefore gets its clock through a cell of its own, and
# the cell is chosen per register from a ladder so that the register sits in
# the middle of its window: its decision setup and output maximum at the slow
# corner against its output minimum at the fast corner. Every register has a
# clock net of its own once the tree's inverters are cloned. insert_buffer
# crashes on -load_pins here, so each cell goes in after the net's driver.
proc delay_clock {register cell} {
  set clock_pin [get_pins [get_full_name $register]/CLK]
  set net [get_nets -of_objects $clock_pin]
  if {[llength [get_pins -of_objects $net -filter "direction == input"]] != 1} {
    error "[get_full_name $net] has other loads than [get_full_name $clock_pin]"
  }
  return [get_full_name [insert_buffer -buffer_cell $cell -net [get_full_name $net] -buffer_name port_skew]]
}

# The worst slack of a port register: through its output, and at its data pin
# for a register that takes a decision. Routing lengthens the output nets more
# than the placement estimate does, which costs the slow corner's maximum
# delay and helps the fast corner's minimum, so the maximum checks keep
# DRYTWIN_ROUTE_MARGIN for the routes.
proc window_slack {register} {
  set name [get_full_name $register]
  set output [get_pins $name/Q]
  set late [get_property $output slack_max]
  if {$register in $::decision} {
    set late [expr {min($late, [get_property [get_pins $name/D] slack_max])}]
  }
  return [expr {min($late - $::env(DRYTWIN_ROUTE_MARGIN), [get_property $output slack_min])}]
}

proc refresh {} {
  estimate_parasitics -placement
  source $::env(DRYTWIN_SDC)
}

# Each register keeps the skew cell of the ladder that gives it the largest
# worst slack. A change moves the registers' mean clock arrival a little, so
# the SDC is read again after every pass.
proc centre_registers {} {
  foreach pass {1 2 3} {
    set moved 0
    foreach register $::port_registers {
      set skew [get_cells $::skew_cell([get_full_name $register])]
      set kept [get_property $skew ref_name]
      set chosen $kept
      set best [window_slack $register]
      foreach cell $::env(DRYTWIN_SKEW_LADDER) {
        if {$cell eq $kept} continue
        replace_cell $skew $cell
        set slack [window_slack $register]
        if {$slack > $best + 0.002} {
          set best $slack
          set chosen $cell
        }
      }
      replace_cell $skew $chosen
      if {$chosen ne $kept} { incr moved }
    }
    puts "Port skew pass $pass: $moved registers moved"
    refresh
    if {!$moved} break
  }
}

set ::decision [get_cells -of_objects [get_fanout -from [get_ports {dec_a dec_b}] -flat -endpoints_only]]
set ::port_registers [lsort -unique [concat $::decision \
  [get_fanin -to [all_outputs] -flat -startpoints_only -only_cells]]]

foreach register $::port_registers {
  set ::skew_cell([get_full_name $register]) \
    [delay_clock $register [lindex $::env(DRYTWIN_SKEW_LADDER) 0]]
}
detailed_placement

# Port budgets against the built tree
#
# The SDC is read again once the tree is built, so the pin window counts from
# the registers' mean clock arrival.
set ::clock_tree_built 1
refresh
centre_registers

# The repair sizes the registers up, which shortens their slow corner most, so
# the registers are centred once more after it.
refresh
repair_timing_helper
detailed_placement
refresh
centre_registers
detailed_placement
