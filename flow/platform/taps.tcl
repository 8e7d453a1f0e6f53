# ROW-END TAPS
# Every cell ties its own wells, so no row needs a tap for latch-up. it_tap is still placed at both
# ends of every row, because signoff's routed check wants every row cell in the block, and the row
# ends are the one place where a tap does not split the row.
place_endcaps -left_edge $tap_cell -right_edge $tap_cell -prefix TAP_
