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
source [file join $layout_dir bias.tcl]
foreach cell {fvf_in zout buffer bias} {
    set size($cell) [cell_extent $cell]
}

# ---- floorplan ---------------------------------------------------------------
# Row A (both inputs and the z output) faces the channel with its pins on its
# top edge; row B (bias and buffer) sits above the channel, bias with its pins
# on its bottom edge and the buffer with its pins on its sides.
set gap         1.0
set lane_pitch  1.0
set left_room   4.0
set right_room  3.0
lassign $size(fvf_in) fvf_width fvf_height
lassign $size(zout) zout_width zout_height
lassign $size(buffer) buffer_width buffer_height
lassign $size(bias) bias_width bias_height

set block(fvf_p)  [list fvf_in 0 0]
set block(zout)   [list zout [expr {$fvf_width + $gap}] 0]
set block(fvf_n)  [list fvf_in [expr {$fvf_width + $zout_width + 2 * $gap}] 0]
set row_a_top [expr {max($fvf_height, $zout_height)}]
set row_a_right [expr {2 * $fvf_width + $zout_width + 2 * $gap}]

# Channel tracks, bottom up, on metal4, grouped by the supply that each line
# is referred to. vb and pa sit behind 500 kOhm and pick up their
# neighbours' swing, so each runs between tracks of its own supply, and z
# runs beside vout and a shield only. vout keeps a vss shield from the vdd
# group, whose 15 fF along the channel cost 1.5 dB of supply rejection. A
# shield carries the net of the last column and is tied at both ends of the
# channel.
#        track          width   net
set tracks {
    vss             1.0     vss
    vss_shield_1    0.3     vss
    vb              0.3     vb
    vss_shield_2    0.3     vss
    ns              0.3     ns
    vcn             0.3     vcn
    vcz             0.3     vcz
    nbb             0.3     nbb
    iref            0.3     iref
    vss_shield_3    0.3     vss
    p               0.3     p
    n               0.3     n
    cp              0.3     cp
    cn              0.3     cn
    vss_shield_4    0.3     vss
    z               0.3     z
    vout            0.3     vout
    vss_shield_5    0.3     vss
    vdd_shield_1    0.3     vdd
    vcp             0.3     vcp
    pbb             0.3     pbb
    vdd_shield_2    0.3     vdd
    pa              0.3     pa
    vdd_shield_3    0.3     vdd
    vdd             1.0     vdd
}
set y [expr {$row_a_top + 1.5}]
foreach {name width net} $tracks {
    set y [expr {$y + $width / 2.0}]
    set track($name) [list [on_grid $y] $width]
    if {$net in {vss vdd}} { lappend tied($net) [on_grid $y] }
    set y [expr {$y + $width / 2.0 + 0.6}]
}
set row_b_bottom [on_grid [expr {$y + 0.9}]]

# row B, from its west end: bias, lanes, buffer, lanes
proc place_row_b {x} {
    set ::block(bias) [list bias $x $::row_b_bottom]
    set ::block(buffer) [list buffer [expr {$x + $::bias_width + $::left_room}] $::row_b_bottom]
}

# Block pins and the core nets that they join. A pin leaves its block up,
# down, left or right; a side pin turns towards its track in a lane outside
# the block's edge, the pin nearest the channel in the innermost lane.
#        block     pin    net    exit
set row_a_joins {
    fvf_p     in     p      up
    fvf_p     cp     cp     up
    fvf_p     vb     vb     up
    fvf_p     pa     pa     up
    fvf_p     ns     ns     up
    fvf_p     vcn    vcn    up
    fvf_p     vdd    vdd    up
    fvf_p     vss    vss    up
    zout      cp     cp     up
    zout      cn     cn     up
    zout      z      z      up
    zout      vcz    vcz    up
    zout      vcp    vcp    up
    zout      vdd    vdd    up
    zout      vss    vss    up
    fvf_n     in     n      up
    fvf_n     cp     cn     up
    fvf_n     vb     vb     up
    fvf_n     pa     pa     up
    fvf_n     ns     ns     up
    fvf_n     vcn    vcn    up
    fvf_n     vdd    vdd    up
    fvf_n     vss    vss    up
}
set row_b_joins {
    buffer    z      z      left
    buffer    vout   vout   left
    buffer    vdd    vdd    left
    buffer    vss    vss    down
    buffer    nb     nbb    right
    buffer    pb     pbb    right
}
foreach net {iref pa ns vb vcn vcz vcp nbb pbb vdd vss} {
    lappend row_b_joins bias $net $net down
}

# ---- pins in core coordinates ------------------------------------------------
# pin_of loads each cell, so every pin is read before core is opened
proc pin_list {joins} {
    set pins {}
    foreach {name port_name net exit} $joins {
        lassign $::block($name) cell x0 y0
        lassign [pin_of $cell $port_name] layer x y
        lappend pins $name $net $exit $layer [on_grid [expr {$x0 + $x}]] [on_grid [expr {$y0 + $y}]]
    }
    return $pins
}

# lane of each side pin: one lane for each pin on that side, the pin
# nearest the channel innermost
proc lane_list {pins} {
    set lanes {}
    foreach {name net exit layer x y} $pins {
        if {$exit in {left right}} { lappend side($name,$exit) [list $y $net] }
    }
    foreach key [array names side] {
        lassign $::block([lindex [split $key ,] 0]) cell x0 y0
        set order [expr {$y0 > $::row_a_top ? "-increasing" : "-decreasing"}]
        set rank 1
        foreach entry [lsort -real $order -index 0 $side($key)] {
            dict set lanes $key,[lindex $entry 1] [expr {$rank * $::lane_pitch}]
            incr rank
        }
    }
    return $lanes
}

# vertical metal3 line of each pin: x, lowest y, highest y, net
proc line_list {pins lanes} {
    set lines {}
    foreach {name net exit layer x y} $pins {
        lassign $::block($name) cell x0 y0
        set cell_width [lindex $::size($cell) 0]
        switch $exit {
            left    { set x_line [on_grid [expr {$x0 - [dict get $lanes $name,left,$net]}]] }
            right   { set x_line [on_grid [expr {$x0 + $cell_width + [dict get $lanes $name,right,$net]}]] }
            default { set x_line $x }
        }
        set y_track [lindex $::track($net) 0]
        lappend lines $x_line [expr {min($y, $y_track)}] [expr {max($y, $y_track)}] $net
    }
    return $lines
}

# pairs of lines of different nets that would touch
proc line_clashes {lines} {
    set clashes {}
    foreach {x1 low1 high1 net1} $lines {
        foreach {x2 low2 high2 net2} $lines {
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.7 && $low1 < $high2 + 0.7 && $low2 < $high1 + 0.7} {
                lappend clashes "$net1 and $net2 near x = $x1"
            }
        }
    }
    return $clashes
}

set row_a_pins [pin_list $row_a_joins]
set row_a_lines [line_list $row_a_pins {}]
set clashes [line_clashes $row_a_lines]
if {[llength $clashes]} { error "row A lines touch: [lindex $clashes 0]" }

# Row B is slid east from the core's west edge to the first place where
# none of its lines touches a line of row A.
place_row_b 0
set row_b_home [pin_list $row_b_joins]
set row_b_lanes [lane_list $row_b_home]
set placed 0
for {set step 0} {$step <= 400 && !$placed} {incr step} {
    set x_row_b [on_grid [expr {$step * 0.25}]]
    place_row_b $x_row_b
    set row_b_pins {}
    foreach {name net exit layer x y} $row_b_home {
        lappend row_b_pins $name $net $exit $layer [on_grid [expr {$x + $x_row_b}]] $y
    }
    set lines [concat $row_a_lines [line_list $row_b_pins $row_b_lanes]]
    if {![llength [line_clashes $lines]]} { set placed 1 }
}
if {!$placed} { error "no place for row B where its lines miss those of row A" }
set pins [concat $row_a_pins $row_b_pins]
set lanes $row_b_lanes

# Each supply's tracks are joined by a metal3 line at each end of the
# channel, moved inward from the end until it clears every pin line.
set channel_east 0.0
foreach {x low high net} $lines {
    set channel_east [expr {max($channel_east, $x + 1.0)}]
}
set ties {}
foreach end {west east} {
    foreach net {vss vdd} {
        set low [lindex [lsort -real $tied($net)] 0]
        set high [lindex [lsort -real $tied($net)] end]
        set placed 0
        for {set step 0} {$step <= 200 && !$placed} {incr step} {
            set x [on_grid [expr {$end eq "west" ? 0.5 + $step * 0.25 : $channel_east - 0.5 - $step * 0.25}]]
            set tie [list $x $low $high $net]
            if {![llength [line_clashes [concat $lines $ties $tie]]]} { set placed 1 }
        }
        if {!$placed} { error "no place for the $net tie at the $end end of the channel" }
        lappend ties {*}$tie
    }
}
set row_b_right [expr {[lindex $block(buffer) 1] + $buffer_width + $right_room}]
set core_width [on_grid [expr {max($row_a_right, $row_b_right)}]]
set core_height [on_grid [expr {$row_b_bottom + max($bias_height, $buffer_height)}]]

# ---- assembly ----------------------------------------------------------------
cell_begin core
foreach name {fvf_p zout fvf_n buffer bias} {
    lassign $block($name) cell x0 y0
    place_cell $cell $name $x0 $y0
}

# Every pin reaches its track on a vertical metal3 line and drops a via onto
# it; a side pin first runs out to its lane on its own layer.
foreach {name net exit layer x y} $pins {
    lassign $block($name) cell x0 y0
    set y_track [lindex $track($net) 0]
    switch $exit {
        left    { set x_line [on_grid [expr {$x0 - [dict get $lanes $name,left,$net]}]] }
        right   { set x_line [on_grid [expr {$x0 + [lindex $size($cell) 0] + [dict get $lanes $name,right,$net]}]] }
        default { set x_line $x }
    }
    if {$x_line != $x} {
        paint_wire $layer $x $y $x_line $y
    }
    if {$layer ne "m3"} { drop_via $x_line $y $layer m3 }
    paint_wire m3 $x_line $y $x_line $y_track
    drop_via $x_line $y_track m3 m4
    lappend reach($net) $x_line
}

# Tracks of core ports run to the core's west edge, where the port sits;
# supply tracks and shields run the whole channel.
set core_ports {iref p n z vout vdd vss}
foreach {name width net} $tracks {
    set y_track [lindex $track($name) 0]
    if {$net in {vss vdd}} {
        paint_wire m4 [expr {$width / 2.0}] $y_track [expr {$channel_east + 0.15 - $width / 2.0}] $y_track $width
        continue
    }
    if {![info exists reach($net)]} { continue }
    set xs [lsort -real $reach($net)]
    set left [expr {$net in $core_ports ? $width / 2.0 : [lindex $xs 0] - 1.0}]
    set right [expr {[lindex $xs end] + 1.0}]
    paint_wire m4 $left $y_track $right $y_track $width
}

# supply ties at both channel ends
foreach {x low high net} $ties {
    paint_wire m3 $x $low $x $high
    foreach y $tied($net) { drop_via $x $y m3 m4 }
}

# ---- core ports ----------------------------------------------------------------
set index 1
foreach net $core_ports {
    if {[info exists reach($net)]} {
        put_port $net m4 [expr {[lindex $track($net) 1] / 2.0}] [lindex $track($net) 0] $index
    }
    incr index
}
puts [format "core: %.2f x %.2f um, row B at x = %.2f" $core_width $core_height $x_row_b]
puts "channel ties: $ties"

select top cell
gds write core.gds
quit -noprompt
