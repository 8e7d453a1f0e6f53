# Inputs on the left edge in bit order, outputs on the right.
set_io_pin_constraint -pin_names {ci a[0] b[0] a[1] b[1] a[2] b[2] a[3] b[3]} -region left:*
set_io_pin_constraint -pin_names {s[0] s[1] s[2] s[3] co p pn} -region right:*
