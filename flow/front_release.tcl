# ------------------------------------------------------------------
# front_release.tcl        buffers open to the supply connections
# ------------------------------------------------------------------

# The grid's global connections skip cells that are dont_touch, which
# would leave the tap buffers unpowered. front_place.tcl sets it again.
unset_dont_touch [get_cells {front.input_stage* front.twin_stage*}]
