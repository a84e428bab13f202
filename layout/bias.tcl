# -----------------------------------------------------------------------------
# bias.tcl -- bias cell: mirrors, replicas, filters and decoupling
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# ---- devices -----------------------------------------------------------------
# W is the total width, as in the schematic; DN and DP are dummies on the
# supply at the ends of the mirror rows.
#        name   model        W      L    nf
set bias_devices {
    DN1    nfet_01v8     8      8     1
    MN1    nfet_01v8     8      8     1
    MN2    nfet_01v8     8      8     1
    MNFS   nfet_01v8     8      8     1
    MN0A   nfet_01v8     8      8     1
    MN0B   nfet_01v8     8      8     1
    MN6    nfet_01v8     8      8     1
    MN8    nfet_01v8     8      8     1
    DN2    nfet_01v8     8      8     1
    MN3    nfet_01v8     8      8     1
    MN9    nfet_01v8     1      2     1
    MN5    nfet_01v8    20      6     2
    MNF    nfet_01v8     4      1     1
    MN4B   nfet_01v8     4      2     1
    MN4    nfet_01v8     8      0.5   1
    CNS    nfet_01v8    10     10     1
    CNBB   nfet_01v8    10     10     1
    CVN    nfet_01v8    20     10     1
    CVZ    nfet_01v8    20     10     2
    CNB    nfet_01v8    10     10     1
    CVB    nfet_01v8    70     20     4
    MP2    pfet_01v8     8      3     1
    DP1    pfet_01v8     8      2     1
    MP3    pfet_01v8    16      2     2
    MP5    pfet_01v8    16      2     2
    MP1    pfet_01v8    16      2     2
    MP9    pfet_01v8    16      2     2
    MP4    pfet_01v8    32      4     4
    DP2    pfet_01v8     8      4     1
    MP6    pfet_01v8    24      2     3
    MP8    pfet_01v8     4      2     1
    CPB    pfet_01v8    20     10     2
    CPA    pfet_01v8    40     10     4
    CPA2   pfet_01v8    40     10     4
    CPC    pfet_01v8    10     10     1
    CPBB   pfet_01v8    10     10     1
}

# Rows are bottom-aligned and filled west to east; a number adds space and
# iso is the isolated p-well of MN4. CVZ sits east of the resistor bank, on
# a tap bar of its own.
#        row   bottom    left    gap     devices
set bias_rows {
    n1      2.000    2.000   1.300   {MN4B MN3 MN9 MN5 MNF 1.5 DN1 MN1 MN2 MNFS MN0A MN0B MN6 MN8 DN2}
    n2     15.200    2.000   1.300   {CNS CNBB CVN CNB CVB iso}
    n3     64.000  117.000   1.300   {CVZ}
    p2     82.600    2.000   1.300   {CPB CPA CPC CPBB CPA2}
    p1     95.000    2.000   1.300   {MP2 DP1 MP3 MP5 MP1 MP9 MP4 DP2 MP6 MP8}
}

# ---- resistor bank -----------------------------------------------------------
# Each array is a row of equal strips in series, joined at alternate ends;
# both free ends sit on the aligned side, except RDP's second end. RA is one
# strip a unit and RN3 fourteen strips, as the fvf_in resistors that they
# copy, because every strip adds a contact head in the extracted netlist.
#        array  model               strips  length   aligned  holds
set bias_arrays {
    rn3    res_high_po_1p41     14     37.265   bottom   RN3
    ra     res_high_po_1p41      6     33.840   top      {RA1 .. RA6}
    rp6    res_high_po_1p41      2     14.595   top      RP6
    rx     res_high_po_1p41      4     25.380   bottom   RX
    rfb    res_high_po_0p35     16     33.625   bottom   {RFB1 .. RFB4}
    rfa    res_high_po_0p35     16     33.625   bottom   {RFA1 .. RFA4}
    rdp    res_high_po_0p69      5     28.000   top      RDP
    rdn    res_high_po_0p69      8     26.875   bottom   RDN
    rn5    res_high_po_1p41      6     29.845   bottom   RN5
}
set bias_bank_left   2.500
set bias_bank_gap    1.000
set bias_bank_bottom 38.100
set bias_bank_top    79.525

# strip width and pitch that the generator draws for nx strips
#                    model               width  pitch
array set bias_strip {res_high_po_0p35   0.35   res_high_po_0p69   0.69   res_high_po_1p41   1.41}
array set bias_pitch {res_high_po_0p35   0.83   res_high_po_0p69   1.17   res_high_po_1p41   1.89}

#        array  strip  side     net
set bias_ends {
    rn3     0      bottom   vss
    rn3    13      bottom   ss3
    rx      0      bottom   vss
    rx      3      bottom   vx
    rfb     0      bottom   vb_r
    rfb    15      bottom   vb
    rfa     0      bottom   pa_r
    rfa    15      bottom   pa
    ra      0      top      vdd
    ra      5      top      ra6
    rp6     0      top      vdd
    rp6     1      top      sf6
    rdp     0      top      pr
    rdp     4      bottom   vcp
    rdn     0      bottom   vcn
    rdn     0      top      vcz
    rdn     7      bottom   br
    rn5     0      bottom   s5
    rn5     5      bottom   vss
}

# ---- channel -----------------------------------------------------------------
# Metal2 tracks over the resistor bank join the metal3 lines of each net.
#        net     y
set bias_tracks {
    vx      40.200
    vpt     41.200
    ss3     42.200
    s5      43.200
    br      44.200
    iref    45.200
    vdd     46.200
    pb      47.200
    qa      48.200
    pa_r    49.200
    pa      50.200
    ns      51.200
    vb_r    52.200
    vb      53.200
    vcn     54.200
    vcp     55.200
    pbb     56.200
    nbb     57.200
    ra6     58.200
    sf6     59.200
    pr      60.200
    vcz     61.200
}

# ---- outline -----------------------------------------------------------------
set bias_width     141.000
set bias_height    106.400
set bias_bar_n      14.000
set bias_bar_bank   37.100
set bias_nwell     {1.000 81.000 135.500 105.210}
set bias_bar_vcz    62.900

# bottom-edge pins in port order
set bias_pins {iref pb pa ns vb vcn vcz vcp nbb pbb vdd vss}

# metal3 lines off the device terminals: the mirror gate line to its track,
# the n-well ring to the vdd track, and the vss pin on the rail
#        net     x
set bias_lines {
    iref    84.000
    vdd     91.000
    vss    132.000
}


# ---- drawn-shape record --------------------------------------------------------
# Every metal2 and metal3 shape drawn here is kept with its net, so that two
# nets that come too close stop the script instead of reaching LVS.
array set bias_space {m2 0.14 m3 0.30}
set bias_shapes {}

proc bias_keep {net layer x1 y1 x2 y2} {
    if {$layer ni {m2 m3}} { return }
    lappend ::bias_shapes [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc bias_wire {net layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} { set width $::wire_width($layer) }
    paint_wire $layer $x1 $y1 $x2 $y2 $width
    set half [expr {$width / 2.0}]
    bias_keep $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc bias_via {net x y from to} {
    drop_via $x $y $from $to
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    for {set i $first} {$i < $last} {incr i} {
        set lower [lindex $::metals $i]
        set upper [lindex $::metals [expr {$i + 1}]]
        foreach layer [list $lower $upper] {
            set pad [expr {max($::via_pad($lower), $::pad_least($layer)) / 2.0}]
            bias_keep $net $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

proc bias_rect {net layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    bias_keep $net $layer $x1 $y1 $x2 $y2
}

proc bias_check {} {
    set shapes $::bias_shapes
    set count [llength $shapes]
    set clashes 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer ax1 ay1 ax2 ay2
        set space $::bias_space($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other layer2 bx1 by1 bx2 by2
            if {$layer ne $layer2 || $net eq $other} { continue }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < $space - 1e-6 && $dy < $space - 1e-6} {
                puts "bias: $net and $other too close on $layer near ([format %.3f $ax1] [format %.3f $ay1])"
                incr clashes
            }
        }
    }
    if {$clashes} { error "bias: $clashes metal clashes" }
}

# ---- local procs -------------------------------------------------------------
proc bias_size {name} {
    foreach {device model w l nf} $::bias_devices {
        if {$device eq $name} { return [list $model $w $l $nf] }
    }
    error "bias: no device $name"
}

# Magic names a generated cell by a short hash of its parameters, and two
# different devices can get the same name; the second then draws over the
# first cell. A device whose name is taken by other parameters is asked for
# with its length written out longer (2, 2.0, 2.00), which draws the same.
proc bias_place {name model x y args} {
    array set given $args
    set length $given(L)
    if {![string match *.* $length]} { append length . }
    for {set digits 0} {$digits < 4} {incr digits} {
        set trial $given(L)
        if {$digits > 0} { set trial $length[string repeat 0 $digits] }
        if {[regexp {^[np]fet} $model]} {
            set nf $given(nf)
            set asked [list w [on_grid [expr {double($given(W)) / $nf}]] l $trial nf $nf guard 0]
        } else {
            set asked [list l $trial guard 0 nx $given(nx)]
        }
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] $asked]
        set cell sky130_fd_pr__${model}_[magic::get_gencell_hash $parameters]
        if {[cellname list exists $cell] eq "0"} { break }
        set held [cellname list property $cell parameters]
        set same 1
        dict for {key value} $parameters {
            if {![dict exists $held $key] || [dict get $held $key] ne $value} { set same 0 }
        }
        if {$same} { break }
        if {$digits == 3} { error "bias: no free cell name for $name" }
    }
    set given(L) $trial
    return [place_device $name $model $x $y {*}[array get given]]
}

proc bias_extent {name} {
    lassign [bias_size $name] model w l nf
    return [device_extent $model W $w L $l nf $nf]
}

# centre x of gate finger i
proc bias_yc {name} {
    return [dict get $::device_info($name) y]
}


# every strip and the gate pads on one side joined on metal1 (a dummy)
proc bias_dummy_tie {name side} {
    lassign [sd_span $name] low high
    set nf [dict get $::device_info($name) nf]
    set y [gate_y $name $side]
    set from [expr {$side eq "top" ? $high - 0.1 : $low + 0.1}]
    paint_rect m1 [expr {[sd_x $name 0] - 0.115}] $from [expr {[sd_x $name $nf] + 0.115}] \
        [expr {$y + ($side eq "top" ? 0.115 : -0.115)}]
}


# strip k to a supply on metal2: a via at y on the strip, a metal2 line to
# y_to, and a via down to metal1 there unless the end lands on a metal2 rail
proc bias_supply {net name k y y_to {land m1}} {
    set x [sd_x $name $k]
    bias_via $net $x $y m1 m2
    bias_wire $net m2 $x $y $x $y_to
    if {$land eq "m1"} { bias_via $net $x $y_to m1 m2 }
}

# metal3 line from (x, y) to the net's track, with the via onto the track
proc bias_rise {net x y} {
    set y_track $::bias_track($net)
    bias_wire $net m3 $x $y $x $y_track
    bias_via $net $x $y_track m2 m3
    lappend ::bias_reach($net) $x
}

# via stack from metal1 at (x, y), then the line to the track
proc bias_terminal {net x y} {
    bias_via $net $x $y m1 m3
    bias_rise $net $x $y
}

proc bias_strip_x {array k} {
    lassign [device_box $array] x1 y1 x2 y2
    set model [dict get $::device_info($array) model]
    return [on_grid [expr {$x1 + $::bias_strip($model) / 2.0 + $k * $::bias_pitch($model)}]]
}

proc bias_head_y {array side} {
    lassign [device_box $array] x1 y1 x2 y2
    return [on_grid [expr {$side eq "top" ? $y2 - 1.08 : $y1 + 1.08}]]
}

# ---- drawing -----------------------------------------------------------------
proc bias_draw {} {
    global bias_rows bias_arrays bias_ends bias_tracks bias_pitch bias_strip
    global bias_width bias_height bias_bar_n bias_bar_bank bias_bar_vcz bias_nwell
    global bias_bank_left bias_bank_gap bias_bank_bottom bias_bank_top
    global bias_track bias_reach bias_pins bias_lines

    set ::bias_shapes {}
    array unset bias_reach
    array unset bias_track
    foreach {net y} $bias_tracks { set bias_track($net) $y }
    array set line $bias_lines

    cell_begin bias

    # ---- placement -------------------------------------------------------------
    foreach {row bottom left gap names} $bias_rows {
        set x $left
        foreach name $names {
            if {[string is double -strict $name]} {
                set x [expr {$x + $name}]
                continue
            }
            if {$name eq "iso"} {
                set iso_left $x
                set iso_bottom $bottom
                set x [expr {$x + 7.1 + $gap}]
                continue
            }
            lassign [bias_size $name] model w l nf
            lassign [bias_extent $name] width height
            bias_place $name $model [expr {$x + $width / 2.0}] [expr {$bottom + $height / 2.0}] \
                W $w L $l nf $nf
            set x [expr {$x + $width + $gap}]
        }
    }

    set x $bias_bank_left
    foreach {array model strips length aligned holds} $bias_arrays {
        lassign [device_extent $model L $length] unit tall
        set span [expr {$bias_strip($model) + ($strips - 1) * $bias_pitch($model)}]
        set y [expr {$aligned eq "bottom" ? $bias_bank_bottom + $tall / 2.0 : $bias_bank_top - $tall / 2.0}]
        bias_place $array $model [expr {$x + $span / 2.0}] $y L $length nx $strips
        set x [expr {$x + $span + $bias_bank_gap}]
    }

    # MN4 in its own p-well: tap ring, p-well, deep n-well 1.05 inside its
    # n-well ring, which reaches 0.45 outside
    lassign [bias_extent MN4] m4_w m4_h
    set ring_w 0.41
    lassign [isolated_pwell_sizes $m4_w $m4_h $ring_w] tap_half_x tap_half_y pw_half_x pw_half_y \
        dn_half_x dn_half_y nr_half_x nr_half_y
    set x_m4 [on_grid [expr {$iso_left + $nr_half_x}]]
    set y_m4 [on_grid [expr {$iso_bottom + $nr_half_y}]]
    lassign [bias_size MN4] model w l nf
    bias_place MN4 $model $x_m4 $y_m4 W $w L $l nf $nf

    # ---- ring, bars and rails --------------------------------------------------
    set width $bias_width
    set height $bias_height
    tap_ring ptap 0 0 $width $height
    foreach y [list $bias_bar_n $bias_bar_bank] {
        tap_bar ptap 0.41 [expr {$y - 0.205}] [expr {$width - 0.41}] [expr {$y + 0.205}]
    }
    tap_bar ptap 115.000 [expr {$bias_bar_vcz - 0.205}] [expr {$width - 0.41}] [expr {$bias_bar_vcz + 0.205}]

    # vss along the bottom on metal1 and metal2
    set vss_rail 0.400
    paint_rect m1 0 0 $width 0.800
    bias_rect vss m2 0 0 $width 0.800
    for {set x 1.5} {$x < $width - 1.0} {set x [expr {$x + 3.0}]} {
        drop_via $x $vss_rail m1 m2
    }

    # n-well of the PMOS rows, its tap ring, and vdd along the top on metal2
    lassign $bias_nwell nw_x1 nw_y1 nw_x2 nw_y2
    paint_rect nwell $nw_x1 $nw_y1 $nw_x2 $nw_y2
    tap_ring ntap [expr {$nw_x1 + 0.2}] [expr {$nw_y1 + 0.2}] [expr {$nw_x2 - 0.2}] [expr {$nw_y2 - 0.2}]
    set ntap_top [expr {$nw_y2 - 0.2 - $ring_w / 2.0}]
    set ntap_bottom [expr {$nw_y1 + 0.2 + $ring_w / 2.0}]
    bias_rect vdd m2 0 [expr {$ntap_top - 0.205}] $width $height
    for {set x [expr {$nw_x1 + 1.5}]} {$x < $nw_x2 - 1.0} {set x [expr {$x + 3.0}]} {
        bias_via vdd $x $ntap_top m1 m2
    }

    # ---- isolated p-well of MN4 ---------------------------------------------------
    lassign [isolated_pwell bias $x_m4 $y_m4 $pw_half_x $pw_half_y $dn_half_x $dn_half_y \
        $nr_half_x $nr_half_y $tap_half_x $tap_half_y $ring_w] ntap_half_x ntap_half_y

    # ---- NMOS mirror row ---------------------------------------------------------
    set y_gate [gate_y MN1 top]
    paint_wire m1 [expr {[sd_x MN1 0] + 0.165}] $y_gate [expr {[sd_x MN8 1] - 0.165}] $y_gate
    foreach name {DN1 DN2} {
        bias_dummy_tie $name top
        foreach k {0 1} { bias_supply vss $name $k [expr {[bias_yc $name] - 2.5}] $vss_rail m2 }
    }

    # reference diodes
    foreach name {MN0A MN0B} {
        set x [sd_x $name 1]
        paint_rect m1 [expr {$x - 0.115}] [expr {[lindex [sd_span $name] 1] - 0.1}] \
            [expr {$x + 0.115}] [expr {$y_gate + 0.115}]
    }

    # mirror outputs up to their tracks; the drain strip of each is the one
    # that clears the resistor ends above it
    #        name   net    drain  source
    set outputs {
        MN1    pb     1      0
        MN2    qa     0      1
        MNFS   pa_r   1      0
        MN6    vcp    1      0
        MN8    pbb    0      1
    }
    foreach {name net drain source} $outputs {
        bias_terminal $net [sd_x $name $drain] [bias_yc $name]
        set pin_from($net) [list [sd_x $name $drain] [bias_yc $name]]
        bias_supply vss $name $source [expr {[bias_yc $name] - 2.5}] $vss_rail m2
    }
    foreach name {MN0A MN0B} {
        bias_supply vss $name 0 [expr {[bias_yc $name] - 2.5}] $vss_rail m2
    }

    # ---- other NMOS ----------------------------------------------------------------
    # MN3: ns diode over ss3
    gate_tie MN3 0 top 1
    bias_terminal ns [sd_x MN3 1] [bias_yc MN3]
    set pin_from(ns) [list [sd_x MN3 1] [bias_yc MN3]]
    bias_terminal ss3 [sd_x MN3 0] [bias_yc MN3]

    # MN9: nbb diode on vss
    gate_tie MN9 0 top 1
    bias_supply vss MN9 0 [bias_yc MN9] $vss_rail m2
    bias_terminal nbb [sd_x MN9 1] [bias_yc MN9]
    set pin_from(nbb) [list [sd_x MN9 1] [bias_yc MN9]]

    # MN5: br diode over s5
    set y [gate_strap MN5 top]
    paint_rect m1 [expr {[sd_x MN5 1] - 0.115}] [expr {[lindex [sd_span MN5] 1] - 0.1}] \
        [expr {[sd_x MN5 1] + 0.115}] [expr {$y + 0.115}]
    set y_s5 [on_grid [expr {[bias_yc MN5] - 3.0}]]
    foreach k {0 2} { bias_via s5 [sd_x MN5 $k] $y_s5 m1 m2 }
    bias_wire s5 m2 [sd_x MN5 0] $y_s5 [sd_x MN5 2] $y_s5
    bias_via s5 [sd_x MN5 2] $y_s5 m2 m3
    bias_rise s5 [sd_x MN5 2] $y_s5
    bias_terminal br [sd_x MN5 1] [expr {[bias_yc MN5] + 1.0}]

    # MNF: vdd drain, qa gate, pa_r source
    bias_terminal pa_r [sd_x MNF 0] [bias_yc MNF]
    bias_terminal vdd [sd_x MNF 1] [bias_yc MNF]
    set pin_from(vdd) [list [sd_x MNF 1] [bias_yc MNF]]
    set y [gate_via MNF bottom [finger_x MNF 0] m2]
    set x_qa [on_grid [expr {[sd_x MNF 1] + 1.0}]]
    bias_wire qa m2 [finger_x MNF 0] $y $x_qa $y
    bias_via qa $x_qa $y m2 m3
    bias_rise qa $x_qa $y

    # MN4B: vpt diode over vx
    gate_tie MN4B 0 top 1
    bias_terminal vpt [sd_x MN4B 1] [bias_yc MN4B]
    bias_terminal vx [sd_x MN4B 0] [bias_yc MN4B]

    # MN4: vb_r diode with its source on the well's tap ring (vpt); the
    # deep n-well's ring takes vb_r from the same line
    gate_tie MN4 0 top 1
    set y [on_grid [expr {$y_m4 - 2.0}]]
    paint_rect m1 [expr {$x_m4 - $tap_half_x + 0.2}] [expr {$y - 0.115}] [expr {[sd_x MN4 0] + 0.115}] [expr {$y + 0.115}]
    set iso_ntap_top [expr {$y_m4 + $ntap_half_y - $ring_w / 2.0}]
    bias_via vb_r [sd_x MN4 1] $iso_ntap_top m1 m3
    bias_terminal vb_r [sd_x MN4 1] [expr {$y_m4 + 1.0}]
    set x_vpt [on_grid [expr {$x_m4 + $tap_half_x - $ring_w / 2.0}]]
    bias_terminal vpt $x_vpt [expr {$y_m4 + 2.0}]

    # ---- NMOS capacitors ---------------------------------------------------------
    #        name   net    x of the gate line
    set n_caps {
        CNS    ns     9.000
        CNBB   nbb    21.500
        CVN    vcn    29.200
        CNB    iref   42.000
        CVB    vb     60.000
    }
    foreach name {CNS CNBB CVN CNB CVB} {
        set nf [dict get $::device_info($name) nf]
        for {set k 0} {$k <= $nf} {incr k} {
            bias_supply vss $name $k [expr {[bias_yc $name] - 2.0}] $bias_bar_n
        }
        gate_strap $name bottom
    }
    foreach {name net x} $n_caps {
        set y [gate_via $name bottom $x]
        bias_rise $net $x $y
        if {![info exists pin_from($net)]} { set pin_from($net) [list $x $y] }
    }

    # CVZ on its own bar, gate line down to the vcz track and on to its pin
    set nf [dict get $::device_info(CVZ) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        bias_supply vss CVZ $k [expr {[bias_yc CVZ] - 2.0}] $bias_bar_vcz
    }
    gate_strap CVZ bottom
    set x [finger_x CVZ 0]
    set y [gate_via CVZ bottom $x]
    bias_rise vcz $x $y
    set pin_from(vcz) [list $x $y]

    # mirror gate line up to the iref track
    bias_terminal iref $line(iref) [expr {$y_gate + 0.045}]

    # ---- PMOS mirror row ---------------------------------------------------------
    set y_pgate [gate_y MP3 bottom]
    paint_wire m1 [expr {[sd_x MP3 0] + 0.165}] $y_pgate [expr {[sd_x MP4 4] - 0.165}] $y_pgate
    foreach name {MP3 MP5 MP1 MP9 MP4} {
        set nf [dict get $::device_info($name) nf]
        for {set k 0} {$k <= $nf} {incr k 2} {
            bias_supply vdd $name $k [expr {[bias_yc $name] + 2.5}] $ntap_top m2
        }
    }
    foreach name {DP1 DP2} {
        bias_dummy_tie $name top
        foreach k {0 1} { bias_supply vdd $name $k [expr {[bias_yc $name] + 2.5}] $ntap_top m2 }
    }
    foreach {name net} {MP3 ns MP5 vcn MP1 pb MP9 nbb} {
        bias_terminal $net [sd_x $name 1] [expr {[bias_yc $name] - 1.0}]
    }
    bias_via pb [sd_x MP1 1] [expr {$y_pgate - 0.045}] m1 m3

    # MP4: drains joined on metal2
    set y [on_grid [expr {[bias_yc MP4] - 1.5}]]
    sd_strap MP4 odd $y
    bias_keep vb_r m2 [expr {[sd_x MP4 1] - 0.2}] [expr {$y - 0.2}] [expr {[sd_x MP4 3] + 0.2}] [expr {$y + 0.2}]
    bias_via vb_r [sd_x MP4 3] $y m2 m3
    bias_rise vb_r [sd_x MP4 3] $y

    # ---- other PMOS ----------------------------------------------------------------
    # MP2: ra6 source, qa drain, pa_r gate
    bias_terminal ra6 [sd_x MP2 0] [bias_yc MP2]
    bias_terminal qa [sd_x MP2 1] [bias_yc MP2]
    set y [gate_via MP2 bottom [finger_x MP2 0]]
    bias_rise pa_r [finger_x MP2 0] $y

    # MP6: pr diode over sf6
    set y_sf6 [on_grid [expr {[bias_yc MP6] + 2.5}]]
    set y_pr [on_grid [expr {[bias_yc MP6] - 1.5}]]
    sd_strap MP6 even $y_sf6
    sd_strap MP6 odd $y_pr
    bias_keep sf6 m2 [expr {[sd_x MP6 0] - 0.2}] [expr {$y_sf6 - 0.2}] [expr {[sd_x MP6 2] + 0.2}] [expr {$y_sf6 + 0.2}]
    bias_keep pr m2 [expr {[sd_x MP6 1] - 0.2}] [expr {$y_pr - 0.2}] [expr {[sd_x MP6 3] + 0.2}] [expr {$y_pr + 0.2}]
    set y [gate_strap MP6 bottom]
    paint_wire m1 [sd_x MP6 2] $y [sd_x MP6 3] $y
    bias_via pr [sd_x MP6 3] [expr {$y - 0.045}] m1 m3
    bias_via sf6 [sd_x MP6 0] $y_sf6 m2 m3
    bias_rise sf6 [sd_x MP6 0] $y_sf6
    bias_via pr [sd_x MP6 3] $y_pr m2 m3
    bias_rise pr [sd_x MP6 3] $y_pr

    # MP8: pbb diode on vdd
    gate_tie MP8 0 bottom 1
    bias_supply vdd MP8 0 [expr {[bias_yc MP8] + 1.0}] $ntap_top m2
    bias_terminal pbb [sd_x MP8 1] [bias_yc MP8]

    # ---- PMOS capacitors ---------------------------------------------------------
    #        name   net    x of the gate line
    set p_caps {
        CPB    pb     11.500
        CPA    pa     38.000
        CPC    vcp    77.500
        CPBB   pbb    85.000
        CPA2   pa    112.000
    }
    foreach {name net x} $p_caps {
        set nf [dict get $::device_info($name) nf]
        for {set k 0} {$k <= $nf} {incr k} {
            bias_supply vdd $name $k [expr {[bias_yc $name] - 2.5}] $ntap_bottom
        }
        gate_strap $name bottom
        set y [gate_via $name bottom $x]
        bias_rise $net $x $y
    }

    # ---- resistor bank -----------------------------------------------------------
    # jumpers at alternate ends
    foreach {array model strips length aligned holds} $bias_arrays {
        set first $aligned
        set other [expr {$first eq "top" ? "bottom" : "top"}]
        set half [expr {$model eq "res_high_po_0p35" ? 0.125 : 0.2}]
        for {set k 0} {$k < $strips - 1} {incr k} {
            set side [expr {$k % 2 ? $first : $other}]
            set y [bias_head_y $array $side]
            paint_rect m1 [expr {[bias_strip_x $array $k] - $half}] [expr {$y - 0.5}] \
                [expr {[bias_strip_x $array [expr {$k + 1}]] + $half}] [expr {$y + 0.5}]
        }
    }

    # free ends: supplies on metal1 to the bar or the n-well ring
    foreach {array k side net} $bias_ends {
        set x [bias_strip_x $array $k]
        set y [bias_head_y $array $side]
        switch $net {
            vss { paint_rect m1 [expr {$x - 0.2}] $bias_bar_bank [expr {$x + 0.2}] $y }
            vdd { paint_rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ntap_bottom }
            default {
                bias_terminal $net $x $y
                if {![info exists pin_from($net)]} { set pin_from($net) [list $x $y] }
            }
        }
    }

    # n-well ring down to the vdd track
    bias_terminal vdd $line(vdd) $ntap_bottom

    # ---- pins --------------------------------------------------------------------
    # Every pin continues a terminal's metal3 line down to the bottom edge.
    set x [sd_x MN0A 1]
    bias_via iref $x [bias_yc MN0A] m1 m3
    set pin_from(iref) [list $x [bias_yc MN0A]]
    bias_via vss $line(vss) $vss_rail m2 m3
    set pin_from(vss) [list $line(vss) $vss_rail]
    set edge 0.150
    set index 1
    foreach net $bias_pins {
        lassign $pin_from($net) x y
        bias_wire $net m3 $x $y $x $edge
        put_port $net m3 $x $edge $index
        incr index
    }

    # ---- tracks ------------------------------------------------------------------
    foreach {net y} $bias_tracks {
        if {![info exists bias_reach($net)]} { continue }
        set xs [lsort -real $bias_reach($net)]
        if {[llength $xs] < 2} { error "bias: track $net reaches one line" }
        bias_wire $net m2 [lindex $xs 0] $y [lindex $xs end] $y 0.30
    }

    bias_check
}

bias_draw
