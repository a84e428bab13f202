# -----------------------------------------------------------------------------
# lib.tcl -- placement, wire, via and port procs for the core cells
# -----------------------------------------------------------------------------
# Every coordinate is in um on the 5 nm grid. A device is placed by its centre,
# unrotated, so gates run vertically and fingers step along x.

if {[info exists ::layout_lib]} { return }
set ::layout_lib 1

# ---- layers ------------------------------------------------------------------
# Via sizes are the contact areas that Magic draws (cut plus its border); each
# via gets a square pad on both of its layers that covers the wider enclosure
# and the layer's minimum area.
set ::metals {li m1 m2 m3 m4 m5}
array set ::magic_layer {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
array set ::wire_width  {li 0.17   m1 0.23   m2 0.23   m3 0.30   m4 0.30   m5 1.60}
array set ::via_type    {li mcon   m1 via1   m2 via2   m3 via3   m4 via4}
array set ::via_size    {li 0.17   m1 0.26   m2 0.28   m3 0.32   m4 1.18}
array set ::via_pad     {li 0.29   m1 0.32   m2 0.37   m3 0.38   m4 1.50}
array set ::pad_least   {li 0.29   m1 0.29   m2 0.26   m3 0.49   m4 0.49   m5 1.60}

# ---- geometry of Magic's MOS generator (guard 0) ------------------------------
# Finger pitch is L + 0.29; the gate contact pads sit above and below the
# fingers, further out on a PMOS.
set ::sd_pitch 0.29
array set ::gate_offset {n 0.275 p 0.32}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# ---- cells -------------------------------------------------------------------
proc cell_begin {name} {
    load $name -silent
    units microns
    snap internal
    drc off
    select top cell
    box values 0 0 0 0
}

proc paint_rect {layer x1 y1 x2 y2} {
    set name [expr {[info exists ::magic_layer($layer)] ? $::magic_layer($layer) : $layer}]
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $name
}

# straight segment on one metal, centre line from (x1, y1) to (x2, y2); its
# ends run half a width past the points so that segments meet at corners
proc paint_wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} { set width $::wire_width($layer) }
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire $layer ($x1 $y1)-($x2 $y2) is not straight"
    }
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack at (x, y) from one metal up to another (li m1 m2 m3 m4 m5)
proc drop_via {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "via $from to $to: no such stack"
    }
    for {set i $first} {$i < $last} {incr i} {
        set lower [lindex $::metals $i]
        set upper [lindex $::metals [expr {$i + 1}]]
        foreach layer [list $lower $upper] {
            set pad [expr {max($::via_pad($lower), $::pad_least($layer)) / 2.0}]
            paint_rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        set half [expr {$::via_size($lower) / 2.0}]
        paint_rect $::via_type($lower) [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# port label on a metal over a square of the wire's width centred on (x, y)
proc put_port {name layer x y {index ""}} {
    set half [expr {$::wire_width($layer) / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $::magic_layer($layer)
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
    port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
    port class inout
}

# ---- devices -----------------------------------------------------------------
# place_device NAME MODEL X Y key value ...
#   MOS:       W (total, as in the schematic), L, nf
#   resistor:  L (generator length)
# Further keys go to the generator unchanged. MODEL is the kit name without
# its sky130_fd_pr__ prefix, e.g. nfet_01v8, pfet_01v8, res_high_po_1p41.
proc place_device {name model x y args} {
    array set given $args
    set generator [list]
    set info [dict create model $model x [on_grid $x] y [on_grid $y]]
    if {[regexp {^([np])fet} $model -> type]} {
        set nf [expr {[info exists given(nf)] ? $given(nf) : 1}]
        set finger [on_grid [expr {double($given(W)) / $nf}]]
        lappend generator w $finger l $given(L) nf $nf guard 0
        dict set info kind mos
        dict set info type $type
        dict set info w $finger
        dict set info l $given(L)
        dict set info nf $nf
        array unset given W
        array unset given L
        array unset given nf
    } elseif {[string match res_* $model]} {
        lappend generator l $given(L) guard 0
        dict set info kind res
        array unset given L
    } else {
        dict set info kind other
    }
    foreach {key value} [array get given] { lappend generator $key $value }

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$generator
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [on_grid [expr {$y - ($y1 + $y2) / 2.0}]]
    move to [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]]
    select clear
    dict set info box [list [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]] \
        [on_grid [expr {$x2 + $dx}]] [on_grid [expr {$y2 + $dy}]]]
    set ::device_info($name) $info
    return [dict get $info box]
}

# width and height that place_device will give a device, before it is drawn
proc device_extent {model args} {
    array set given $args
    if {[regexp {^([np])fet} $model -> type]} {
        set nf [expr {[info exists given(nf)] ? $given(nf) : 1}]
        set finger [expr {double($given(W)) / $nf}]
        set width [expr {$nf * ($given(L) + $::sd_pitch) + $::sd_pitch}]
        if {$type eq "p"} {
            return [list [on_grid [expr {$width + 0.36}]] [on_grid [expr {$finger + 1.0}]]]
        }
        return [list [on_grid $width] [on_grid [expr {$finger + 0.88}]]]
    }
    if {[regexp {^res_high_po_(\d)p(\d\d)$} $model -> units hundredths]} {
        return [list $units.$hundredths [on_grid [expr {$given(L) + 4.16}]]]
    }
    error "no extent known for $model"
}

proc device_box {name} {
    return [dict get $::device_info($name) box]
}

# x of source/drain strip k (0 .. nf, left to right)
proc sd_x {name k} {
    set info $::device_info($name)
    set pitch [expr {[dict get $info l] + $::sd_pitch}]
    return [on_grid [expr {[dict get $info x] + ($k - [dict get $info nf] / 2.0) * $pitch}]]
}

# y of the gate contact pads above (top) or below (bottom) the fingers
proc gate_y {name side} {
    set info $::device_info($name)
    set offset [expr {[dict get $info w] / 2.0 + $::gate_offset([dict get $info type])}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [on_grid [expr {[dict get $info y] + $sign * $offset}]]
}

# lowest and highest y of the source/drain strips
proc sd_span {name} {
    set info $::device_info($name)
    set half [expr {[dict get $info w] / 2.0}]
    return [list [on_grid [expr {[dict get $info y] - $half}]] [on_grid [expr {[dict get $info y] + $half}]]]
}

# metal1 bar joining every gate pad on one side; returns its y
proc gate_strap {name side} {
    set y [gate_y $name $side]
    set nf [dict get $::device_info($name) nf]
    paint_wire m1 [expr {[sd_x $name 0] + 0.165}] $y [expr {[sd_x $name $nf] - 0.165}] $y
    return $y
}

# via from a gate strap up to `layer` at x; it sits 0.045 um outward so that
# its wider pad keeps metal1 spacing to the source/drain strips
proc gate_via {name side x {layer m3}} {
    set y [expr {[gate_y $name $side] + ($side eq "top" ? 0.045 : -0.045)}]
    drop_via $x $y m1 $layer
    return [on_grid $y]
}

# tap strip along x (p+ on the substrate, n+ in an n-well) with local
# interconnect on top, 0.41 um tall and centred on y
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    paint_rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    paint_rect li $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    paint_rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# via from each chosen strip (even: 0 2 4 ..., odd: 1 3 ...) up to a bar on
# `layer` at height y, which spans the strips; returns the bar's x extent
proc sd_strap {name parity y {layer m2}} {
    set nf [dict get $::device_info($name) nf]
    set strips {}
    for {set k [expr {$parity eq "even" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend strips [sd_x $name $k]
    }
    foreach x $strips { drop_via $x $y m1 $layer }
    set left [lindex $strips 0]
    set right [lindex $strips end]
    if {$left != $right} { paint_wire $layer $left $y $right $y }
    return [list $left $right]
}

# centre of a straight resistor's metal1 contact at its top or bottom end
proc res_end {name side} {
    lassign [device_box $name] x1 y1 x2 y2
    set x [on_grid [expr {($x1 + $x2) / 2.0}]]
    if {$side eq "top"} {
        return [list $x [on_grid [expr {$y2 - 1.08}]]]
    }
    return [list $x [on_grid [expr {$y1 + 1.08}]]]
}

# ---- taps and rings ----------------------------------------------------------
# tap ring of outer box (x1 y1 x2 y2), 0.41 um wide: p+ (ptap) on the
# substrate or a p-well, n+ (ntap) in an n-well that the caller draws; local
# interconnect and metal1 run on top of the whole ring
proc tap_ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set width 0.41
    set inset 0.12
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        paint_rect $diff $a $b $c $d
        paint_rect li $a $b $c $d
        paint_rect m1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        set cut [list [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]]
        paint_rect $contact {*}$cut
        paint_rect mcon {*}$cut
    }
}

# ---- hierarchy ---------------------------------------------------------------
# instance of CELL named INSTANCE with the cell's origin at (x, y)
proc place_cell {cell instance x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
    identify $instance
    select clear
}

# layer and centre of port NAME of CELL, in the cell's own coordinates
proc pin_of {cell name} {
    load $cell -silent
    select top cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select area label
    set found [setlabel text]
    if {[lsearch -exact $found $name] < 0} {
        error "cell $cell has no port label $name"
    }
    set layer [lindex [setlabel layer] [lsearch -exact $found $name]]
    select clear
    foreach {short long} [array get ::magic_layer] {
        if {$long eq $layer} { set layer $short }
    }
    return [list $layer [on_grid [expr {($x1 + $x2) / 2.0}]] [on_grid [expr {($y1 + $y2) / 2.0}]]]
}

# upper right corner of a drawn cell, in its own coordinates
proc cell_extent {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [on_grid $x2] [on_grid $y2]]
}

# ---- checks ------------------------------------------------------------------
# Magic's DRC error count for the edit cell, while drawing. Call it only after
# the GDS is written, because Magic extracts no resistors in the same session
# once it has run.
proc drc_count {} {
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

# ---- finger helpers ------------------------------------------------------------

# tap bar with metal1 on top, for rails and wells
proc tap_bar {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    paint_rect $diff $x1 $y1 $x2 $y2
    paint_rect li $x1 $y1 $x2 $y2
    paint_rect m1 $x1 $y1 $x2 $y2
    set cut [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    paint_rect $contact {*}$cut
    paint_rect mcon {*}$cut
}

# centre of gate finger i, between strips i and i + 1
proc finger_x {name i} {
    set pitch [expr {[dict get $::device_info($name) l] + $::sd_pitch}]
    return [on_grid [expr {[sd_x $name $i] + $pitch / 2.0}]]
}

# metal1 from the gate pad of finger i to its neighbouring strip k
proc gate_tie {name i side k} {
    set half [expr {[dict get $::device_info($name) l] / 2.0 - 0.02}]
    set x [sd_x $name $k]
    set pad [finger_x $name $i]
    if {$k == $i} {
        set x1 [expr {$x - 0.115}]
        set x2 [expr {$pad - $half + 0.1}]
    } else {
        set x1 [expr {$pad + $half - 0.1}]
        set x2 [expr {$x + 0.115}]
    }
    lassign [sd_span $name] low high
    set y [gate_y $name $side]
    if {$side eq "top"} {
        paint_rect m1 $x1 [expr {$high - 0.1}] $x2 [expr {$y + 0.115}]
    } else {
        paint_rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$low + 0.1}]
    }
}

# ---- isolated p-well -----------------------------------------------------------

# Half sizes around a device of w by h: its p tap ring, the p-well, the deep
# n-well 1.05 inside the n-well ring, and that ring, which reaches 0.45 outside.
proc isolated_pwell_sizes {w h ring_w} {
    set tap_hx [expr {$w / 2.0 + 0.6 + $ring_w}]
    set tap_hy [expr {$h / 2.0 + 0.6 + $ring_w}]
    set pw_hx [expr {$tap_hx + 0.5}]
    set pw_hy [expr {$tap_hy + 0.5}]
    set dn_hx [expr {$pw_hx + 1.05}]
    set dn_hy [expr {$pw_hy + 1.05}]
    return [list $tap_hx $tap_hy $pw_hx $pw_hy $dn_hx $dn_hy \
        [expr {$dn_hx + 0.45}] [expr {$dn_hy + 0.45}]]
}

# A p-well of half sizes pw_hx, pw_hy around (x, y) inside its deep n-well, the
# n-well ring and its tap, and a p tap ring inside. Magic extracts no junction
# between the p-well and the deep n-well, so its size is printed for the
# netlist that carries it. Returns the half sizes of the n tap ring.
proc isolated_pwell {label x y pw_hx pw_hy dn_hx dn_hy nr_hx nr_hy tap_hx tap_hy ring_w} {
    set pw [list [expr {$x - $pw_hx}] [expr {$y - $pw_hy}] [expr {$x + $pw_hx}] [expr {$y + $pw_hy}]]
    paint_rect dnwell [expr {$x - $dn_hx}] [expr {$y - $dn_hy}] [expr {$x + $dn_hx}] [expr {$y + $dn_hy}]
    foreach {a b c d} [list \
        [expr {$x - $nr_hx}] [expr {$y - $nr_hy}] [expr {$x + $nr_hx}] [lindex $pw 1] \
        [expr {$x - $nr_hx}] [lindex $pw 3] [expr {$x + $nr_hx}] [expr {$y + $nr_hy}] \
        [expr {$x - $nr_hx}] [lindex $pw 1] [lindex $pw 0] [lindex $pw 3] \
        [lindex $pw 2] [lindex $pw 1] [expr {$x + $nr_hx}] [lindex $pw 3]] {
        paint_rect nwell $a $b $c $d
    }
    set ntap_hx [expr {($nr_hx + $pw_hx) / 2.0 + $ring_w / 2.0}]
    set ntap_hy [expr {($nr_hy + $pw_hy) / 2.0 + $ring_w / 2.0}]
    tap_ring ntap [expr {$x - $ntap_hx}] [expr {$y - $ntap_hy}] [expr {$x + $ntap_hx}] [expr {$y + $ntap_hy}]
    tap_ring ptap [expr {$x - $tap_hx}] [expr {$y - $tap_hy}] [expr {$x + $tap_hx}] [expr {$y + $tap_hy}]
    puts [format "%s p-well: area %.2f um2, perimeter %.2f um" $label \
        [expr {4 * $pw_hx * $pw_hy}] [expr {4 * ($pw_hx + $pw_hy)}]]
    return [list $ntap_hx $ntap_hy]
}
