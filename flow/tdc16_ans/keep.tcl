# power pins first: OpenROAD leaves the power pins of dont_touch instances unconnected (ODB-0383)
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# keeping every instance and net
foreach inst [get_cells *] {
  set_dont_touch $inst
}
# the supply nets stay free, because the grid adds their terminals
foreach net [get_nets *] {
  if {[get_full_name $net] ni {VDD VSS}} {
    set_dont_touch $net
  }
}
puts "keep.tcl: every instance and every net but VDD and VSS dont_touch"
