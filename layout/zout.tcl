# -----------------------------------------------------------------------------
# zout.tcl -- z output cell: degenerated PMOS flip and NMOS cascodes
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# ---- devices -----------------------------------------------------------------
# MF1 (flip input) and MF2 (flip output) are drawn as two halves each in a
# common-centroid quad with dummies.
#       name   model               sizes
set zout_devices {
    MF1    pfet_01v8           {W 100    L 2      nf 5}
    MF2    pfet_01v8           {W 100    L 2      nf 5}
    MD     pfet_01v8           {W 20     L 2      nf 1}
    MFC1   pfet_01v8           {W 20     L 0.5    nf 2}
    MFC2   pfet_01v8           {W 20     L 0.5    nf 2}
    MCP    nfet_01v8           {W 20     L 0.5    nf 2}
    MCN    nfet_01v8           {W 20     L 0.5    nf 2}
    RF1    res_high_po_1p41    {L 5.92}
    RF2    res_high_po_1p41    {L 5.92}
    RD     res_high_po_1p41    {L 5.92}
}

foreach {name model sizes} $zout_devices {
    set zout_model($name) $model
    set zout_size($name) $sizes
}

proc zout_extent {kind} {
    return [device_extent $::zout_model($kind) {*}$::zout_size($kind)]
}

proc zout_place {name kind x y} {
    return [place_device $name $::zout_model($kind) $x $y {*}$::zout_size($kind)]
}

proc zout_draw {} {
    set margin 1.0
    set gap 0.5
    set res_pitch 1.89
    set row_gap 1.5
    set ring_in 0.2
    set ring_w 0.41
    set dev_in 0.5
    cell_begin zout

    lassign [zout_extent MD] dummy_w dummy_h
    lassign [zout_extent MF1] unit_w unit_h
    lassign [zout_extent MFC1] fc_w fc_h
    lassign [zout_extent MCP] mc_w mc_h
    lassign [zout_extent RF1] res_w rf_h

    # ---- floorplan -------------------------------------------------------
    set nw_x0 $margin
    set x_d1 [expr {$nw_x0 + $ring_in + $ring_w + $dev_in + $dummy_w / 2.0}]
    set x_a [expr {$x_d1 + $dummy_w / 2.0 + $gap + $unit_w / 2.0}]
    set x_b [expr {$x_a + $unit_w + $gap}]
    set x_d2 [expr {$x_b + $unit_w / 2.0 + $gap + $dummy_w / 2.0}]
    set quad_right [expr {$x_d2 + $dummy_w / 2.0}]
    set xm [on_grid [expr {($x_a + $x_b) / 2.0}]]
    set x_fc [on_grid [expr {$quad_right + 1.0 + $fc_w / 2.0}]]
    set nw_x1 [expr {$x_fc + $fc_w / 2.0 + $dev_in + $ring_w + $ring_in}]

    set band_bottom $margin
    set band_top [expr {$band_bottom + max($rf_h, $mc_h)}]
    set nw_y0 [expr {$band_top + 3.0}]
    set yc1 [expr {$nw_y0 + $ring_in + $ring_w + $dev_in + $unit_h / 2.0}]
    set yc2 [expr {$yc1 + $unit_h + $row_gap}]
    set nw_y1 [expr {$yc2 + $unit_h / 2.0 + $dev_in + $ring_w + $ring_in}]
    set y_mid [on_grid [expr {($yc1 + $yc2) / 2.0}]]
    set height [on_grid [expr {$nw_y1 + $margin}]]
    set edge [expr {$height - 0.15}]

    # vertical lines right of the quad
    set x_fi [on_grid [expr {$quad_right + 0.5}]]
    set x_vcp [on_grid [expr {$x_fc + 1.0}]]
    set x_z [on_grid [expr {$x_fc + 2.2}]]
    set x_cp [on_grid [expr {$x_fc + 3.2}]]
    set x_cn [on_grid [expr {$x_fc + 4.2}]]
    set x_vcz [on_grid [expr {$x_fc + 6.2}]]
    set width [on_grid [expr {$x_vcz + 0.6 + $margin}]]
    set x_vdd [on_grid [expr {$nw_x0 + $ring_in + $ring_w / 2.0}]]

    set x_mcp [on_grid [expr {$x_fc - 3.0}]]
    set x_mcn [on_grid [expr {$x_fc + 0.5}]]
    set y_mc [on_grid [expr {$band_bottom + $mc_h / 2.0}]]

    # ---- flip quad ---------------------------------------------------------
    zout_place MD1L MD $x_d1 $yc1
    zout_place MF1A MF1 $x_a $yc1
    zout_place MF2A MF2 $x_b $yc1
    zout_place MD1R MD $x_d2 $yc1
    zout_place MD2L MD $x_d1 $yc2
    zout_place MF2B MF2 $x_a $yc2
    zout_place MF1B MF1 $x_b $yc2
    zout_place MD2R MD $x_d2 $yc2
    zout_place MFC1 MFC1 $x_fc $yc1
    zout_place MFC2 MFC2 $x_fc $yc2

    # Lines that join the two rows run over strips that take no via on the
    # line's bus in either row, so that two via pads never leave a notch in a
    # bus: source lines over drain strips, drain lines over the middle strips.
    set x_sf1 [sd_x MF1A 5]
    set x_sf2 [sd_x MF2A 1]
    set x_f1 [sd_x MF1A 3]
    set x_f2 [sd_x MF2A 3]

    # ---- degeneration and cascodes -----------------------------------------
    set y_res [expr {$band_bottom + $rf_h / 2.0}]
    zout_place RDL RD [expr {$x_sf1 - $res_pitch}] $y_res
    zout_place RF1 RF1 $x_sf1 $y_res
    zout_place RF2 RF2 $x_sf2 $y_res
    zout_place RDR RD [expr {$x_sf2 + $res_pitch}] $y_res
    zout_place MCP MCP $x_mcp $y_mc
    zout_place MCN MCN $x_mcn $y_mc

    # ---- wells and rings ---------------------------------------------------
    tap_ring ptap 0 0 $width $height
    paint_rect nwell $nw_x0 $nw_y0 $nw_x1 $nw_y1
    tap_ring ntap [expr {$nw_x0 + $ring_in}] [expr {$nw_y0 + $ring_in}] \
        [expr {$nw_x1 - $ring_in}] [expr {$nw_y1 - $ring_in}]

    # n-well taps between the flip rows keep every p-diffusion within the
    # latch-up distance
    tap_strip ntap [expr {$nw_x0 + $ring_in}] [expr {$nw_x1 - $ring_in}] $y_mid
    set ring_left [expr {$ring_w / 2.0}]
    set ring_top [expr {$height - $ring_w / 2.0}]

    # ---- flip wiring -------------------------------------------------------
    # buses stay within the cascodes' shorter fingers
    set step [expr {[dict get $::device_info(MFC1) w] / 6.0}]
    foreach row {1 2} yc [list $yc1 $yc2] {
        set level($row,sf1) [on_grid [expr {$yc - 2 * $step}]]
        set level($row,sf2) [on_grid [expr {$yc - $step}]]
        set level($row,vdd) [on_grid $yc]
        set level($row,f1)  [on_grid [expr {$yc + $step}]]
        set level($row,f2)  [on_grid [expr {$yc + 2 * $step}]]
    }

    # gates fi: top straps of row 1, bottom straps of row 2, joined between rows
    set last [dict get $::device_info(MF1A) nf]
    set g1 [gate_y MF1A top]
    set g2 [gate_y MF2B bottom]
    paint_wire m1 [expr {[sd_x MF1A 0] + 0.165}] $g1 [expr {[sd_x MF2A $last] - 0.165}] $g1
    paint_wire m1 [expr {[sd_x MF2B 0] + 0.165}] $g2 [expr {[sd_x MF1B $last] - 0.165}] $g2
    foreach x [list $x_a $x_b] { paint_wire m1 $x $g1 $x $g2 }

    # dummies: every terminal on vdd
    foreach {name side} {MD1L top MD1R top MD2L bottom MD2R bottom} {
        lassign [sd_span $name] low high
        set gy [gate_y $name $side]
        set from [expr {$side eq "top" ? $high - 0.1 : $low + 0.1}]
        paint_rect m1 [expr {[sd_x $name 0] - 0.115}] $from [expr {[sd_x $name 1] + 0.115}] \
            [expr {$gy + ($side eq "top" ? 0.115 : -0.115)}]
    }

    foreach row {1 2} left {MD1L MD2L} first {MF1A MF2B} second {MF2A MF1B} right {MD1R MD2R} fc {MFC1 MFC2} {
        foreach name [list $first $second] {
            set index [string index $name 2]
            sd_strap $name even $level($row,sf$index)
            sd_strap $name odd $level($row,f$index)
        }
        foreach name [list $left $right] {
            foreach k {0 1} { drop_via [sd_x $name $k] $level($row,vdd) m1 m2 }
        }
        set y $level($row,vdd)
        drop_via $x_vdd $y m1 m3
        paint_wire m2 $x_vdd $y [sd_x $right 1] $y
        foreach net {sf1 sf2} {
            set y $level($row,$net)
            paint_wire m2 [sd_x $first 0] $y [sd_x $second $last] $y
        }
        foreach net {f1 f2} {
            set y $level($row,$net)
            paint_wire m2 [sd_x $first 1] $y [sd_x $fc 2] $y
        }
    }

    # sources down to the degeneration resistors, drains between rows
    foreach net {sf1 sf2} res {RF1 RF2} {
        lassign [res_end $res top] x y
        drop_via $x $level(1,$net) m2 m3
        drop_via $x $level(2,$net) m2 m3
        drop_via $x $y m1 m3
        paint_wire m3 $x $y $x $level(2,$net)
    }
    foreach net {f1 f2} x [list $x_f1 $x_f2] {
        drop_via $x $level(1,$net) m2 m3
        drop_via $x $level(2,$net) m2 m3
        paint_wire m3 $x $level(1,$net) $x $level(2,$net)
    }

    # ---- cascodes ----------------------------------------------------------
    # MFC1 sources on f1 (row 1), MFC2 sources on f2 (row 2)
    sd_strap MFC1 even $level(1,f1)
    sd_strap MFC2 even $level(2,f2)
    set y_gate1 [gate_y MFC1 top]
    set y_gate2 [gate_y MFC2 bottom]
    paint_wire m1 [expr {[sd_x MFC1 0] + 0.165}] $y_gate1 $x_vcp $y_gate1
    paint_wire m1 [expr {[sd_x MFC2 0] + 0.165}] $y_gate2 $x_vcp $y_gate2
    set y_vcp1 [gate_via MFC1 top $x_vcp]
    gate_via MFC2 bottom $x_vcp
    paint_wire m3 $x_vcp $y_vcp1 $x_vcp $edge

    # MFC1 drain fi to the flip gates and MCP
    set y_fi $level(1,sf1)
    drop_via $x_fc $y_fi m1 m2
    paint_wire m2 $x_fi $y_fi $x_fc $y_fi
    drop_via $x_fi $y_fi m2 m3
    drop_via $x_fi $y_mid m2 m3
    paint_wire m2 $x_b $y_mid $x_fi $y_mid
    drop_via $x_b $y_mid m1 m2

    # MFC2 drain z
    set y_z $level(2,sf1)
    drop_via $x_fc $y_z m1 m2
    paint_wire m2 $x_fc $y_z $x_z $y_z
    drop_via $x_z $y_z m2 m3

    # NMOS cascodes on vcz: MCP drain fi and source cp, MCN drain z and
    # source cn. MCP's gate crosses over MCN's gate strap on metal2 to the
    # vcz line.
    gate_strap MCP top
    set x_gate [finger_x MCP 1]
    set y_mcp [gate_via MCP top $x_gate m2]
    paint_wire m2 $x_gate $y_mcp $x_vcz $y_mcp
    drop_via $x_vcz $y_mcp m2 m3
    set y_gate [gate_strap MCN top]
    paint_wire m1 [expr {[sd_x MCN 2] - 0.165}] $y_gate $x_vcz $y_gate
    set y_vcz [gate_via MCN top $x_vcz]
    paint_wire m3 $x_vcz [expr {min($y_vcz, $y_mcp)}] $x_vcz $edge

    set y_drain [on_grid [expr {$y_mc + 2.0}]]
    sd_strap MCP odd $y_drain
    sd_strap MCN odd $y_drain
    paint_wire m2 $x_mcp $y_drain $x_fi $y_drain
    drop_via $x_fi $y_drain m2 m3
    paint_wire m3 $x_fi $y_drain $x_fi $y_mid
    paint_wire m2 $x_mcn $y_drain $x_z $y_drain
    drop_via $x_z $y_drain m2 m3
    paint_wire m3 $x_z $y_drain $x_z $edge

    set y_cp [on_grid [expr {$y_mc - 2.0}]]
    set y_cn [on_grid [expr {$y_mc - 3.5}]]
    sd_strap MCP even $y_cp
    sd_strap MCN even $y_cn
    paint_wire m2 [sd_x MCP 2] $y_cp $x_cp $y_cp
    drop_via $x_cp $y_cp m2 m3
    paint_wire m3 $x_cp $y_cp $x_cp $edge
    paint_wire m2 [sd_x MCN 2] $y_cn $x_cn $y_cn
    drop_via $x_cn $y_cn m2 m3
    paint_wire m3 $x_cn $y_cn $x_cn $edge

    # ---- resistor ends on vdd ----------------------------------------------
    set y_bottom [lindex [res_end RF1 bottom] 1]
    foreach name {RDL RF1 RF2 RDR} {
        lassign [res_end $name bottom] x y
        drop_via $x $y m1 m2
    }
    paint_wire m2 $x_vdd $y_bottom [lindex [res_end RDR bottom] 0] $y_bottom
    drop_via $x_vdd $y_bottom m2 m3
    paint_wire m3 $x_vdd $y_bottom $x_vdd $edge
    foreach name {RDL RDR} {
        lassign [res_end $name top] x y
        paint_wire m1 $x $y $x $y_bottom
    }

    # ---- ports -------------------------------------------------------------
    set index 1
    foreach name {cp cn z vcz vcp vdd} x [list $x_cp $x_cn $x_z $x_vcz $x_vcp $x_vdd] {
        put_port $name m3 $x $edge $index
        incr index
    }
    put_port vss m1 $ring_left $ring_top $index
}
