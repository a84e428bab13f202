# -----------------------------------------------------------------------------
# fvf_in.tcl -- folded flipped-voltage-follower input cell
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# ---- devices -----------------------------------------------------------------
# M2 (shunt) and M3 (copy) are drawn as two halves each, in one row in the
# order M2 M3 M3 M2 between dummies, so their rows give one half; RS is a
# string of equal units and RD a dummy beside R3.
#       name   model               sizes
set fvf_devices {
    M2     nfet_01v8           {W 48     L 6      nf 2}
    M3     nfet_01v8           {W 48     L 6      nf 2}
    MD     nfet_01v8           {W 24     L 6      nf 1}
    M1     nfet_01v8           {W 40     L 0.5    nf 4}
    MPA    pfet_01v8           {W 48     L 3      nf 6}
    MCG    pfet_01v8           {W 20     L 0.5    nf 2}
    MS     nfet_01v8           {W 8      L 8      nf 1}
    MC2    nfet_01v8           {W 20     L 0.5    nf 2}
    RA     res_high_po_1p41    {L 33.84}
    RS     res_high_po_1p41    {L 37.265}
    R2     res_high_po_1p41    {L 36.66}
    R3     res_high_po_1p41    {L 36.66}
    RD     res_high_po_1p41    {L 36.66}
}
set rs_units 14

# ---- spacing -----------------------------------------------------------------
set margin      1.0
set gap         0.5
set res_pitch   1.89
set channel     2.0

foreach {name model sizes} $fvf_devices {
    set fvf_model($name) $model
    set fvf_size($name) $sizes
}

proc fvf_extent {kind} {
    return [device_extent $::fvf_model($kind) {*}$::fvf_size($kind)]
}

proc fvf_place {name kind x y} {
    return [place_device $name $::fvf_model($kind) $x $y {*}$::fvf_size($kind)]
}

proc fvf_in_draw {} {
    global margin gap res_pitch channel rs_units
    cell_begin fvf_in

    lassign [fvf_extent MD] dummy_w dummy_h
    lassign [fvf_extent M2] unit_w unit_h
    lassign [fvf_extent RS] res_w rs_h
    lassign [fvf_extent R2] res_w r2_h
    lassign [fvf_extent RA] res_w ra_h
    lassign [fvf_extent M1] m1_w m1_h
    lassign [fvf_extent MPA] mpa_w mpa_h
    lassign [fvf_extent MCG] mcg_w mcg_h
    lassign [fvf_extent MS] ms_w ms_h
    lassign [fvf_extent MC2] mc2_w mc2_h

    # ---- floorplan -------------------------------------------------------
    # resistor bank bottom left, follower devices bottom right, mirror row
    # across the top
    set bank_left [expr {$margin + 0.5}]
    set x_rs1 [expr {$bank_left + $res_w / 2.0}]
    set x_r2 [on_grid [expr {$x_rs1 + $rs_units * $res_pitch}]]
    set x_r3 [on_grid [expr {$x_r2 + $res_pitch}]]
    set x_rd [on_grid [expr {$x_r3 + $res_pitch}]]
    set x_ra [on_grid [expr {$x_rd + $res_pitch}]]
    set xr0 [on_grid [expr {$x_ra + $res_w / 2.0 + 1.5}]]
    set bank_bottom $margin
    set bank_top [expr {$bank_bottom + max($rs_h, $r2_h, $ra_h)}]

    set x_dummy_left [expr {$margin + $dummy_w / 2.0}]
    set x_mirror {}
    for {set k 0} {$k < 4} {incr k} {
        lappend x_mirror [expr {$x_dummy_left + $dummy_w / 2.0 + $gap + $unit_w / 2.0 + $k * ($unit_w + $gap)}]
    }
    set x_dummy_right [expr {[lindex $x_mirror 3] + $unit_w / 2.0 + $gap + $dummy_w / 2.0}]
    set mirror_right [expr {$x_dummy_right + $dummy_w / 2.0}]
    set y_row [on_grid [expr {$bank_top + $channel + $unit_h / 2.0}]]
    set y_tap [on_grid [expr {$bank_top + $channel / 2.0}]]

    # PMOS band: tap ring 0.2 inside its n-well, devices 0.5 inside the ring
    set ring_in 0.2
    set ring_w 0.41
    set dev_in 0.5
    set x_mpa [expr {$xr0 + $ring_in + $ring_w + $dev_in + $mpa_w / 2.0}]
    set x_mcg [expr {$x_mpa + $mpa_w / 2.0 + 1.0 + $mcg_w / 2.0}]
    set nw_x0 $xr0
    set nw_x1 [expr {$x_mcg + $mcg_w / 2.0 + $dev_in + $ring_w + $ring_in}]
    set nw_y1 $bank_top
    set nw_y0 [expr {$nw_y1 - max($mpa_h, $mcg_h) - 2 * ($dev_in + $ring_w + $ring_in)}]
    set y_p [on_grid [expr {($nw_y0 + $nw_y1) / 2.0}]]

    # isolated p-well of the follower: its tap ring, the p-well, the deep
    # n-well 1.05 inside its n-well ring, which reaches 0.45 outside
    lassign [isolated_pwell_sizes $m1_w $m1_h $ring_w] tap_half_x tap_half_y pw_half_x pw_half_y \
        dn_half_x dn_half_y nr_half_x nr_half_y
    # The deep n-well keeps 4.5 um from any other n-well.
    set x_m1 [on_grid [expr {$xr0 + $nr_half_x}]]
    set y_m1 [on_grid [expr {$nw_y0 - 4.6 - $dn_half_y}]]

    set x_mc2 [on_grid [expr {$x_m1 + $nr_half_x + 1.0 + $mc2_w / 2.0}]]
    set ms_drain_x [on_grid $x_mcg]
    set x_ms [on_grid [expr {$ms_drain_x - ($ms_w / 2.0 - 0.145)}]]
    set y_ms $y_m1

    set width [on_grid [expr {max($mirror_right, $nw_x1) + $margin}]]
    set height [on_grid [expr {$y_row + $unit_h / 2.0 + $margin}]]
    set edge [expr {$height - 0.15}]

    # ---- mirror row ----------------------------------------------------------
    set mirror_names {M2A M3A M3B M2B}
    fvf_place MDL MD $x_dummy_left $y_row
    foreach name $mirror_names x $x_mirror {
        fvf_place $name [string range $name 0 1] $x $y_row
    }
    fvf_place MDR MD $x_dummy_right $y_row
    set xm [on_grid [expr {([lindex $x_mirror 1] + [lindex $x_mirror 2]) / 2.0}]]

    # ---- resistors ---------------------------------------------------------
    for {set k 1} {$k <= $rs_units} {incr k} {
        set x [expr {$x_rs1 + ($k - 1) * $res_pitch}]
        fvf_place RS$k RS $x [expr {$bank_bottom + $rs_h / 2.0}]
    }
    fvf_place R2 R2 $x_r2 [expr {$bank_bottom + $r2_h / 2.0}]
    fvf_place R3 R3 $x_r3 [expr {$bank_bottom + $r2_h / 2.0}]
    fvf_place RD RD $x_rd [expr {$bank_bottom + $r2_h / 2.0}]
    fvf_place RA RA $x_ra [expr {$bank_bottom + $ra_h / 2.0}]

    # ---- follower side -----------------------------------------------------
    fvf_place MPA MPA $x_mpa $y_p
    fvf_place MCG MCG $x_mcg $y_p
    fvf_place M1 M1 $x_m1 $y_m1
    fvf_place MC2 MC2 $x_mc2 $y_m1
    fvf_place MS MS $x_ms $y_ms

    # ---- wells and rings ---------------------------------------------------
    tap_ring ptap 0 0 $width $height

    # substrate taps under the mirror row keep every n-diffusion within the
    # latch-up distance
    tap_strip ptap 0 $width $y_tap
    tap_strip ptap [expr {$x_m1 + $nr_half_x + 0.5}] $width [expr {$y_m1 - $mc2_h / 2.0 - 1.0}]

    paint_rect nwell $nw_x0 $nw_y0 $nw_x1 $nw_y1
    tap_ring ntap [expr {$nw_x0 + $ring_in}] [expr {$nw_y0 + $ring_in}] \
        [expr {$nw_x1 - $ring_in}] [expr {$nw_y1 - $ring_in}]

    lassign [isolated_pwell fvf_in $x_m1 $y_m1 $pw_half_x $pw_half_y $dn_half_x $dn_half_y \
        $nr_half_x $nr_half_y $tap_half_x $tap_half_y $ring_w] ntap_half_x ntap_half_y

    # ring centre lines
    set ring_left [expr {$ring_w / 2.0}]
    set ring_bottom [expr {$ring_w / 2.0}]
    set ring_top [expr {$height - $ring_w / 2.0}]
    set iso_tap_top [expr {$y_m1 + $tap_half_y - $ring_w / 2.0}]
    set iso_tap_right [expr {$x_m1 + $tap_half_x - $ring_w / 2.0}]
    set iso_tap_left [expr {$x_m1 - $tap_half_x + $ring_w / 2.0}]
    set iso_ntap_left [expr {$x_m1 - $ntap_half_x + $ring_w / 2.0}]
    set band_tap_top [expr {$nw_y1 - $ring_in - $ring_w / 2.0}]

    # ---- mirror wiring -----------------------------------------------------
    # bus heights, as fractions of the finger
    set step [expr {[dict get $::device_info(M2A) w] / 6.0}]
    set level(s2)  [on_grid [expr {$y_row - 2 * $step}]]
    set level(s3)  [on_grid [expr {$y_row - $step}]]
    set level(vss) [on_grid $y_row]
    set level(d2)  [on_grid [expr {$y_row + $step}]]
    set level(cp)  [on_grid [expr {$y_row + 2 * $step}]]

    # gates b: one strap along the top of the four halves
    set y_gate [gate_y M2A top]
    paint_wire m1 [expr {[sd_x M2A 0] + 0.165}] $y_gate [expr {[sd_x M2B 2] - 0.165}] $y_gate

    # dummies: every terminal on vss
    foreach name {MDL MDR} {
        lassign [sd_span $name] low high
        paint_rect m1 [expr {[sd_x $name 0] - 0.115}] [expr {$high - 0.1}] \
            [expr {[sd_x $name 1] + 0.115}] [expr {[gate_y $name top] + 0.115}]
        foreach k {0 1} { drop_via [sd_x $name $k] $level(vss) m1 m2 }
    }
    drop_via $ring_left $level(vss) m1 m2
    paint_wire m2 $ring_left $level(vss) [sd_x MDR 1] $level(vss)

    # sources on the outer strips, drains on the middle strip of each half
    foreach name $mirror_names {
        set prefix [string range $name 0 1]
        sd_strap $name even $level([expr {$prefix eq "M2" ? "s2" : "s3"}])
    }
    drop_via [sd_x M2A 1] $level(d2) m1 m2
    drop_via [sd_x M2B 1] $level(d2) m1 m2
    drop_via [sd_x M3A 1] $level(cp) m1 m2
    drop_via [sd_x M3B 1] $level(cp) m1 m2
    foreach net {s2 s3} {
        paint_wire m2 [sd_x M2A 0] $level($net) [sd_x M2B 2] $level($net)
    }

    # sources down to R2 and R3, copy output up to the edge
    foreach net {s2 s3} x [list $x_r2 $x_r3] res {R2 R3} {
        lassign [res_end $res top] rx ry
        drop_via $x $level($net) m2 m3
        drop_via $rx $ry m1 m3
        paint_wire m3 $x $ry $x $level($net)
    }
    set x_cp [on_grid [expr {$xm - 0.6}]]
    paint_wire m2 [sd_x M3A 1] $level(cp) [sd_x M3B 1] $level(cp)
    drop_via $x_cp $level(cp) m2 m3
    paint_wire m3 $x_cp $level(cp) $x_cp $edge

    # ---- resistor string and ends ------------------------------------------
    for {set k 1} {$k < $rs_units} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        lassign [res_end RS$k $side] x1 y1
        lassign [res_end RS[expr {$k + 1}] $side] x2 y2
        paint_wire m1 $x1 $y1 $x2 $y2
    }
    foreach name {RS1 R2 R3 RD} {
        lassign [res_end $name bottom] x y
        paint_wire m1 $x $ring_bottom $x $y
    }
    lassign [res_end RD top] x y
    paint_wire m1 $x $y $x $ring_bottom

    # ---- follower side wiring ----------------------------------------------
    set x_vdd [on_grid [expr {$xr0 + 1.6}]]
    set x_in [on_grid [expr {$x_m1 - 2.0}]]
    set x_vb [on_grid [expr {$x_m1 - 1.0}]]
    set x_a_line [on_grid [expr {$x_m1 + 1.0}]]
    set x_vcn $x_mc2
    set x_d2 [on_grid [expr {$x_mc2 + 1.4}]]
    set x_ns [on_grid [expr {$x_ms - 2.5}]]
    set x_pa [on_grid [expr {$x_mpa + 8.0}]]
    set x_b_line $ms_drain_x
    set x_gate_cg [on_grid [expr {$x_mcg + 1.0}]]
    set x_sa [on_grid [expr {$xr0 - 0.6}]]

    # follower M1: drain a up, sources to the p-well tap ring (in)
    set y_drain_m1 [on_grid [expr {$y_m1 + 2.5}]]
    set y_source_m1 [on_grid [expr {$y_m1 - 2.5}]]
    gate_strap M1 top
    sd_strap M1 odd $y_drain_m1
    sd_strap M1 even $y_source_m1
    paint_wire m2 [sd_x M1 3] $y_drain_m1 $x_a_line $y_drain_m1
    paint_wire m2 [sd_x M1 4] $y_source_m1 $iso_tap_right $y_source_m1
    drop_via $iso_tap_right $y_source_m1 m1 m2

    # cascode MC2: drain in, sources d2
    set y_in_mc2 [on_grid [expr {$y_m1 + 3.5}]]
    set y_d2_mc2 [on_grid [expr {$y_m1 - 2.5}]]
    gate_strap MC2 top
    sd_strap MC2 odd $y_in_mc2
    sd_strap MC2 even $y_d2_mc2
    paint_wire m2 $iso_tap_right $y_in_mc2 $x_mc2 $y_in_mc2
    drop_via $iso_tap_right $y_in_mc2 m1 m2
    paint_wire m2 [sd_x MC2 2] $y_d2_mc2 $x_d2 $y_d2_mc2
    drop_via $x_d2 $y_d2_mc2 m2 m3
    drop_via $x_d2 $level(d2) m2 m3
    paint_wire m3 $x_d2 $y_d2_mc2 $x_d2 $level(d2)
    paint_wire m2 [sd_x M2A 1] $level(d2) [sd_x M2B 1] $level(d2)

    # sink MS: source down to the string, drain on b
    set y_ms_gate [gate_strap MS top]
    set y_ss [on_grid [expr {[lindex [res_end RS$rs_units bottom] 1] - 0.6}]]
    lassign [res_end RS$rs_units bottom] x y
    drop_via $x $y_ss m1 m2
    paint_wire m2 $x $y_ss [sd_x MS 0] $y_ss
    drop_via [sd_x MS 0] $y_ms m1 m2
    paint_wire m2 [sd_x MS 0] $y_ss [sd_x MS 0] $y_ms

    # PMOS band: MPA sources sa, drains a; MCG sources a, drain b
    set y_sa [on_grid [expr {$y_p - 2.0}]]
    set y_a [on_grid [expr {$y_p + 2.0}]]
    set y_pa [gate_strap MPA top]
    set y_cg [gate_strap MCG top]
    sd_strap MPA even $y_sa
    sd_strap MPA odd $y_a
    sd_strap MCG even $y_a
    paint_wire m2 [sd_x MPA 5] $y_a [sd_x MCG 0] $y_a
    drop_via $x_a_line $y_a m2 m3
    drop_via $x_a_line $y_drain_m1 m2 m3
    paint_wire m3 $x_a_line $y_drain_m1 $x_a_line $y_a

    lassign [res_end RA top] x y
    drop_via $x $y m1 m2
    paint_wire m2 $x $y $x_sa $y
    drop_via $x_sa $y m2 m3
    paint_wire m3 $x_sa $y $x_sa $y_sa
    drop_via $x_sa $y_sa m2 m3
    paint_wire m2 $x_sa $y_sa [sd_x MPA 0] $y_sa

    # b: MCG drain, MS drain and the mirror gates
    drop_via $x_b_line $y_p m1 m3
    drop_via $x_b_line $y_ms m1 m3
    set y_b [gate_via M2B top $x_b_line]
    paint_wire m3 $x_b_line $y_ms $x_b_line $y_b

    # MCG gate on vss through the mirror's vss bus
    paint_wire m1 [sd_x MCG 2] $y_cg $x_gate_cg $y_cg
    set y_cg [gate_via MCG top $x_gate_cg]
    drop_via $x_gate_cg $level(vss) m2 m3
    paint_wire m3 $x_gate_cg $y_cg $x_gate_cg $level(vss)

    # ---- lines to the top edge ---------------------------------------------
    drop_via $x_vdd $band_tap_top m1 m3
    drop_via $x_in $iso_tap_top m1 m3
    set y_vb [gate_via M1 top $x_vb]
    set y_vcn [gate_via MC2 top $x_vcn]
    set y_ns [gate_via MS top $x_ns]
    set y_pa [gate_via MPA top $x_pa]
    paint_wire m3 $x_in $iso_tap_top $x_in $edge
    paint_wire m3 $x_vb $y_vb $x_vb $edge
    paint_wire m3 $x_vcn $y_vcn $x_vcn $edge
    paint_wire m3 $x_ns $y_ns $x_ns $edge
    paint_wire m3 $x_pa $y_pa $x_pa $edge

    # vdd line also takes RA's far end
    lassign [res_end RA bottom] x y
    set y_ra_vdd [on_grid [expr {$y + 0.6}]]
    drop_via $x $y_ra_vdd m1 m2
    paint_wire m2 $x $y_ra_vdd $x_vdd $y_ra_vdd
    drop_via $x_vdd $y_ra_vdd m2 m3
    paint_wire m3 $x_vdd $y_ra_vdd $x_vdd $edge

    # The deep n-well and its ring are tied to the p-well (in), so the
    # junction between them carries no bias and no supply ripple.
    set y_tie [on_grid $y_m1]
    drop_via $iso_ntap_left $y_tie m1 m2
    paint_wire m2 $iso_ntap_left $y_tie $iso_tap_left $y_tie
    drop_via $iso_tap_left $y_tie m1 m2

    # ---- ports -------------------------------------------------------------
    set index 1
    foreach name {in cp vb pa ns vcn vdd} x [list $x_in $x_cp $x_vb $x_pa $x_ns $x_vcn $x_vdd] {
        put_port $name m3 $x $edge $index
        incr index
    }
    put_port vss m1 $ring_left $ring_top $index
}
