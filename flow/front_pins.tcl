# ------------------------------------------------------------------
# front_pins.tcl           pin of each tap beside its row
# ------------------------------------------------------------------

source [file join [file dirname [info script]] front_rows.tcl]

for {set tap 0} {$tap < $front_rows::TAPS} {incr tap} {
    set row    [front_rows::row $tap]
    set height [dict get $front_rows::PIN_HEIGHT [$row getOrient]]
    set y      [expr {[lindex [front_rows::origin_um $row] 1] + $height}]
    place_pin -pin_name "tap\[$tap\]" -layer met3 -location [list 0 $y] -force_to_die_boundary
}

set_io_pin_constraint -pin_names {ref_clk tck test so done} -region right:*
