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
    global devices
    return [dict get $devices $subckt $device params $key]
}

# resistor length of a link instance
proc link_length {instance} {
    global instances
    set params [dict get $instances $instance params]
    if {[dict exists $params length]} { return [dict get $params length] }
    error "no length on $instance"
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

# centred box
proc pad {layer x y width height} {
    wire $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# contacts with their metal enclosures
proc mcon_at {x y} { pad locali $x $y 0.17 0.17; pad metal1 $x $y 0.29 0.29; pad mcon $x $y 0.17 0.17 }
proc via1_at {x y} { pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2_at {x y} { pad metal2 $x $y 0.38 0.38; pad metal3 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28 }
proc via3_at {x y} { pad metal3 $x $y 0.50 0.50; pad metal4 $x $y 0.45 0.45; pad via3 $x $y 0.32 0.32 }

# device with its boundary's lower-left corner at (x, y)
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select clear
}

# ------------------------------------------------------------------------------
# Geometry of the kit's generated devices (boundary at the origin)
# ------------------------------------------------------------------------------
# Guard-ring centre lines lie on the boundary; the gate is centred.
proc mos_width  {l}    { return [expr {$l + 1.43}] }
proc nfet_height {w}   { return [expr {$w + 1.26}] }
proc pfet_height {w}   { return [expr {$w + 1.31}] }
proc strip_offset {l}  { return [expr {$l / 2.0 + 0.145}] }
set resistor_width 1.82

set gap         0.60
set stub_width  0.40
set track_width 0.30
set track_pitch 0.80

# ------------------------------------------------------------------------------
# Tile of one ring node: its stage, the two link drivers leaving the node and
# the two link resistors arriving at it
# ------------------------------------------------------------------------------
# Columns from left: main link stages 3 2 1, main resistor, ring stage, skip
# resistor, skip link stages 1 2 3. The main driver is the mirror image of the
# skip driver, so every drain faces away from the ring stage. The channel lies
# beyond the pfet row; each resistor has its node end there and its far end,
# which a metal4 stub brings back to the channel, beyond the nfet row.
proc column_sizes {tile} {
    set columns {}
    lappend columns [list stage 1 [size wr_core_stage xn w] [size wr_core_stage xn l] \
        [size wr_core_stage xp w] [size wr_core_stage xp l] inverter]
    foreach side {main skip} direction {-1 1} {
        set subckt [dict get $::instances [dict get $tile $side] type]
        foreach index {1 2 3} {
            set kind inverter
            if {$index == 2 && $subckt eq "wr_core_follow"} { set kind pass }
            lappend columns [list $side$index $direction [size $subckt xn$index w] [size $subckt xn$index l] \
                [size $subckt xp$index w] [size $subckt xp$index l] $kind]
        }
    }
    return $columns
}

proc draw_tile {cell tile} {
    global gap resistor_width
    load $cell
    set columns [column_sizes $tile]

    # x of every column centre
    set order {main3 main2 main1 rmain stage rskip skip1 skip2 skip3}
    foreach column $columns {
        lassign $column name direction wn ln wp lp kind
        dict set widths $name [expr {max([mos_width $ln], [mos_width $lp])}]
        dict set info $name $column
    }
    dict set widths rmain $resistor_width
    dict set widths rskip $resistor_width
    set x 0
    foreach name $order {
        set width [dict get $widths $name]
        dict set centre $name [expr {$x + $width / 2.0}]
        dict set left $name $x
        dict set right $name [expr {$x + $width}]
        set x [expr {$x + $width + $gap}]
    }
    set tile_width [expr {$x - $gap}]

    # rows
    set nfet_top 0
    foreach column $columns {
        set nfet_top [expr {max($nfet_top, [nfet_height [lindex $column 2]])}]
    }
    set jog_y  [expr {$nfet_top + 0.55}]
    set bus_y  [expr {$nfet_top + 1.25}]
    set pfet_y [expr {$nfet_top + 2.00}]
    set pfet_top $pfet_y
    set link_top $pfet_y
    foreach column $columns {
        set top [expr {$pfet_y + [pfet_height [lindex $column 4]]}]
        set pfet_top [expr {max($pfet_top, $top)}]
        if {[lindex $column 0] ne "stage"} { set link_top [expr {max($link_top, $top)}] }
    }
    set line_y [expr {$link_top + 0.45}]
    set rail_y [expr {$pfet_top + 0.70}]

    # devices
    foreach name [lsearch -all -inline -not $order r*] {
        lassign [dict get $info $name] name direction wn ln wp lp kind
        set xc [dict get $centre $name]
        device N$name sky130_fd_pr__nfet_01v8 [expr {$xc - [mos_width $ln]/2.0}] 0 w $wn l $ln topc 1 botc 0
        if {$kind eq "pass"} {
            device P$name sky130_fd_pr__pfet_01v8 [expr {$xc - [mos_width $lp]/2.0}] $pfet_y w $wp l $lp topc 1 botc 0
        } else {
            device P$name sky130_fd_pr__pfet_01v8 [expr {$xc - [mos_width $lp]/2.0}] $pfet_y w $wp l $lp topc 0 botc 1
        }
    }
    foreach side {main skip} {
        set length [link_length [dict get $tile into_$side]]
        set base [expr {$pfet_top - $length - 5.29}]
        device R$side sky130_fd_pr__res_high_po_0p69 [dict get $left r$side] $base l $length
        dict set resistor_far $side [expr {$base + 1.65}]
    }
    set resistor_near [expr {$pfet_top - 1.65}]

    # nwell over each group of pfets
    foreach {first last} {main3 main1 stage stage skip1 skip3} {
        wire nwell [expr {[dict get $left $first] - 0.265}] [expr {$pfet_y - 0.265}] \
            [expr {[dict get $right $last] + 0.265}] [expr {$link_top + 0.265}]
    }
    # the outer groups of neighbouring tiles share one nwell
    wire nwell [dict get $right skip3] [expr {$pfet_y - 0.265}] \
        [expr {$tile_width + $gap + 0.265}] [expr {$link_top + 0.265}]
    set stage_top [expr {$pfet_y + [pfet_height [lindex [dict get $info stage] 4]]}]
    wire nwell [expr {[dict get $left stage] - 0.265}] [expr {$pfet_y - 0.265}] \
        [expr {[dict get $right stage] + 0.265}] [expr {$stage_top + 0.265}]

    # guard rings: nfet row and resistors in one chain, pfets in their groups
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        wire locali [dict get $right $a] -0.085 [dict get $left $b] 0.085
    }
    wire locali [dict get $right skip3] -0.085 [expr {$tile_width + $gap}] 0.085
    foreach {a b} {main3 main2 main2 main1 skip1 skip2 skip2 skip3} {
        wire locali [dict get $right $a] [expr {$pfet_y - 0.085}] [dict get $left $b] [expr {$pfet_y + 0.085}]
    }

    # columns
    foreach name [lsearch -all -inline -not $order r*] {
        lassign [dict get $info $name] name direction wn ln wp lp kind
        set xc [dict get $centre $name]
        set ndrain  [expr {$xc + $direction * [strip_offset $ln]}]
        set nsource [expr {$xc - $direction * [strip_offset $ln]}]
        set pdrain  [expr {$xc + $direction * [strip_offset $lp]}]
        set psource [expr {$xc - $direction * [strip_offset $lp]}]
        set nmid  [expr {0.475 + $wn / 2.0}]
        set ngate [expr {$wn + 0.695}]
        if {$kind eq "pass"} {
            set pmid  [expr {$pfet_y + 0.475 + $wp / 2.0}]
            set pgate [expr {$pfet_y + $wp + 0.795}]
        } else {
            set pmid  [expr {$pfet_y + 0.835 + $wp / 2.0}]
            set pgate [expr {$pfet_y + 0.515}]
        }
        dict set column_x $name [list $xc $ndrain $nsource $direction]
        dict set column_y $name [list $pdrain $pmid]

        # drains joined in metal2
        via1_at $ndrain $nmid
        via1_at $pdrain $pmid
        wire metal2 [expr {$ndrain - 0.13}] $nmid [expr {$ndrain + 0.13}] $pmid
        wire metal2 $ndrain [expr {$pmid - 0.16}] $pdrain [expr {$pmid + 0.16}]

        if {$kind eq "pass"} {
            # both strips are signal: a on the source side, b on the drain side
            via1_at $nsource $nmid
            via1_at $psource $pmid
            wire metal2 [expr {$nsource - 0.13}] $nmid [expr {$nsource + 0.13}] $pmid
            wire metal2 $nsource [expr {$pmid - 0.16}] $psource [expr {$pmid + 0.16}]
            # nfet gate to the pfet ring (vring), pfet gate to the resistor ring (vss)
            wire metal1 [expr {$xc - 0.145}] $ngate [expr {$xc + 0.145}] $pfet_y
            mcon_at $xc $pfet_y
            wire metal1 [expr {$xc - 0.15}] $pgate [expr {$xc + 0.15}] [expr {$line_y + 0.15}]
            set ring [expr {$direction > 0 ? [dict get $right rskip] : [dict get $left rmain]}]
            wire metal1 $xc [expr {$line_y - 0.15}] $ring [expr {$line_y + 0.15}]
            mcon_at $ring $line_y
        } else {
            # sources to their own rings, gates joined in metal1
            set nring [expr {$xc - $direction * [mos_width $ln] / 2.0}]
            set pring [expr {$xc - $direction * [mos_width $lp] / 2.0}]
            wire locali $nring 0.475 $nsource [expr {0.475 + $wn}]
            wire locali $pring [expr {$pfet_y + 0.835}] $psource [expr {$pfet_y + 0.835 + $wp}]
            wire metal1 [expr {$xc - 0.145}] $ngate [expr {$xc + 0.145}] $pgate
        }
    }

    # chains: a drain (or pass gate b) to the next gate (or pass gate a)
    foreach side {main skip} {
        foreach index {1 2} {
            lassign [dict get $column_x $side$index] fxc fdrain fsource fdir
            lassign [dict get $column_x $side[expr {$index + 1}]] txc tdrain tsource tdir
            if {[lindex [dict get $info $side[expr {$index + 1}]] 6] eq "pass"} {
                set end $tsource
            } else {
                set end [expr {$txc - $tdir * 0.30}]
                wire metal1 $txc [expr {$jog_y - 0.16}] $end [expr {$jog_y + 0.16}]
                via1_at $end $jog_y
            }
            wire metal2 $fdrain [expr {$jog_y - 0.13}] $end [expr {$jog_y + 0.13}]
        }
    }

    # node bus in metal3: first gates and the resistors' node ends
    set bus_x {}
    foreach name {main1 stage skip1} {
        lassign [dict get $column_x $name] xc drain source dir
        set x [expr {$xc - $dir * 0.60}]
        wire metal1 $xc [expr {$bus_y - 0.16}] $x [expr {$bus_y + 0.16}]
        via1_at $x $bus_y
        via2_at $x $bus_y
        lappend bus_x $x
    }
    wire metal3 [lindex $bus_x 0] [expr {$bus_y - 0.20}] [lindex $bus_x end] [expr {$bus_y + 0.20}]
    foreach side {main skip} {
        set xr [dict get $centre r$side]
        via1_at $xr $resistor_near
        via2_at $xr $resistor_near
        wire metal3 [expr {$xr - 0.20}] $bus_y [expr {$xr + 0.20}] $resistor_near
        # far end up to metal4
        set far [dict get $resistor_far $side]
        via1_at $xr $far
        via2_at $xr $far
        via3_at $xr $far
    }

    # vring: outer and stage pfet rings to the metal2 rail
    foreach name {main3 stage skip3} {
        set xc [dict get $centre $name]
        set top [expr {$pfet_y + [pfet_height [lindex [dict get $info $name] 4]]}]
        mcon_at $xc $top
        wire metal1 [expr {$xc - 0.16}] $top [expr {$xc + 0.16}] $rail_y
        via1_at $xc $rail_y
    }
    wire metal2 0 [expr {$rail_y - 0.2}] [expr {$tile_width + $gap}] [expr {$rail_y + 0.2}]

    # pins: the stubs to the channel start here
    foreach name {stage main3 skip3} {
        lassign [dict get $column_y $name] pdrain pmid
        via2_at $pdrain $pmid
        dict set pin $name [list $pdrain $pmid]
    }
    return [dict create width $tile_width edge [expr {$rail_y + 0.5}] rail_y $rail_y pfet_y $pfet_y \
        outer [lrange [dict get $info main3] 2 5] pins [list \
        node   [lindex $bus_x 1]             $bus_y                          metal3 \
        stage  {*}[dict get $pin stage]                                      metal3 \
        main   {*}[dict get $pin main3]                                      metal3 \
        skip   {*}[dict get $pin skip3]                                      metal3 \
        rmain  [dict get $centre rmain]      [dict get $resistor_far main]   metal4 \
        rskip  [dict get $centre rskip]      [dict get $resistor_far skip]   metal4]]
}

# ------------------------------------------------------------------------------
# Dummy column at each row end: both devices shorted to their own rail
# ------------------------------------------------------------------------------
proc draw_dummy {cell pfet_y wn ln wp lp} {
    global gap
    load $cell
    set width [expr {max([mos_width $ln], [mos_width $lp])}]
    set xc [expr {$width / 2.0}]
    device DN sky130_fd_pr__nfet_01v8 [expr {$xc - [mos_width $ln]/2.0}] 0 w $wn l $ln topc 1 botc 0
    device DP sky130_fd_pr__pfet_01v8 [expr {$xc - [mos_width $lp]/2.0}] $pfet_y w $wp l $lp topc 0 botc 1

    # diffusion and gate in li1 onto the ring
    wire locali 0 0.475 $width [expr {0.475 + $wn}]
    wire locali [expr {$xc - 0.145}] [expr {$wn + 0.665}] [expr {$xc + 0.145}] [expr {$wn + 1.26}]
    wire locali 0 [expr {$pfet_y + 0.835}] $width [expr {$pfet_y + 0.835 + $wp}]
    wire locali [expr {$xc - 0.145}] $pfet_y [expr {$xc + 0.145}] [expr {$pfet_y + 0.60}]
    # the unused gate pads grown to metal1's minimum area
    wire metal1 [expr {$xc - 0.145}] [expr {$wn + 0.635}] [expr {$xc + 0.145}] [expr {$wn + 0.995}]
    wire metal1 [expr {$xc - 0.145}] [expr {$pfet_y + 0.27}] [expr {$xc + 0.145}] [expr {$pfet_y + 0.63}]

    # rings and nwell joined to the tiles on either side
    foreach y [list 0 $pfet_y] {
        wire locali [expr {-$gap}] [expr {$y - 0.085}] [expr {$width + $gap}] [expr {$y + 0.085}]
    }
    wire nwell [expr {-$gap - 0.265}] [expr {$pfet_y - 0.265}] [expr {$width + $gap + 0.265}] \
        [expr {$pfet_y + [pfet_height $wp] + 0.265}]
    return $width
}

# ------------------------------------------------------------------------------
# Tiles, one per ring node
# ------------------------------------------------------------------------------
set tiles [dict create]
foreach ring {0 1 2 3} {
    foreach stage {0 1 2 3 4} {
        set node n${ring}_$stage
        set tile [dict create node $node]
        dict for {name instance} $instances {
            set nodes [dict get $instance nodes]
            set prefix [string range $name 0 1]
            if {[lindex $nodes 0] eq $node} {
                switch -- $prefix { xs { dict set tile stage $name } xm { dict set tile main $name } xk { dict set tile skip $name } }
            }
            if {[lindex $nodes 1] eq $node} {
                switch -- $prefix { xs { dict set tile from_stage $name } xm { dict set tile into_main $name } xk { dict set tile into_skip $name } }
            }
        }
        dict set tiles $node $tile
    }
}

set shapes [dict create]
dict for {node tile} $tiles {
    dict set shapes $node [draw_tile tile_$node $tile]
}

# ------------------------------------------------------------------------------
# Top: rings 0 and 1 above the channel (mirrored), rings 2 and 3 below them,
# so the skip links cross the channel and the main links run along it.
# Each ring is folded (stages 0 4 1 3 2), so no stage wire spans more than two
# tiles, and every one is drawn two tiles long.
# ------------------------------------------------------------------------------
load wr_core

set tile_width [dict get $shapes n0_0 width]
set tile_pitch [expr {$tile_width + $gap}]
set edge       [dict get $shapes n0_0 edge]
set rail_y     [dict get $shapes n0_0 rail_y]
set fold {0 4 1 3 2}
set rows [list [list 0 1] [list 2 3]]

# tracks: stage wires of each row near it, link wires in the middle
set link_nets {}
dict for {name instance} $instances {
    switch -- [string range $name 0 1] { xm - xk { lappend link_nets $name } }
}
set link_nets [lsort $link_nets]

# tile places
set places [dict create]
foreach row $rows mirrored {1 0} {
    set position 0
    foreach ring $row {
        foreach stage $fold {
            dict set places n${ring}_$stage [list [expr {$position * $tile_pitch}] $mirrored]
            incr position
        }
    }
}

# bottom-row shift that keeps the link stubs of the two rows apart
# (a via3 pad in metal3 sits on each metal4 stub, so both layers count)
set offsets {}
foreach {kind x y layer} [dict get $shapes n0_0 pins] {
    if {$kind in {main skip rmain rskip}} { lappend offsets $x }
}
set best_shift 0
set best_clear 0
for {set step 0} {$step <= 60} {incr step} {
    set shift [expr {$step * 0.05}]
    set clear 1e9
    foreach a $offsets {
        foreach b $offsets {
            foreach period {-1 0 1} {
                set clear [expr {min($clear, abs($a - ($b + $shift + $period * $tile_pitch)))}]
            }
        }
    }
    if {$clear > $best_clear + 1e-9} { set best_clear $clear; set best_shift $shift }
}

# stubs: x, pin y, layer, net, mirrored, whether the net is a ring node
set stubs {}
dict for {node place} $places {
    lassign $place x mirrored
    if {!$mirrored} { set x [expr {$x + $best_shift}] }
    dict set places $node [list $x $mirrored]
    set tile [dict get $tiles $node]
    foreach {kind px py layer} [dict get $shapes $node pins] {
        switch -- $kind {
            node  { set net $node }
            stage { set net [lindex [dict get $instances [dict get $tile stage] nodes] 1] }
            main  { set net [dict get $tile main] }
            skip  { set net [dict get $tile skip] }
            rmain { set net [dict get $tile into_main] }
            rskip { set net [dict get $tile into_skip] }
        }
        lappend stubs [list [expr {$x + $px}] $py $layer $net $mirrored [expr {$kind in {node stage}}]]
    }
}

# stage tracks: equal length, packed into as few lines per row as will go
set stage_span [expr {2 * $tile_pitch + 1.0}]
foreach mirrored {0 1} {
    set spans {}
    foreach stub $stubs {
        lassign $stub x py layer net row local
        if {$row != $mirrored || !$local} continue
        dict lappend stub_x $net $x
    }
    foreach net [dict keys $stub_x] {
        if {[dict exists $places $net] && [lindex [dict get $places $net] 1] == $mirrored} {
            set xs [dict get $stub_x $net]
            set low  [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            set middle [expr {($low + $high) / 2.0}]
            set span [expr {max($stage_span, $high - $low + 1.0)}]
            lappend spans [list [expr {$middle - $span / 2.0}] [expr {$middle + $span / 2.0}] $net]
        }
    }
    set lines {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span start stop net
        set line 0
        while {$line < [llength $lines] && [lindex $lines $line] > $start - 1.0} { incr line }
        if {$line == [llength $lines]} { lappend lines $stop } else { lset lines $line $stop }
        dict set stage_track $net [list $start $stop $line $mirrored]
    }
    dict set stage_lines $mirrored [llength $lines]
    unset stub_x
}

# link tracks: every link of one kind as long as the longest, packed in lines
foreach stub $stubs {
    lassign $stub x py layer net row local
    if {!$local} { dict lappend link_x $net $x }
}
foreach kind {xm xk} {
    set reach($kind) 0
    foreach net [lsearch -all -inline $link_nets $kind*] {
        set xs [dict get $link_x $net]
        set reach($kind) [expr {max($reach($kind), [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 1.0)}]
    }
}
set spans {}
foreach net $link_nets {
    set xs [dict get $link_x $net]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set half [expr {$reach([string range $net 0 1]) / 2.0}]
    lappend spans [list [expr {$middle - $half}] [expr {$middle + $half}] $net]
}
set lines {}
foreach span [lsort -real -index 0 $spans] {
    lassign $span start stop net
    set line 0
    while {$line < [llength $lines] && [lindex $lines $line] > $start - 1.0} { incr line }
    if {$line == [llength $lines]} { lappend lines $stop } else { lset lines $line $stop }
    dict set link_track $net [list $start $stop $line]
}
set link_count [llength $lines]

# channel lines from the bottom: bottom row's stage lines, link lines, top row's
# one empty line keeps the stage stubs' ends clear of the link vias
set bottom_lines [expr {[dict get $stage_lines 0] + 1}]
set top_lines    [expr {[dict get $stage_lines 1] + 1}]
set line_count [expr {$bottom_lines + $link_count + $top_lines}]
set channel_bottom [expr {$edge}]
proc line_y {index} {
    global channel_bottom track_pitch
    return [expr {$channel_bottom + ($index + 1) * $track_pitch}]
}
set channel_top [expr {[line_y $line_count]}]
set top_origin  [expr {$channel_top + $edge}]

# tiles, and a dummy column at both ends of each row
set dummy_width [draw_dummy dummy [dict get $shapes n0_0 pfet_y] {*}[dict get $shapes n0_0 outer]]
load wr_core
foreach x0 [list 0 $best_shift] mirrored {1 0} {
    foreach x [list [expr {$x0 - $gap - $dummy_width}] [expr {$x0 + 10 * $tile_pitch}]] {
        if {$mirrored} {
            getcell dummy v child 0 0 parent [um $x] [um $top_origin]
        } else {
            getcell dummy child 0 0 parent [um $x] 0
        }
        select clear
    }
}
dict for {node place} $places {
    lassign $place x mirrored
    if {$mirrored} {
        getcell tile_$node v child 0 0 parent [um $x] [um $top_origin]
    } else {
        getcell tile_$node child 0 0 parent [um $x] 0
    }
    select clear
}

# track y of every net
dict for {net track} $stage_track {
    lassign $track start stop line mirrored
    set index [expr {$mirrored ? $line_count - 1 - $line : $line}]
    dict set track_y $net [line_y $index]
    wire metal2 $start [expr {[line_y $index] - $track_width/2.0}] $stop [expr {[line_y $index] + $track_width/2.0}]
}
dict for {net track} $link_track {
    lassign $track start stop line
    set y [line_y [expr {$bottom_lines + $line}]]
    dict set track_y $net $y
    wire metal2 $start [expr {$y - $track_width/2.0}] $stop [expr {$y + $track_width/2.0}]
}

# stubs: node and stage stubs cross their row's stage lines, link stubs the
# whole channel up to the far side of the link lines
foreach stub $stubs {
    lassign $stub x py layer net mirrored local
    if {$mirrored} {
        set start [expr {$top_origin - $py}]
        set end [line_y [expr {$local ? $line_count - $top_lines + 1 : $bottom_lines}]]
        set end [expr {$end - 0.4}]
    } else {
        set start $py
        set end [line_y [expr {$local ? $bottom_lines - 2 : $bottom_lines + $link_count - 1}]]
        set end [expr {$end + 0.4}]
    }
    wire $layer [expr {$x - $stub_width/2.0}] $start [expr {$x + $stub_width/2.0}] $end
    set y [dict get $track_y $net]
    if {$layer eq "metal4"} { via3_at $x $y }
    via2_at $x $y
}

# ------------------------------------------------------------------------------
# Supplies: vss strap on the left, vring strap on the right, both in metal1
# ------------------------------------------------------------------------------
set row_right [expr {10 * $tile_pitch + $best_shift + $dummy_width}]
set strap_x [expr {-$gap - $dummy_width - 1.5}]
set vring_x [expr {$row_right + 1.0}]
foreach y [list 0 $top_origin] x0 [list $best_shift 0] {
    set ring [expr {$x0 - $gap - $dummy_width}]
    wire locali [expr {$strap_x - 0.1}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
    mcon_at $strap_x $y
}
wire metal1 [expr {$strap_x - 0.15}] 0 [expr {$strap_x + 0.15}] $top_origin
foreach y [list $rail_y [expr {$top_origin - $rail_y}]] x0 [list $best_shift 0] {
    wire metal2 $x0 [expr {$y - 0.2}] [expr {$vring_x + 0.2}] [expr {$y + 0.2}]
    via1_at $vring_x $y
}
wire metal1 [expr {$vring_x - 0.15}] $rail_y [expr {$vring_x + 0.15}] [expr {$top_origin - $rail_y}]

# ------------------------------------------------------------------------------
# Ports in the schematic's order
# ------------------------------------------------------------------------------
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
pin vring metal1 $vring_x [expr {$top_origin / 2.0}]
pin vss   metal1 $strap_x [expr {$top_origin / 2.0}]
foreach ring {0 1 2 3} {
    foreach stage {0 1 2 3 4} {
        set node n${ring}_$stage
        pin $node metal2 [expr {[lindex [dict get $stage_track $node] 0] + 0.2}] [dict get $track_y $node]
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
