# ------------------------------------------------------------------
# front_place.tcl          fixed cells of each tap row
# ------------------------------------------------------------------

source [file join [file dirname [info script]] front_rows.tcl]

for {set tap 0} {$tap < $front_rows::TAPS} {incr tap} {
    set row    [front_rows::row $tap]
    set origin [front_rows::origin_um $row]
    foreach {group leaf offset} $front_rows::CELLS {
        place_inst -name "front.$group\\\[$tap\\\]$leaf" \
            -location [list [expr {[lindex $origin 0] + $offset}] [lindex $origin 1]] \
            -orientation [$row getOrient] -status FIRM
    }
}

# no resizing, removal or rebuffering of the buffers
source [file join [file dirname [info script]] front_keep.tcl]
