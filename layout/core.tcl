# -----------------------------------------------------------------------------
# core.tcl -- core assembly: blocks, routing channel and core ports
# -----------------------------------------------------------------------------
# Run from the output folder; writes core.gds there.

set layout_dir [file dirname [info script]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir fvf_in.tcl]
source [file join $layout_dir zout.tcl]

# ---- blocks ------------------------------------------------------------------
fvf_in_draw
zout_draw
source [file join $layout_dir buffer.tcl]
set drawn {fvf_in zout buffer}
set bias_drawn [file exists [file join $layout_dir bias.tcl]]
if {$bias_drawn} {
    source [file join $layout_dir bias.tcl]
    lappend drawn bias
}

foreach cell $drawn {
    set size($cell) [cell_extent $cell]
}

# ---- floorplan ---------------------------------------------------------------
# Row A (inputs and z output) has its pins on its top edge; row B (bias and
# buffer) sits above the channel that carries every core net.
set gap 1.0
set lane_room 4.0
set block(fvf_p) [list fvf_in 0 0]
set block(zout)  [list zout [expr {[lindex $size(fvf_in) 0] + $gap}] 0]
set block(fvf_n) [list fvf_in [expr {[lindex $size(fvf_in) 0] + [lindex $size(zout) 0] + 2 * $gap}] 0]
set row_a_top [expr {max([lindex $size(fvf_in) 1], [lindex $size(zout) 1])}]
set row_a_right [expr {[lindex $block(fvf_n) 1] + [lindex $size(fvf_in) 0]}]

# Until bias is drawn its place fills row B beside the buffer, at the
# buffer's height, with lanes on both sides of the buffer.
if {!$bias_drawn} {
    set size(bias) [list [on_grid [expr {$row_a_right - [lindex $size(buffer) 0] - 2 * $lane_room}]] \
        [lindex $size(buffer) 1]]
}

# channel tracks, bottom up, on metal4
#        net     width
set tracks {
    vss     1.0
    p       0.3
    cp      0.3
    cn      0.3
    n       0.3
    vb      0.3
    pa      0.3
    ns      0.3
    vcn     0.3
    vcp     0.3
    z       0.3
    nbb     0.3
    pbb     0.3
    iref    0.3
    vout    0.3
    vdd     1.0
}
set y [expr {$row_a_top + 1.5}]
foreach {net width} $tracks {
    set y [expr {$y + $width / 2.0}]
    set track($net) [list [on_grid $y] $width]
    set y [expr {$y + $width / 2.0 + 0.6}]
}
set row_b_bottom [on_grid [expr {$y + 0.9}]]
set block(bias)   [list bias 0 $row_b_bottom]
set block(buffer) [list buffer [expr {[lindex $size(bias) 0] + $lane_room}] $row_b_bottom]

# Block pins and the core nets that they join. A pin leaves its block up,
# down, left or right; a side pin turns towards its track in a lane that lies
# the given distance (um) outside the block's edge.
#        block     pin    net    exit    lane
set joins {
    fvf_p     in     p      up      0
    fvf_p     cp     cp     up      0
    fvf_p     vb     vb     up      0
    fvf_p     pa     pa     up      0
    fvf_p     ns     ns     up      0
    fvf_p     vcn    vcn    up      0
    fvf_p     vdd    vdd    up      0
    fvf_p     vss    vss    up      0
    zout      cp     cp     up      0
    zout      cn     cn     up      0
    zout      z      z      up      0
    zout      vcn    vcn    up      0
    zout      vcp    vcp    up      0
    zout      vdd    vdd    up      0
    zout      vss    vss    up      0
    fvf_n     in     n      up      0
    fvf_n     cp     cn     up      0
    fvf_n     vb     vb     up      0
    fvf_n     pa     pa     up      0
    fvf_n     ns     ns     up      0
    fvf_n     vcn    vcn    up      0
    fvf_n     vdd    vdd    up      0
    fvf_n     vss    vss    up      0
    buffer    z      z      left    1.0
    buffer    vout   vout   left    2.0
    buffer    vdd    vdd    left    3.0
    buffer    vss    vss    down    0
    buffer    nb     nbb    right   1.0
    buffer    pb     pbb    right   2.0
}
# bias pins leave its bottom edge
if {$bias_drawn} {
    foreach net {iref pa ns vb vcn vcp nbb pbb vdd vss} {
        lappend joins bias $net $net down 0
    }
}

# ---- pins in core coordinates ------------------------------------------------
foreach {name port_name net exit lane} $joins {
    lassign $block($name) cell x0 y0
    lassign [pin_of $cell $port_name] layer x y
    lappend stubs $name $net $exit $lane $layer \
        [on_grid [expr {$x0 + $x}]] [on_grid [expr {$y0 + $y}]] $x0 [lindex $size($cell) 0]
}

# ---- assembly ----------------------------------------------------------------
cell_begin core
foreach name {fvf_p zout fvf_n bias buffer} {
    if {$name eq "bias" && !$bias_drawn} { continue }
    lassign $block($name) cell x0 y0
    place_cell $cell $name $x0 $y0
}

# Every pin reaches its track on a vertical metal3 line and drops a via onto
# it; a side pin first runs out to its lane on its own layer.
foreach {name net exit lane layer x y x0 width} $stubs {
    set y_track [lindex $track($net) 0]
    switch $exit {
        left  { set x_line [on_grid [expr {$x0 - $lane}]] }
        right { set x_line [on_grid [expr {$x0 + $width + $lane}]] }
        default { set x_line $x }
    }
    if {$x_line != $x} {
        paint_wire $layer $x $y $x_line $y
    }
    if {$layer ne "m3"} { drop_via $x_line $y $layer m3 }
    paint_wire m3 $x_line $y $x_line $y_track
    drop_via $x_line $y_track m3 m4
    lappend reach($net) $x_line
    lappend lines $x_line [expr {min($y, $y_track)}] [expr {max($y, $y_track)}] $net
}

# two vertical lines of different nets must not meet
foreach {x1 low1 high1 net1} $lines {
    foreach {x2 low2 high2 net2} $lines {
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.7 && $low1 < $high2 && $low2 < $high1} {
            error "lines of $net1 and $net2 meet near x = $x1"
        }
    }
}

foreach {net width} $tracks {
    if {![info exists reach($net)]} { continue }
    set y_track [lindex $track($net) 0]
    set xs [lsort -real $reach($net)]
    set left [expr {[lindex $xs 0] - 1.0}]
    set right [expr {[lindex $xs end] + 1.0}]
    paint_wire m4 $left $y_track $right $y_track $width
    set end($net) [list $left $y_track]
}

# ---- core ports ----------------------------------------------------------------
set index 1
foreach net {iref p n z vout vdd vss} {
    if {[info exists end($net)]} {
        lassign $end($net) x y
        put_port $net m4 [expr {$x + 0.5}] $y $index
    }
    incr index
}

select top cell
gds write core.gds
quit -noprompt
