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
# ring stage, link stages 1 2 3. Where a link climbs to the next stage's row,
# its later stages are those of the tile in that row. A column is as wide as
# its widest use, so every tile has the same columns.
set link_kinds {wr_core_invert wr_core_follow wr_core_close}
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
set out_y   [expr {$node_y + 0.9}]
set pin_y   [expr {$node_y - 1.64}]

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

proc draw_tile {cell subckt_main subckt_skip flip split} {
    global names centre chain_y jog_y node_y vss_y vring_y pfet_y wn_max wp_max stack_x devices_right
    load $cell

    set pins {}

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
            set moved [expr {[dict exists $split $side] && [dict get $split $side] == $index}]
            set pass [expr {$index == 2 && $subckt ne "wr_core_invert"}]
            if {$pass} {
                set ends [pass_gate $side$index $xc $direction {*}$sizes]
                set output [dict get $ends b]
            } else {
                set output [inverter $side$index $xc $direction {*}$sizes]
            }

            if {$index == 2 && $moved} {
                # This middle element serves the link of the stage before, so
                # the first output and the middle element's input are pins.
                set top [expr {$pfet_y + 0.5 + [size $subckt xp1 w] / 2.0}]
                via2_at $previous $top
                dict set pins $side.out [list $previous $top]
                if {$pass} {
                    set top [expr {$pfet_y + 0.5 + [size $subckt xp2 w] / 2.0}]
                    set in [expr {[dict get $ends a] - $direction * 0.06}]
                    via2_at $in $top
                    dict set pins $side.in [list $in $top]
                } else {
                    # An inverter's input is its gate: metal1 from the pfet
                    # gate pad past the source, then metal2 up to a pad that
                    # clears the stage output row and the first output's climb.
                    # No mcon here, because one painted over the device's own
                    # gate contact partly overlaps it and fails Magic's DRC.
                    set gate_y [expr {$pfet_y + 0.145}]
                    set in [expr {$xc - $direction * 0.845}]
                    set top [expr {$::out_y + 0.7}]
                    hline metal1 $xc $in $gate_y 0.32
                    via1_at $in $gate_y
                    vline metal2 $in $gate_y $top 0.26
                    via2_at $in $top
                    dict set pins $side.in [list $in $top]
                }
            } elseif {$index == 3 && $moved} {
                # This driver serves the link of the stage before, so the
                # middle output and the driver input are pins. The output
                # pad stands off the middle element's far contact.
                set top [expr {$pfet_y + 0.5 + [size $subckt xp2 w] / 2.0}]
                set out [expr {$previous + $direction * 0.06}]
                via2_at $out $top
                dict set pins $side.out [list $out $top]
                set x [expr {$xc + $direction * 0.845}]
                mcon_at $xc $y
                hline metal1 $xc $x $y 0.32
                via1_at $x $y
                via2_at $x $y
                dict set pins $side.in [list $x $y]
            } elseif {$pass} {
                hline metal1 $previous [dict get $ends a] $y 0.32
                via1_at $previous $y
                via1_at [dict get $ends a] $y
            } elseif {$previous ne ""} {
                hline metal1 $previous $xc $y 0.32
                via1_at $previous $y
                mcon_at $xc $y
            }
            set previous $output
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

    # pins in metal3: stage output above the node, driver outputs below it
    via2_at $stage_drain $::out_y
    foreach side {main skip} { via2_at [dict get $driver $side] $::pin_y }
    return [dict merge $pins [dict create node $stack_x stage $stage_drain \
        main [dict get $driver main] skip [dict get $driver skip]]]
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
# Floorplan: the rings in columns, ring 3 on the left and then rings 0, 1 and
# 2, each ring's five tiles folded (nodes 0 4 1 3 2 from the top), so every
# stage wire spans one or two rows. Under each tile row a band of horizontal
# resistors holds the links into that row's nodes, each with its far head
# under its node's stack. At the column pitch a main resistor reaches from its
# driver to the next column's node and a skip resistor two columns on. The
# one link that must cross the array is the main link from ring 2 to ring 3,
# in its own row, and the closing links from ring 3 to ring 0 need only climb
# to the next stage's row. A tile whose skip link runs left is flipped. A link
# that climbs has its driver in its far node's row, and a closing link its
# middle element too, so the climb hangs on the link's strongest output.
# ------------------------------------------------------------------------------
set fold  {0 4 1 3 2}
set order {3 0 1 2}
set dummy_width [draw_dummy dummy]
# each tile draws the kinds of link that the netlist gives its ring
proc link_kind {prefix ring} {
    set kind [dict get $::instances ${prefix}${ring}0 type]
    foreach stage {1 2 3 4} {
        if {[dict get $::instances ${prefix}${ring}$stage type] ne $kind} {
            error "links ${prefix}${ring}* are not all of one kind"
        }
    }
    return $kind
}
foreach ring {0 1 2 3} flip {0 1 1 0} split {{} {} {skip 3} {main 2 skip 3}} {
    dict set tile_pins $ring [draw_tile tile$ring [link_kind xm $ring] [link_kind xk $ring] $flip $split]
}

set column_pitch 22.0
set lane_pitch   1.27
set head_length  2.08
set lane_top     [expr {$vss_y - 0.85}]
# stage wire tracks by source stage; wires that share rows lie on opposite
# sides of the stack
set track_x      {0 9.3 1 10.4 2 1.9 3 2.6 4 1.9}
set vss_x        [expr {-$dummy_width - 0.8}]
set vring_x      [expr {3 * $column_pitch + 17.0}]

proc node_of {net} {
    regexp {n(\d)_(\d)} $net -> ring stage
    return [list $ring $stage]
}
proc column_x {ring}       { return [expr {[lsearch $::order $ring] * $::column_pitch}] }
proc row_y {stage}         { return [expr {-[lsearch $::fold $stage] * $::row_pitch}] }
proc lane_y {stage lane}   { return [expr {[row_y $stage] + $::lane_top - $lane * $::lane_pitch}] }
proc node_x {ring}         { return [expr {[column_x $ring] + [dict get $::tile_pins $ring node]}] }

# A wire between two rows is lengthened past the end nearer the array's top
# or bottom, so that its padding runs beside as few other tracks as it can.
proc outward {stage next} {
    set upper [expr {min([lsearch $::fold $stage], [lsearch $::fold $next])}]
    set lower [expr {max([lsearch $::fold $stage], [lsearch $::fold $next])}]
    return [expr {$upper <= 4 - $lower ? 1 : -1}]
}

# the end of a vertical run from y0 to y1 with its padding added
proc padded_end {y0 y1 direction extra} {
    if {($y1 - $y0) * $direction >= 0} {
        return [list $y0 [expr {$y1 + $direction * $extra}]]
    }
    return [list [expr {$y0 + $direction * $extra}] $y1]
}

# ------------------------------------------------------------------------------
# Links. Classes: main (rings 0 and 1), long (ring 2 to ring 3), closing
# (ring 3 to ring 0, one stage over), skip (rings 0 and 1) and back (rings 2
# and 3 into rings 0 and 1, one stage over). A closing or back link drives its
# resistor from its far node's row, so its driver output is wired like that
# of a main or skip link, in the group it is padded with. A resistor's far
# head lies under its node's stack, so its driver head falls where the
# resistor's length puts it.
# ------------------------------------------------------------------------------
set links {}
dict for {name instance} $instances {
    set prefix [string range $name 0 1]
    if {$prefix ni {xm xk}} continue
    lassign [dict get $instance nodes] source target
    lassign [node_of $source] ring stage
    lassign [node_of $target] far_ring far_stage
    if {$prefix eq "xm"} {
        set side main
        set class [expr {$ring == 3 ? "closing" : $ring == 2 ? "long" : "main"}]
        set group [expr {$class eq "long" ? "long" : "main"}]
    } else {
        set side skip
        set class [expr {$ring >= 2 ? "back" : "skip"}]
        set group skip
    }
    set length [link_length $name]
    set poly [expr {$length + 2 * $head_length}]
    set far_x [node_x $far_ring]
    if {[column_x $far_ring] > [column_x $ring]} {
        set left [expr {$far_x + $head_inset - $poly}]
        set head_x [expr {$left + $head_inset}]
    } else {
        set left [expr {$far_x - $head_inset}]
        set head_x [expr {$left + $poly - $head_inset}]
    }
    lappend links [dict create name $name ring $ring stage $stage side $side class $class group $group \
        target $target far_stage $far_stage length $length poly $poly left $left far_x $far_x head_x $head_x]
}

# Lanes: the fewest that hold a row's resistors, found by trying every
# placement. The rpm markers of neighbouring lanes abut, so where two
# resistors overlap they must overlap by a marker width at least, and
# otherwise keep the marker spacing.
proc fits {span lanes lane} {
    lassign $span low high
    foreach used [lindex $lanes $lane] {
        if {$low < [lindex $used 1] + 0.84 && [lindex $used 0] < $high + 0.84} { return 0 }
    }
    foreach neighbour [list [expr {$lane - 1}] [expr {$lane + 1}]] {
        if {$neighbour < 0} continue
        foreach used [lindex $lanes $neighbour] {
            set overlap [expr {min($high, [lindex $used 1]) - max($low, [lindex $used 0])}]
            if {$overlap > -0.84 && $overlap < 1.27} { return 0 }
        }
    }
    return 1
}

# Every placement in the fewest lanes is tried, and the one kept gives the
# links of one group the same lane where it can, then keeps the lanes shallow.
proc place_lanes {spans groups lanes count placed} {
    global best best_score
    if {[llength $placed] == [llength $spans]} {
        set score 0
        foreach group [lsort -unique $groups] {
            set used [lmap lane $placed own $groups { if {$own ne $group} continue; set lane }]
            set score [expr {$score + 10 * ([tcl::mathfunc::max {*}$used] - [tcl::mathfunc::min {*}$used])}]
        }
        foreach lane $placed { incr score $lane }
        if {$best eq "" || $score < $best_score} { set best $placed; set best_score $score }
        return
    }
    set span [lindex $spans [llength $placed]]
    for {set lane 0} {$lane < $count} {incr lane} {
        while {[llength $lanes] <= $lane} { lappend lanes {} }
        if {![fits $span $lanes $lane]} continue
        set trial $lanes
        lset trial $lane [concat [lindex $trial $lane] [list $span]]
        place_lanes $spans $groups $trial $count [concat $placed $lane]
    }
}

set lane_count 0
foreach stage {0 1 2 3 4} {
    set members {}
    set spans {}
    set groups {}
    foreach link $links {
        if {[dict get $link far_stage] != $stage} continue
        set low [expr {[dict get $link left] - 0.2}]
        lappend members [dict get $link name]
        lappend groups [dict get $link group]
        lappend spans [list $low [expr {$low + [dict get $link poly] + 0.4}]]
    }
    set best ""
    for {set count 1} {$best eq ""} {incr count} { place_lanes $spans $groups {} $count {} }
    foreach name $members lane $best { dict set lane_of $name $lane }
    set lane_count [expr {max($lane_count, [tcl::mathfunc::max {*}$best] + 1)}]
}
set band_bottom [expr {$lane_top - ($lane_count - 1) * $lane_pitch - 0.635}]
set row_pitch [expr {ceil(($vring_y + 1.3 - $band_bottom) * 10) / 10.0}]
puts [format "note: %d resistor lanes, row pitch %.2f um" $lane_count $row_pitch]

# ------------------------------------------------------------------------------
# Tiles with a dummy column each side, rails and supply straps
# ------------------------------------------------------------------------------
load wr_core
foreach ring {0 1 2 3} {
    set x0 [column_x $ring]
    foreach stage {0 1 2 3 4} {
        set y [row_y $stage]
        foreach cell [list tile$ring dummy dummy] x [list $x0 [expr {$x0 - $dummy_width}] [expr {$x0 + $tile_width}]] {
            getcell $cell child 0 0 parent [um $x] [um $y]
            select clear
        }
    }
}

foreach stage $fold {
    set y [row_y $stage]
    hline metal2 [expr {$vss_x - 0.25}] [expr {$vring_x + 0.25}] [expr {$y + $vss_y}] 0.40
    hline metal2 [expr {$vss_x - 0.25}] [expr {$vring_x + 0.25}] [expr {$y + $vring_y}] 0.40
    via1_at $vss_x [expr {$y + $vss_y}]
    via1_at $vring_x [expr {$y + $vring_y}]
}
set top    [expr {[row_y [lindex $fold 0]] + $vring_y}]
set bottom [expr {[row_y [lindex $fold end]] + $vss_y}]
vline metal1 $vss_x $bottom [expr {[row_y [lindex $fold 0]] + $vss_y + 0.2}] 0.5
vline metal1 $vring_x [expr {[row_y [lindex $fold end]] + $vring_y - 0.2}] $top 0.5

# ------------------------------------------------------------------------------
# Resistors, lying along x with their poly centred on the lane
# ------------------------------------------------------------------------------
proc resistor {name left y length} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name guard 0 l $length
    select cell $name
    rotate 90
    move to [um $left] [um [expr {$y - 0.345}]]
    select clear
}

# from metal4 down to a resistor head's metal1
proc head_stack {x y} {
    via1_at $x $y
    via2_at $x $y
    via3_at $x $y
}

set count 0
foreach link $links {
    dict with link {
        resistor R$count $left [lane_y $far_stage [dict get $lane_of $name]] $length
        incr count
        dict lappend far_lanes $target [dict get $lane_of $name]
    }
}

# ------------------------------------------------------------------------------
# Node stubs: metal4 from the node's stack straight down to its far heads,
# every stub as deep as the deepest, so that every node carries the same
# ------------------------------------------------------------------------------
set stub_lane 0
dict for {node lanes} $far_lanes {
    foreach lane $lanes { set stub_lane [expr {max($stub_lane, $lane)}] }
}
dict for {node lanes} $far_lanes {
    lassign [node_of $node] ring stage
    set x [node_x $ring]
    set y [expr {[row_y $stage] + $node_y}]
    via3_at $x $y
    vline metal4 $x [lane_y $stage $stub_lane] $y $track_width
    foreach lane $lanes { head_stack $x [lane_y $stage $lane] }
}

# ------------------------------------------------------------------------------
# Driver wires. A driver output runs in metal3 along the pin row to its driver
# head and drops to it in metal4. The long link's output goes down beside its
# tile instead and runs to its head in the gap under its band, clear of the
# nodes. A back link's middle output, or a closing link's first output,
# climbs in metal4 beside its column, on a track of its source stage, to the
# rest of the link in its far node's row. Every wire of a group is as long as the longest, a row wire lengthened
# away from its head and a climb past one end.
# ------------------------------------------------------------------------------
set reach {}
proc route {name group pad_x pad_y climb_x end_y head_x head_y stage} {
    set total [expr {abs($climb_x - $pad_x) + abs($end_y - $pad_y) + abs($head_x - $climb_x) + abs($end_y - $head_y)}]
    dict set ::routes $name [list $group $pad_x $pad_y $climb_x $end_y $head_x $head_y $stage $total]
    if {![dict exists $::reach $group] || $total > [dict get $::reach $group]} { dict set ::reach $group $total }
}
foreach link $links {
    dict with link {
        set x0 [column_x $ring]
        set head_y [lane_y $far_stage [dict get $lane_of $name]]
        set pad_x [expr {$x0 + [dict get $tile_pins $ring $side]}]
        set pad_y [expr {[row_y [expr {$class in {back closing} ? $far_stage : $stage}]] + $pin_y}]
        if {$class eq "long"} {
            route $name $group $pad_x $pad_y [expr {$x0 + 13.4}] \
                [expr {[row_y $stage] + $band_bottom - 0.55}] $head_x $head_y $stage
        } else {
            route $name $group $pad_x $pad_y $head_x $pad_y $head_x $head_y $stage
        }
        if {$class in {back closing}} {
            lassign [dict get $tile_pins $ring $side.out] from_x from_y
            lassign [dict get $tile_pins $ring $side.in] to_x to_y
            set climb_x [expr {$to_x < $tile_width / 2.0 ? $x0 - 0.9 - 1.2 * $stage : $x0 + 13.7 + 1.2 * $stage}]
            route $name.b middle.$class [expr {$x0 + $from_x}] [expr {[row_y $stage] + $from_y}] \
                $climb_x [expr {[row_y $far_stage] + $to_y}] \
                [expr {$x0 + $to_x}] [expr {[row_y $far_stage] + $to_y}] $stage
        }
    }
}

dict for {name route} $routes {
    lassign $route group pad_x pad_y climb_x end_y head_x head_y stage total
    set extra [expr {[dict get $reach $group] - $total}]
    if {$climb_x == $head_x} {
        set away [expr {$head_x > $pad_x ? -1 : 1}]
        hline metal3 [expr {$pad_x + $away * $extra}] $head_x $pad_y $track_width
    } else {
        hline metal3 $pad_x $climb_x $pad_y $track_width
        via3_at $climb_x $pad_y
        vline metal4 $climb_x {*}[padded_end $pad_y $end_y [outward $stage [expr {($stage + 1) % 5}]] $extra] $track_width
        via3_at $climb_x $end_y
        hline metal3 $climb_x $head_x $end_y $track_width
    }
    if {![string match middle.* $group]} {
        via3_at $head_x $end_y
        vline metal4 $head_x $head_y $end_y $track_width
        head_stack $head_x $head_y
    }
}
dict for {group length} $reach {
    puts [format "note: %s wires %.2f um" $group $length]
}

# ------------------------------------------------------------------------------
# Stage wires: metal3 from the stage output to a metal4 track of the stage's
# own, along it to the next node's row and back in metal3 to its stack. Every
# wire is as long as the longest, its track lengthened past the node.
# ------------------------------------------------------------------------------
set stage_reach 0
foreach pass {measure draw} {
    foreach ring {0 1 2 3} {
        set x0 [column_x $ring]
        foreach stage {0 1 2 3 4} {
            set next [expr {($stage + 1) % 5}]
            set ax [expr {$x0 + [dict get $tile_pins $ring stage]}]
            set ay [expr {[row_y $stage] + $out_y}]
            set bx [node_x $ring]
            set by [expr {[row_y $next] + $node_y}]
            set x [expr {$x0 + [dict get $track_x $stage]}]
            set length [expr {abs($ax - $x) + abs($ay - $by) + abs($bx - $x)}]
            if {$pass eq "measure"} {
                set stage_reach [expr {max($stage_reach, $length)}]
                continue
            }
            hline metal3 $ax $x $ay $track_width
            via3_at $x $ay
            vline metal4 $x {*}[padded_end $ay $by [outward $stage $next] [expr {$stage_reach - $length}]] $track_width
            via3_at $x $by
            hline metal3 $bx $x $by $track_width
            dict set label_at n${ring}_$next [list [expr {($bx + $x) / 2.0}] $by]
        }
    }
}
puts [format "note: stage wires %.2f um" $stage_reach]

# ------------------------------------------------------------------------------
# Ports in the schematic's order
# ------------------------------------------------------------------------------
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
pin vring metal2 [expr {$vring_x - 1.0}] $top
pin vss   metal2 [expr {$vss_x + 1.0}] [expr {[row_y [lindex $fold 0]] + $vss_y}]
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
