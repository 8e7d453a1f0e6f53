# The ring's output on the right edge, and its enable, where it has one, on the left
set_io_pin_constraint -pin_names {OUT} -region right:*
if {[llength [get_ports -quiet EN]] == 1} {
  set_io_pin_constraint -pin_names {EN} -region left:*
}
