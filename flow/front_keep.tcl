# ------------------------------------------------------------------
# front_keep.tcl           input and twin buffers kept as drawn
# ------------------------------------------------------------------

set_dont_touch [get_cells {front.input_stage* front.twin_stage*}]
