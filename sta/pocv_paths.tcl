# set the POCV mode before any library is read, because setting it after a first report ends sta with a segfault
sta::set_pocv_mode normal
sta::set_pocv_quantile $quantile
puts "ebbxt pocv mode [sta::pocv_mode] quantile [sta::pocv_quantile]"

read_liberty $library
read_verilog $harness
link_design $top

foreach {cell transition load} $chains {
  set_input_transition $transition [get_ports ${cell}_in]
  set_load $load [get_ports ${cell}_out]
}
foreach {cell transition load} $chains {
  foreach edge {rise fall} {
    puts "ebbxt pocv path $cell $edge"
    report_checks -unconstrained -${edge}_from [get_ports ${cell}_in] -to [get_ports ${cell}_out] \
      -path_delay max -fields {slew cap input_pins} -digits 9 -no_line_splits
  }
}
