# ------------------------------------------------------------------
# front_rows.tcl           tap rows of the sampling front end
# ------------------------------------------------------------------

# Tap j has row FIRST_ROW + j at the core's left edge to itself: its
# pin, input buffer, twin buffer and sampling flop sit side by side,
# so every tap reaches its flop over the same wires. The first tap
# cell of a row is 13.8 um in, and the three cells take 10.1 um.

namespace eval front_rows {
    variable FIRST_ROW 3
    variable TAPS      40

    # pin centre in a row of each orientation, level with the input
    # buffer's A pin (0.985 to 1.355 um up the cell in R0)
    variable PIN_HEIGHT {R0 1.17 MX 1.55}

    # cell and its offset from the core's left edge, in um
    variable CELLS {
        input_stage .buffer 0.00
        twin_stage  .twin   1.38
        sampler     .flop   2.76
    }

    proc row {tap} {
        variable FIRST_ROW
        return [lindex [[ord::get_db_block] getRows] [expr {$FIRST_ROW + $tap}]]
    }

    proc origin_um {row} {
        set dbu    [[ord::get_db_tech] getDbUnitsPerMicron]
        set origin [$row getOrigin]
        return [list [expr {double([lindex $origin 0]) / $dbu}] \
                     [expr {double([lindex $origin 1]) / $dbu}]]
    }
}
