# Connect the supplies first: global_connect skips an instance that is
# dont_touch, so the kit's pdn.tcl would leave these cells unpowered.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Our cells are buffers to the resizer (Y = A), and remove_buffers and the
# unbuffer move of repair_timing would delete them. The monitor's kit cells
# and the ring's nets are kept too, so that the ring stays as written.
set kept {}
foreach instance [get_cells *] {
  if {[string match pe_* [get_property $instance ref_name]] || [string match mon_* [get_name $instance]]} {
    lappend kept $instance
  }
}
set_dont_touch $kept
set_dont_touch [get_nets {ring_* div_*}]
puts "keep.tcl: dont_touch on [llength $kept] instances"
