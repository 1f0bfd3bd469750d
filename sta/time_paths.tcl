foreach library $libraries {
  read_liberty $library
}
read_verilog $harness
link_design $top
read_sdc $constraints
read_spef $parasitics
if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# six digits, because the default of three rounds each arc to 1 ps at the libraries' 1 ns unit
foreach route $routes {
  foreach edge {rise fall} {
    puts "ebbxt path $route $edge"
    report_checks -unconstrained -${edge}_from [get_ports ${route}_in] -to [get_ports ${route}_out] \
      -path_delay max -fields {slew input_pins} -digits 9 -no_line_splits
  }
}
if {$sdf_out ne ""} {
  write_sdf -digits 6 -no_timestamp $sdf_out
}
