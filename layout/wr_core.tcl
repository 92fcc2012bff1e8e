# ------------------------------------------------------------------------------
# wr_core.tcl      Magic script drawing the ring core
# ------------------------------------------------------------------------------
# Run from the project root by make. Every width, length and resistor length
# is read from cells/wr_core.spice, so a resize needs no edit here.

set netlist_path [expr {[info exists env(WR_CORE_SPICE)] ? $env(WR_CORE_SPICE) : "cells/wr_core.spice"}]
set gds_path     [expr {[info exists env(WR_CORE_GDS)]   ? $env(WR_CORE_GDS)   : "build/gds/wr_core.gds"}]

snap internal
drc off

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [lindex [split $raw ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set devices   [dict create]
    set instances [dict create]
    set subckt ""
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $tokens 0]
        if {$head eq ".subckt"} { set subckt [lindex $tokens 1]; continue }
        if {$head eq ".ends"}   { set subckt ""; continue }
        if {[string index $head 0] ne "x" || $subckt eq ""} continue

        set nodes {}
        set params [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[string first "=" $token] > 0} {
                lassign [split $token "="] key value
                dict set params $key $value
            } else {
                lappend nodes $token
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$subckt eq "wr_core"} {
            dict set instances $head [dict create nodes $nodes type $model params $params]
        } else {
            dict set devices $subckt $head [dict create nodes $nodes model $model params $params]
        }
    }
    return [list $devices $instances]
}

lassign [read_netlist $netlist_path] devices instances

proc size {subckt device key} {
    return [dict get $::devices $subckt $device params $key]
}

proc link_length {instance} {
    return [dict get $::instances $instance params length]
}

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------
proc um {value} { return [expr {round($value / 0.005)}] }

proc wire {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y width height} {
    wire $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# lines of a given width along x or y
proc hline {layer x0 x1 y width} { wire $layer $x0 [expr {$y - $width/2.0}] $x1 [expr {$y + $width/2.0}] }
proc vline {layer x y0 y1 width} { wire $layer [expr {$x - $width/2.0}] $y0 [expr {$x + $width/2.0}] $y1 }

proc mcon_at {x y} { pad locali $x $y 0.17 0.17; pad metal1 $x $y 0.32 0.32; pad mcon $x $y 0.17 0.17 }
proc via1_at {x y} { pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2_at {x y} { pad metal2 $x $y 0.38 0.38; pad metal3 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28 }
proc via3_at {x y} { pad metal3 $x $y 0.50 0.50; pad metal4 $x $y 0.45 0.45; pad via3 $x $y 0.32 0.32 }

# stack from metal1 up to metal3 or metal4
proc stack {x y top} {
    via1_at $x $y
    via2_at $x $y
    if {$top eq "metal4"} { via3_at $x $y }
}

# generated device, its origin at (x, y)
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name guard 0 {*}$args
    select clear
}

# ------------------------------------------------------------------------------
# Geometry of the kit's devices without guard rings, origin at the lower left
# ------------------------------------------------------------------------------
# nfet (gate contact on top): diffusion from y 0.13, gate pad at w + 0.405
# pfet (gate contact below):  diffusion from y 0.50 and x 0.18, gate pad at 0.18
# resistor: poly from the origin, contact heads 2.16 long, centres 1.08 in
proc nfet_width {l} { return [expr {$l + 0.58}] }
proc pfet_width {l} { return [expr {$l + 0.94}] }
proc contact_offset {l} { return [expr {$l / 2.0 + 0.145}] }
set head_inset  1.08
set column_gap  0.30
set track_width 0.30

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Every tile holds one ring node: its stage, the driver of its main link and
# the driver of its skip link, in one row of columns: link stages 3 2 1, the
# ring stage, link stages 1 2 3. A column is as wide as its widest use, so
# every tile has the same columns.
set link_kinds {wr_core_invert wr_core_follow}
set names {main3 main2 main1 stage skip1 skip2 skip3}
foreach name $names { dict set widths $name 0 }
proc grow {name value} {
    if {$value > [dict get $::widths $name]} { dict set ::widths $name $value }
}
grow stage [expr {max([nfet_width [size wr_core_stage xn l]], [pfet_width [size wr_core_stage xp l]])}]
set wn_max [size wr_core_stage xn w]
set wp_max [size wr_core_stage xp w]
foreach kind $link_kinds {
    foreach index {1 2 3} {
        set ln [size $kind xn$index l]
        set lp [size $kind xp$index l]
        set wn_max [expr {max($wn_max, [size $kind xn$index w])}]
        set wp_max [expr {max($wp_max, [size $kind xp$index w])}]
        set width [expr {max([nfet_width $ln], [pfet_width $lp])}]
        # pass gate: its gate ties run in li1 beside both devices
        if {$index == 2} { set width [expr {max($width, max($ln, $lp) + 1.5)}] }
        foreach side {main skip} { grow $side$index $width }
    }
}

# rows of the tile
set vss_y   -0.45
set pfet_y  [expr {$wn_max + 1.75}]
set chain_y [expr {round(($wn_max + 0.89) * 100) / 100.0}]
set jog_y   [expr {$chain_y + 0.46}]
set vring_y [expr {$pfet_y + 0.5 + $wp_max + 0.55}]
set node_y  $chain_y

# columns of the tile; a wider gap left of the stage holds the node's stack
set x 1.2
foreach name $names {
    if {$name eq "stage"} { set x [expr {$x + 0.5}] }
    dict set centre $name [expr {$x + [dict get $widths $name] / 2.0}]
    set x [expr {$x + [dict get $widths $name] + $column_gap}]
    if {$name eq "stage"} { set stack_x [expr {$x - [dict get $widths stage] - $column_gap - 0.4}] }
}
set devices_right $x
set tile_width $devices_right

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
proc inverter {name xc direction ln wn lp wp} {
    global pfet_y vss_y vring_y chain_y
    device N$name sky130_fd_pr__nfet_01v8 [expr {$xc - [nfet_width $ln]/2.0}] 0 w $wn l $ln topc 1 botc 0
    device P$name sky130_fd_pr__pfet_01v8 [expr {$xc - [pfet_width $lp]/2.0}] $pfet_y w $wp l $lp topc 0 botc 1
    set nmid  [expr {0.13 + $wn / 2.0}]
    set pmid  [expr {$pfet_y + 0.5 + $wp / 2.0}]
    set nsource [expr {$xc - $direction * [contact_offset $ln]}]
    set psource [expr {$xc - $direction * [contact_offset $lp]}]
    set ndrain  [expr {$xc + $direction * [contact_offset $ln]}]
    set pdrain  [expr {$xc + $direction * [contact_offset $lp]}]

    # sources to the rails, drains joined in metal2, gates in li1
    vline metal1 $nsource $vss_y $nmid 0.23
    via1_at $nsource $vss_y
    vline metal1 $psource $pmid $vring_y 0.23
    via1_at $psource $vring_y
    via1_at $ndrain $nmid
    via1_at $pdrain $pmid
    vline metal2 $ndrain $nmid $pmid 0.26
    if {$ndrain != $pdrain} { hline metal2 $ndrain $pdrain $pmid 0.32 }
    vline locali $xc [expr {$wn + 0.32}] [expr {$pfet_y + 0.265}] 0.17
    gate_pads $xc $wn
    return $ndrain
}

# the generated gate pads alone are below metal1's minimum area
proc gate_pads {xc wn} {
    wire metal1 [expr {$xc - 0.145}] [expr {$wn + 0.29}] [expr {$xc + 0.145}] [expr {$wn + 0.59}]
    wire metal1 [expr {$xc - 0.145}] [expr {$::pfet_y - 0.005}] [expr {$xc + 0.145}] [expr {$::pfet_y + 0.295}]
}

proc pass_gate {name xc direction ln wn lp wp} {
    global pfet_y vss_y vring_y
    device N$name sky130_fd_pr__nfet_01v8 [expr {$xc - [nfet_width $ln]/2.0}] 0 w $wn l $ln topc 1 botc 0
    device P$name sky130_fd_pr__pfet_01v8 [expr {$xc - [pfet_width $lp]/2.0}] $pfet_y w $wp l $lp topc 0 botc 1
    set nmid [expr {0.13 + $wn / 2.0}]
    set pmid [expr {$pfet_y + 0.5 + $wp / 2.0}]

    # a faces the first stage, b the driver
    foreach side {a b} sign [list [expr {-$direction}] $direction] {
        set xn [expr {$xc + $sign * [contact_offset $ln]}]
        set xp [expr {$xc + $sign * [contact_offset $lp]}]
        via1_at $xn $nmid
        via1_at $xp $pmid
        vline metal2 $xn $nmid $pmid 0.26
        if {$xn != $xp} { hline metal2 $xn $xp $pmid 0.32 }
        dict set ends $side $xn
    }

    # nfet gate to vring on the right, pfet gate to vss on the left
    gate_pads $xc $wn
    set reach [expr {max($ln, $lp) / 2.0 + 0.62}]
    set ngate [expr {$wn + 0.405}]
    set pgate [expr {$pfet_y + 0.18}]
    hline locali $xc [expr {$xc + $reach + 0.085}] $ngate 0.17
    vline locali [expr {$xc + $reach}] $ngate $vring_y 0.17
    mcon_at [expr {$xc + $reach}] $vring_y
    via1_at [expr {$xc + $reach}] $vring_y
    hline locali [expr {$xc - $reach - 0.085}] $xc $pgate 0.17
    vline locali [expr {$xc - $reach}] $vss_y $pgate 0.17
    mcon_at [expr {$xc - $reach}] $vss_y
    via1_at [expr {$xc - $reach}] $vss_y
    return $ends
}

# a substrate tap under the nfets and a well tap over the pfets, at x
proc taps {x} {
    global vss_y vring_y
    set tap_y [expr {$vring_y - 0.75}]
    foreach diffusion {psd nsd} contact {psc nsc} y [list 0.35 $tap_y] rail [list $vss_y $vring_y] {
        box [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
        paint $diffusion
        box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
        paint $contact
        pad locali $x $y 0.17 0.35
        vline locali $x $y $rail 0.17
        mcon_at $x $rail
        via1_at $x $rail
    }
}

proc draw_tile {cell subckt_main subckt_skip flip} {
    global names centre chain_y jog_y node_y vss_y vring_y pfet_y wn_max wp_max stack_x devices_right
    load $cell

    # ring stage
    set xs [dict get $centre stage]
    set stage_drain [inverter stage $xs 1 [size wr_core_stage xn l] [size wr_core_stage xn w] \
        [size wr_core_stage xp l] [size wr_core_stage xp w]]

    # link drivers, main to the left, skip to the right
    set groups [expr {$flip ? {skip main} : {main skip}}]
    set directions [expr {$flip ? {1 -1} : {-1 1}}]
    foreach side {main skip} subckt [list $subckt_main $subckt_skip] group $groups direction $directions {
        set previous ""
        foreach index {1 2 3} {
            set y [expr {$index == 2 ? $chain_y : $jog_y}]
            set xc [dict get $centre $group$index]
            set sizes [list [size $subckt xn$index l] [size $subckt xn$index w] \
                [size $subckt xp$index l] [size $subckt xp$index w]]
            if {$index == 2 && $subckt eq "wr_core_follow"} {
                set ends [pass_gate $side$index $xc $direction {*}$sizes]
                hline metal1 $previous [dict get $ends a] $y 0.32
                via1_at $previous $y
                via1_at [dict get $ends a] $y
                set previous [dict get $ends b]
            } else {
                set drain [inverter $side$index $xc $direction {*}$sizes]
                if {$previous ne ""} {
                    hline metal1 $previous $xc $y 0.32
                    via1_at $previous $y
                    mcon_at $xc $y
                }
                set previous $drain
            }
        }
        dict set driver $side $previous
    }

    # node: the three first gates on an li1 bus, up to metal3 at the stack
    hline locali [dict get $centre main1] [dict get $centre skip1] $chain_y 0.17
    mcon_at $stack_x $node_y
    stack $stack_x $node_y metal3

    taps 0.55

    # one nwell over the tile's pfets and tap
    wire nwell 0 $pfet_y $devices_right [expr {$pfet_y + $wp_max + 0.81}]

    # rails across the tile and its lane
    hline metal2 0 $::tile_width $vss_y 0.40
    hline metal2 0 $::tile_width $vring_y 0.40

    # pins: stage output and the two driver outputs
    # The main driver leaves in metal3 below the node's row. A flipped tile
    # has the main driver on the right and sends its skip driver left in
    # metal2, so the skip rows of the two columns never meet in the channel.
    set out_y [expr {$node_y + 0.9}]
    via2_at $stage_drain $out_y
    set main_x [dict get $driver main]
    set skip_x [dict get $driver skip]
    set main_y [expr {$node_y - 1.64}]
    via2_at $main_x $main_y
    if {$flip} {
        set skip_pin [list $skip_x $out_y metal2]
    } else {
        set skip_y [expr {$node_y + 1.8}]
        via2_at $skip_x $skip_y
        set skip_pin [list $skip_x $skip_y metal3]
    }
    return [dict create node [list $stack_x $node_y] stage [list $stage_drain $out_y] \
        main [list $main_x $main_y metal3] skip $skip_pin]
}

# ------------------------------------------------------------------------------
# Dummy column at each row end: both devices off and shorted to their rails
# ------------------------------------------------------------------------------
proc draw_dummy {cell} {
    global pfet_y vss_y vring_y
    load $cell
    set ln [size wr_core_stage xn l]
    set lp [size wr_core_stage xp l]
    set wn [size wr_core_stage xn w]
    set wp [size wr_core_stage xp w]
    set xc [expr {max([nfet_width $ln], [pfet_width $lp]) / 2.0 + 0.3}]
    device DN sky130_fd_pr__nfet_01v8 [expr {$xc - [nfet_width $ln]/2.0}] 0 w $wn l $ln topc 1 botc 0
    device DP sky130_fd_pr__pfet_01v8 [expr {$xc - [pfet_width $lp]/2.0}] $pfet_y w $wp l $lp topc 0 botc 1
    foreach sign {-1 1} {
        set x [expr {$xc + $sign * [contact_offset $ln]}]
        vline metal1 $x $vss_y [expr {0.13 + $wn}] 0.23
        via1_at $x $vss_y
        set x [expr {$xc + $sign * [contact_offset $lp]}]
        vline metal1 $x [expr {$pfet_y + 0.5}] $vring_y 0.23
        via1_at $x $vring_y
    }
    # gates: nfet to vss and pfet to vring, in li1 beside the devices
    gate_pads $xc $wn
    set reach [expr {max($ln, $lp) / 2.0 + 0.62}]
    hline locali $xc [expr {$xc + $reach + 0.085}] [expr {$wn + 0.405}] 0.17
    vline locali [expr {$xc + $reach}] $vss_y [expr {$wn + 0.405}] 0.17
    mcon_at [expr {$xc + $reach}] $vss_y
    via1_at [expr {$xc + $reach}] $vss_y
    hline locali [expr {$xc - $reach - 0.085}] $xc [expr {$pfet_y + 0.18}] 0.17
    vline locali [expr {$xc - $reach}] [expr {$pfet_y + 0.18}] $vring_y 0.17
    mcon_at [expr {$xc - $reach}] $vring_y
    via1_at [expr {$xc - $reach}] $vring_y
    taps [expr {$xc + $reach + 0.55}]
    set width [expr {$xc + $reach + 1.1}]
    wire nwell 0 $pfet_y $width [expr {$pfet_y + $wp + 0.81}]
    hline metal2 0 $width $vss_y 0.40
    hline metal2 0 $width $vring_y 0.40
    return $width
}

# ------------------------------------------------------------------------------
# Floorplan: ring 0 top left, 1 top right, 2 bottom right, 3 bottom left, each
# a column of five tiles placed by translation, so node k sits at the same
# place in every ring. Every tile row has a dummy column at each end. The
# columns are folded (nodes 0 4 1 3 2 from the top), so every stage wire spans
# at most two slots. Rings 1 and 2 use the flipped tile, whose main driver
# faces the right.
# ------------------------------------------------------------------------------
set fold {0 4 1 3 2}
set dummy_width [draw_dummy dummy]
foreach ring {0 1 2 3} main {wr_core_invert wr_core_invert wr_core_invert wr_core_follow} \
        skip {wr_core_follow wr_core_follow wr_core_invert wr_core_invert} flip {0 1 1 0} {
    dict set tile_pins tile$ring [draw_tile tile$ring $main $skip $flip]
}
set tile_cells {tile0 tile1 tile2 tile3}

set pitch [expr {ceil(($vring_y - $vss_y + 0.55) * 10) / 10.0}]
set vss_x   [expr {-$dummy_width - 0.6}]
set vring_x [expr {$tile_width + $dummy_width + 0.6}]
set step_y [expr {5 * $pitch}]
set corner {0 {0 0} 1 {1 0} 2 {1 -1} 3 {0 -1}}
proc node_of {net} {
    regexp {n(\d)_(\d)} $net -> ring stage
    return [list $ring $stage]
}
proc tile_y {ring stage} {
    lassign [dict get $::corner $ring] column row
    return [expr {$row * $::step_y - [lsearch $::fold $stage] * $::pitch}]
}

# ------------------------------------------------------------------------------
# Resistor lanes. Every resistor stands upright in a lane next to the column
# of its far node, with its far head level with that node's stack and its
# body running toward the driver. Links between the columns use the channel
# between them, and the links within a column (1 to 2, 3 to 0) lanes outside
# it. Lanes are filled nearest the column first.
# ------------------------------------------------------------------------------
set lane_pitch 1.27
set links {}
dict for {name instance} $instances {
    set prefix [string range $name 0 1]
    if {$prefix ni {xm xk}} continue
    lassign [dict get $instance nodes] source target
    lassign [node_of $source] ring stage
    lassign [node_of $target] far_ring far_stage
    set kind [expr {$prefix eq "xm" ? "main" : "skip"}]
    set pin [dict get $tile_pins tile$ring $kind]
    set pin_y [expr {[tile_y $ring $stage] + [lindex $pin 1]}]
    set node_y_abs [expr {[tile_y $far_ring $far_stage] + $node_y}]
    # a link within a column (1 to 2, 3 to 0) uses the column's outer lanes
    set column [lindex [dict get $corner $far_ring] 0]
    set side [expr {$column == [lindex [dict get $corner $ring] 0] ? "outer$column" : "inner$column"}]

    # body toward the driver; a link within a row turns toward the middle
    if {abs($pin_y - $node_y_abs) < $pitch / 2.0} {
        set direction [expr {[lindex [dict get $corner $ring] 1] == 0 ? -1 : 1}]
    } else {
        set direction [expr {$pin_y > $node_y_abs ? 1 : -1}]
    }
    set span [expr {[link_length $name] + 2.0}]
    set head_y [expr {$node_y_abs + $direction * $span}]
    set low  [expr {min($node_y_abs, $head_y, $pin_y) - $head_inset - 0.8}]
    set high [expr {max($node_y_abs, $head_y, $pin_y) + $head_inset + 0.8}]
    lappend links [dict create name $name ring $ring stage $stage target $target side $side \
        pin $pin pin_y $pin_y far_y $node_y_abs head_y $head_y length [link_length $name] \
        low $low high $high \
        marker [list [expr {min($node_y_abs, $head_y) - $head_inset - 0.2}] [expr {max($node_y_abs, $head_y) + $head_inset + 0.2}]]]
    dict set spill $name 0
}

# A lane also holds any metal4 that pads its link past the driver row (the
# spill, see Padding), so the spill widens the link's span in the lane.
proc span_of {link} {
    set low  [dict get $link low]
    set high [dict get $link high]
    set extra [dict get $::spill [dict get $link name]]
    if {$extra > 0} {
        set pin_y [dict get $link pin_y]
        if {$pin_y >= [dict get $link head_y]} {
            set high [expr {max($high, $pin_y + $extra + 0.8)}]
        } else {
            set low [expr {min($low, $pin_y - $extra - 0.8)}]
        }
    }
    return [list $low $high]
}

# Lanes of each side, first fit from the lowest link up. The rpm markers of
# neighbouring lanes abut, so where two resistors overlap they must overlap
# by a marker width at least, and otherwise keep the marker spacing.
proc fits {link lanes lane} {
    lassign [dict get $link marker] bottom top
    lassign [span_of $link] low high
    foreach used [lindex $lanes $lane] {
        if {$low < [lindex $used 1] && [lindex $used 0] < $high} { return 0 }
    }
    foreach neighbour [list [expr {$lane - 1}] [expr {$lane + 1}]] {
        if {$neighbour < 0} continue
        foreach used [lindex $lanes $neighbour] {
            set overlap [expr {min($top, [lindex $used 3]) - max($bottom, [lindex $used 2])}]
            if {$overlap > -0.84 && $overlap < 1.27} { return 0 }
        }
    }
    return 1
}

# Neighbouring lanes are as far apart as the resistors' rpm marker is wide,
# so that the markers abut without slivers. Outer lanes are twice as far
# apart, because their long routes to the driver run side by side.
proc assign_lanes {} {
    global links lane_of lane_count lane_left step_x
    set order [lsort -command {apply {{a b} {expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}}}} \
        [lmap link $links { list [lindex [span_of $link] 0] $link }]]
    set lane_of [dict create]
    foreach side {inner0 inner1 outer0 outer1} {
        set lanes {}
        foreach item $order {
            set link [lindex $item 1]
            if {[dict get $link side] != $side} continue
            set lane 0
            while {![fits $link $lanes $lane]} { incr lane }
            while {[llength $lanes] <= $lane} { lappend lanes {} }
            lset lanes $lane [concat [lindex $lanes $lane] [list [concat [span_of $link] [dict get $link marker]]]]
            dict set lane_of [dict get $link name] $lane
        }
        dict set lane_count $side [llength $lanes]
    }
    set step_x [expr {$lane_left + ([dict get $lane_count inner0] + [dict get $lane_count inner1]) * $::lane_pitch + 1.15 - $::vss_x}]
}
set lane_left [expr {$vring_x + 1.15}]
proc lane_x {side lane} {
    switch -- $side {
        inner0 { return [expr {$::lane_left + $lane * $::lane_pitch}] }
        inner1 { return [expr {$::step_x + $::vss_x - 1.15 - $lane * $::lane_pitch}] }
        outer0 { return [expr {$::vss_x - 1.15 - $lane * 2 * $::lane_pitch}] }
        outer1 { return [expr {$::step_x + $::vring_x + 1.15 + $lane * 2 * $::lane_pitch}] }
    }
}

# pin of a node's tile in top coordinates
proc pin_of {node kind} {
    lassign [node_of $node] ring stage
    set x0 [expr {[lindex [dict get $::corner $ring] 0] * $::step_x}]
    set y0 [tile_y $ring $stage]
    lassign [dict get $::tile_pins tile$ring $kind] x y layer
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] $layer]
}

# ------------------------------------------------------------------------------
# Padding. Every driver row is lengthened so that every link of its class
# (main and closing, skip, skip into the next stage) has the same metal, and
# every node's row so that every node has the same. A main row is padded
# outward from the column, a skip row on into the channel up to the far
# column. What a skip row can't take there is spilled as metal4 along its
# lane past the driver row, and the lanes are laid out again with the spill
# reserved until every spill fits.
# ------------------------------------------------------------------------------
proc skip_limit {column} {
    return [expr {$column == 0 ? $::step_x - 0.3 : $::tile_width + 0.3}]
}

proc plan_links {} {
    global links corner lane_of geometry reach
    set geometry {}
    set reach {main 0 skip 0 shifted 0}
    foreach link $links {
        dict with link {
            set kind [expr {[string index $name 1] eq "m" ? "main" : "skip"}]
            set x [lane_x $side [dict get $lane_of $name]]
            lassign [pin_of n${ring}_$stage $kind] px py layer
            lassign [pin_of $target node] nx ny
            set drive [expr {abs($px - $x) + abs($pin_y - $head_y)}]
            set column [lindex [dict get $corner $ring] 0]
            # skip links into the next stage form a class of their own
            set class [expr {$kind eq "skip" && $ring >= 2 ? "shifted" : $kind}]
            dict set reach $class [expr {max([dict get $reach $class], $drive)}]
            lappend geometry [list $link $kind $class $x $px $layer $nx $drive $column]
        }
    }

    set needed [dict create]
    foreach item $geometry {
        lassign $item link kind class x px layer nx drive column
        if {$kind ne "skip"} continue
        set extra [expr {[dict get $reach $class] - $drive}]
        set outward [expr {$column == 0 ? -1 : 1}]
        set room [expr {max(0.0, -$outward * ([skip_limit $column] - $x))}]
        dict set needed [dict get $link name] [expr {max(0.0, $extra - $room)}]
    }
    return $needed
}

set settled 0
for {set pass 0} {$pass < 10 && !$settled} {incr pass} {
    assign_lanes
    set settled 1
    dict for {name wanted} [plan_links] {
        if {$wanted > [dict get $spill $name] + 1e-6} {
            # round up, so that a slightly longer spill next pass still fits
            dict set spill $name [expr {ceil($wanted + 0.5)}]
            set settled 0
        }
    }
}
if {!$settled} { error "lane spill did not settle" }

# node rows: the metal on each side of the stack, and the longest total
foreach item $geometry {
    lassign $item link kind class x px layer nx
    dict lappend node_rows [dict get $link target] [list $x $nx]
}
dict for {node rows} $node_rows {
    lassign [pin_of $node node] nx
    set left 0
    set right 0
    foreach row $rows {
        lassign $row x
        if {$x < $nx} { set left [expr {max($left, $nx - $x)}] } else { set right [expr {max($right, $x - $nx)}] }
    }
    dict set node_metal $node [list $left $right]
}
set node_reach 0
dict for {node metal} $node_metal {
    set node_reach [expr {max($node_reach, [lindex $metal 0] + [lindex $metal 1])}]
}

# ------------------------------------------------------------------------------
# Tiles, placed by translation
# ------------------------------------------------------------------------------
load wr_core
foreach ring {0 1 2 3} {
    lassign [dict get $corner $ring] column row
    set x0 [expr {$column * $step_x}]
    set y0 [expr {$row * $step_y}]
    dict set ring_origin $ring [list $x0 $y0]
    foreach stage {0 1 2 3 4} {
        set y [tile_y $ring $stage]
        foreach cell [list [lindex $tile_cells $ring] dummy dummy] x [list $x0 [expr {$x0 - $dummy_width}] [expr {$x0 + $tile_width}]] {
            getcell $cell child 0 0 parent [um $x] [um $y]
            select clear
        }

        # rails out to the column's supply straps
        hline metal2 [expr {$x0 + $vss_x - 0.25}] $x0 [expr {$y + $vss_y}] 0.40
        hline metal2 $x0 [expr {$x0 + $vring_x + 0.25}] [expr {$y + $vring_y}] 0.40
        via1_at [expr {$x0 + $vss_x}] [expr {$y + $vss_y}]
        via1_at [expr {$x0 + $vring_x}] [expr {$y + $vring_y}]
    }
}

# ------------------------------------------------------------------------------
# Links: far head into the node's metal3 row, driver row to the lane and
# metal4 along the lane to the driver head
# ------------------------------------------------------------------------------
# rows across the lanes, kept to place the driver heads' vias clear of them
set rows {}
proc row {net layer x0 x1 y} {
    hline $layer $x0 $x1 $y $::track_width
    lappend ::rows [list $net $layer [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y]
}

set resistor_count 0
foreach item $geometry {
    lassign $item link kind class x px layer nx drive column
    dict with link {
        set base [expr {min($far_y, $head_y) - $head_inset}]
        device R$resistor_count sky130_fd_pr__res_high_po_0p69 [expr {$x - 0.345}] $base l $length
        incr resistor_count

        stack $x $far_y metal3
        row $target metal3 $x $nx $far_y

        via3_at $x $pin_y
        if {$layer eq "metal2"} { via2_at $x $pin_y }
        set extra [expr {[dict get $reach $class] - $drive}]
        set outward [expr {$column == 0 ? -1 : 1}]
        set tail 0
        if {$kind eq "main"} {
            set ends [expr {$outward < 0 ? min($px, $x) - $extra : max($px, $x) + $extra}]
            row $name $layer $px $x $pin_y
            row $name $layer [expr {$outward < 0 ? min($px, $x) : max($px, $x)}] $ends $pin_y
        } else {
            set limit [skip_limit $column]
            set end [expr {$x - $outward * $extra}]
            if {($end - $limit) * $outward < 0} {
                set tail [expr {abs($end - $limit)}]
                set end $limit
                puts [format "note: %s padded %.2f um in metal4 along its lane" $name $tail]
                if {$tail > [dict get $spill $name]} { error "spill of $name longer than its lane keeps" }
            }
            row $name $layer $px $end $pin_y
        }
        dict set tails $name $tail
    }
}

# node rows lengthened outward from the stack
dict for {node metal} $node_metal {
    lassign [pin_of $node node] nx ny
    lassign [node_of $node] ring
    set outward [expr {[lindex [dict get $corner $ring] 0] == 0 ? -1 : 1}]
    set have [lindex $metal [expr {$outward < 0 ? 0 : 1}]]
    set extra [expr {$node_reach - [lindex $metal 0] - [lindex $metal 1]}]
    row $node metal3 $nx [expr {$nx + $outward * ($have + $extra)}] $ny
}

# ------------------------------------------------------------------------------
# Driver heads. A head's via stack goes where its metal2 and metal3 pads keep
# their spacing from every other net's row across the lane. Where the head
# itself is too close to a row, the stack moves along the lane, first toward
# the driver row, and metal1 joins it to the head.
# ------------------------------------------------------------------------------
proc clear_of_rows {net x y} {
    foreach row $::rows {
        lassign $row other layer x0 x1 row_y
        if {$other eq $net} continue
        # pad half width, track half width and spacing
        set keep [expr {$layer eq "metal3" ? 0.25 + 0.15 + 0.30 : 0.19 + 0.15 + 0.14}]
        if {$x > $x0 - $keep && $x < $x1 + $keep && abs($y - $row_y) < $keep - 1e-6} { return 0 }
    }
    return 1
}

proc head_stack_y {net x head_y pin_y} {
    set toward [expr {$pin_y >= $head_y ? 1 : -1}]
    set room [expr {min(abs($pin_y - $head_y), 4.0)}]
    for {set step 0} {$step * 0.05 <= $room} {incr step} {
        set y [expr {$head_y + $toward * $step * 0.05}]
        if {[clear_of_rows $net $x $y]} { return $y }
    }
    # away from the driver row the lane is kept free for 1.88 um past the head
    for {set step 1} {$step * 0.05 <= 1.2} {incr step} {
        set y [expr {$head_y - $toward * $step * 0.05}]
        if {[clear_of_rows $net $x $y]} { return $y }
    }
    error "no clear place for the driver head of $net"
}

foreach item $geometry {
    lassign $item link kind class x
    dict with link {
        set y [head_stack_y $name $x $head_y $pin_y]
        if {$y != $head_y} {
            vline metal1 $x $head_y $y 0.26
            set way [expr {($y - $head_y) * ($pin_y - $head_y) > 0 ? "toward" : "away from"}]
            puts [format "note: driver head of %s moved %.2f um %s its row" $name [expr {abs($y - $head_y)}] $way]
        }
        stack $x $y metal4

        # the lane's metal4, with any spill past the driver row
        set toward [expr {$pin_y >= $head_y ? 1 : -1}]
        vline metal4 $x $y [expr {$pin_y + $toward * [dict get $tails $name]}] $track_width
    }
}

# ------------------------------------------------------------------------------
# Supplies: a metal1 strap down each side of both columns, joined in metal2
# above the top and below the bottom
# ------------------------------------------------------------------------------
set top    [expr {$vring_y + 1.0}]
set bottom [expr {-$step_y - 4 * $pitch + $vss_y - 1.0}]
foreach column {0 1} {
    set x0 [expr {$column * $step_x}]
    vline metal1 [expr {$x0 + $vss_x}] $bottom [expr {$vss_y + 0.2}] 0.5
    vline metal1 [expr {$x0 + $vring_x}] [expr {$bottom + 1.0 - $pitch + $vring_y}] $top 0.5
    via1_at [expr {$x0 + $vss_x}] $bottom
    via1_at [expr {$x0 + $vring_x}] $top
}
hline metal2 $vss_x [expr {$step_x + $vss_x}] $bottom 0.5
hline metal2 $vring_x [expr {$step_x + $vring_x}] $top 0.5

# ------------------------------------------------------------------------------
# Stage wires: metal3 from the stage output to a metal4 track of the wire's
# own, along it to the next node's row and back in metal3 to its stack. Every
# track is as long as the longest, and the tracks are spread over the tile.
# ------------------------------------------------------------------------------
set track_x {2.4 8.4 4.4 10.4 12.3}
set stage_reach 0
foreach stage {0 1 2 3 4} {
    lassign [pin_of n0_$stage stage] ax ay
    lassign [pin_of n0_[expr {($stage + 1) % 5}] node] bx by
    set stage_reach [expr {max($stage_reach, abs($ay - $by))}]
}
foreach ring {0 1 2 3} {
    lassign [dict get $ring_origin $ring] x0 y0
    foreach stage {0 1 2 3 4} {
        set next n${ring}_[expr {($stage + 1) % 5}]
        lassign [pin_of n${ring}_$stage stage] ax ay
        lassign [pin_of $next node] bx by
        set x [expr {$x0 + [lindex $track_x $stage]}]
        hline metal3 $ax $x $ay $track_width
        via3_at $x $ay
        hline metal3 $bx $x $by $track_width
        via3_at $x $by
        set low  [expr {min($ay, $by)}]
        set high [expr {max($ay, $by)}]
        set extra [expr {$stage_reach - ($high - $low)}]
        if {$low - $extra > $y0 - 4 * $pitch} {
            set low [expr {$low - $extra}]
        } else {
            set high [expr {$high + $extra}]
        }
        vline metal4 $x $low $high $track_width
        dict set label_at $next [list $bx $by]
    }
}

# ------------------------------------------------------------------------------
# Ports in the schematic's order
# ------------------------------------------------------------------------------
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
pin vring metal2 [expr {$step_x / 2.0}] $top
pin vss   metal2 [expr {$step_x / 2.0}] $bottom
foreach ring {0 1 2 3} {
    foreach stage {0 1 2 3 4} {
        pin n${ring}_$stage metal3 {*}[dict get $label_at n${ring}_$stage]
    }
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "DRC count: $errors"
if {$errors > 0} { puts [drc listall why] }
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
