# -----------------------------------------------------------------------------
# buffer.tcl -- class-AB output buffer cell on the kit's generators
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# ---- devices -----------------------------------------------------------------
# Centre x and y in um, finger width w. A strip that holds several devices of
# the schematic lists them west to east.
#        name   model        x       y       w     l   nf   holds
set buffer_devices {
    pair   nfet_01v8   24.000   6.300   9     2   19   {dummy, MN1B/MN2 ABBAABBA, MN1A, dummy}
    mno    nfet_01v8    4.200  14.840   4     2    1   MNO
    mnd    nfet_01v8    4.200  20.840   4     2    1   MND
    mc2    nfet_01v8    8.300  17.840  10     1    1   MC2
    mc1    nfet_01v8   10.500  17.840  10     1    1   MC1
    mk     nfet_01v8   14.800  21.500   1     4    1   MK
    mnt    nfet_01v8   17.285  14.840   2     2    4   {MNT0 .. MNT3}
    msab   nfet_01v8   24.155  20.840   4     1    4   {MSA, MSB, MSB, MSA}
    mnf    nfet_01v8   29.590  20.840   4     2    1   MNF
    mns    nfet_01v8   30.735  14.840   2     2    2   {MNS, MNS1}
    mvr    nfet_01v8   37.225  17.840  10     1    4   MVR
    mn3    nfet_01v8   43.500  14.840   2     2    1   MN3
    ppair  pfet_01v8    5.595  30.500  10     0.5 10   {dummy, MP1B/MP2 ABBA, MP1A}
    pdum   pfet_01v8   10.500  30.500  10     0.5  1   dummy
    pcas1  pfet_01v8   12.585  30.500  10     0.15 2   MCP1
    pcas2  pfet_01v8   14.715  30.500  10     0.15 2   MCP2
    mp3    pfet_01v8   18.970  30.500   8     1    1   MP3
    mqd    pfet_01v8   22.000  30.500  10     1    2   MQD
    mqo    pfet_01v8   26.300  26.300   0.42  4    1   MQO
    mpd    pfet_01v8   25.705  33.500   4     2    1   MPD
    mpo    pfet_01v8   29.100  33.500   4     2    1   MPO
    mpr    pfet_01v8   33.500  27.500   4     2    1   MPR
    mpa2   pfet_01v8   41.100  27.500   4     2    4   {MPK, MPA0 .. MPA2}
    mpa1   pfet_01v8   39.955  33.500   4     2    5   {MPA7 .. MPA3}
}

# Arrays of equal 17 um segments; each resistor takes every other segment,
# and the end segments are dummies on vss.
#        name   segments   left     bottom   holds
set buffer_arrays {
    rn     22          1.700   38.600   {dummy, RNO/RND alternating, dummy}
    rp     12         29.700   38.600   {dummy, RPD/RPO alternating, dummy}
}
set buffer_segment 17
set buffer_segment_pitch 1.17

#        array  segments in series                jumpers on top  bottom
set buffer_resistors {
    rn     {1 3 5 7 9 11 13 15 17 19}             58.200          39.200
    rn     {2 4 6 8 10 12 14 16 18 20}            59.200          40.200
    rp     {1 3 5 7 9}                            58.200          39.200
    rp     {2 4 6 8 10}                           59.200          40.200
}

#        name   x        y        side
set buffer_caps {
    csp    14.030   50.000   22.4
    ccn    36.530   44.900   12.2
    ccp    36.530   58.700   12.2
    cdn    40.680   18.850    3.5
}

# nets of each gate finger and each source/drain strip of the input pairs
set buffer_pair_gates   {sn z z vout vout vout vout z z z z vout vout vout vout z z z an}
set buffer_pair_strips  {sn sn q1 sn q2 sn q2 sn q1 sn q1 sn q2 sn q2 sn q1 sn an an}
set buffer_ppair_gates  {sp z z vout vout vout vout z z z}
set buffer_ppair_strips {sp sp x1 sp x2 sp x2 sp x1 sp ap}

# ---- local procs -------------------------------------------------------------
# centre x of gate finger i

# via on source/drain strip k at height y
proc buffer_strip_via {name k y to} {
    drop_via [sd_x $name $k] $y m1 $to
}

# via on the gate pad of finger i
proc buffer_pad_via {name i side to} {
    return [gate_via $name $side [finger_x $name $i] $to]
}



# source/drain strip k joined sideways to a tap bar below at y_bar on metal1
proc buffer_strip_to_bar {name k side y y_bar} {
    set x [sd_x $name $k]
    set turn [expr {$side eq "west" ? $x - 0.6 : $x + 0.6}]
    paint_rect m1 $x [expr {$y - 0.115}] $turn [expr {$y + 0.115}]
    paint_rect m1 [expr {$turn - 0.115}] $y_bar [expr {$turn + 0.115}] [expr {$y + 0.115}]
}

proc buffer_segment_x {array k} {
    return [on_grid [expr {[lindex [device_box $array] 0] + 0.345 + $k * $::buffer_segment_pitch}]]
}

# centre y of a segment's metal1 pad
proc buffer_segment_y {array side} {
    lassign [device_box $array] x1 y1 x2 y2
    return [on_grid [expr {$side eq "top" ? $y2 - 1.0825 : $y1 + 1.0825}]]
}

# segments joined in series, the jumpers alternately over the top and the
# bottom pads; the first segment's free end is at the bottom
proc buffer_series {array positions top bottom} {
    set side top
    for {set i 1} {$i < [llength $positions]} {incr i} {
        set y [expr {$side eq "top" ? $top : $bottom}]
        set a [buffer_segment_x $array [lindex $positions [expr {$i - 1}]]]
        set b [buffer_segment_x $array [lindex $positions $i]]
        drop_via $a $y m1 m2
        drop_via $b $y m1 m2
        paint_wire m2 $a $y $b $y 0.30
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# bottom pad of segment k down to the tap bar
proc buffer_segment_to_bar {array k y_bar} {
    set x [buffer_segment_x $array $k]
    paint_rect m1 [expr {$x - 0.2}] $y_bar [expr {$x + 0.2}] [expr {[buffer_segment_y $array bottom] - 0.8}]
}

# dummy segment with both ends on the tap bar
proc buffer_dummy_segment {array k y_bar} {
    set x [buffer_segment_x $array $k]
    set top [buffer_segment_y $array top]
    set bottom [buffer_segment_y $array bottom]
    drop_via $x $top m1 m2
    drop_via $x $bottom m1 m2
    paint_wire m2 $x $top $x $bottom 0.30
    buffer_segment_to_bar $array $k $y_bar
}

# ---- drawing -----------------------------------------------------------------
proc buffer_draw {} {
    global buffer_devices buffer_arrays buffer_segment buffer_segment_pitch
    global buffer_resistors buffer_caps
    global buffer_pair_gates buffer_pair_strips buffer_ppair_gates buffer_ppair_strips

    set width  48.0
    set height 65.9

    cell_begin buffer

    # ---- placement -------------------------------------------------------------
    foreach {name model x y w l nf holds} $buffer_devices {
        place_device $name $model $x $y W [expr {$w * $nf}] L $l nf $nf
    }
    foreach {name count left bottom holds} $buffer_arrays {
        lassign [device_extent res_high_po_0p69 L $buffer_segment] unit tall
        set span [expr {$unit + ($count - 1) * $buffer_segment_pitch}]
        place_device $name res_high_po_0p69 [expr {$left + $span / 2.0}] \
            [expr {$bottom + $tall / 2.0}] L $buffer_segment nx $count
    }
    foreach {name x y side} $buffer_caps {
        place_device $name cap_mim_m3_1 $x $y w $side l $side
    }

    # ---- wells, ring, taps and rails -------------------------------------------
    # bars: vss between the NMOS rows, the wells' taps and vss again below
    # the resistor arrays
    set bar_nmos   11.855
    set bar_wells  36.505
    set bar_arrays 37.805
    tap_ring ptap 0 0 $width $height
    paint_rect nwell 1.320 25.000 16.720 36.900
    paint_rect nwell 18.000 25.000 46.300 36.900
    tap_bar ntap 1.500 [expr {$bar_wells - 0.205}] 16.500 [expr {$bar_wells + 0.205}]
    tap_bar ntap 18.300 [expr {$bar_wells - 0.205}] 46.000 [expr {$bar_wells + 0.205}]
    foreach y [list $bar_nmos $bar_arrays] {
        tap_bar ptap 0.410 [expr {$y - 0.205}] [expr {$width - 0.41}] [expr {$y + 0.205}]
    }

    # vss along the bottom, vdd along the top, both full width on metal2;
    # vdd reaches the n-well's bar down the east edge
    set vss_rail 0.400
    set vdd_rail [expr {$height - 0.4}]
    paint_rect m1 0 0 $width 0.800
    paint_rect m2 0 0 $width 0.800
    paint_rect m2 0 [expr {$height - 0.8}] $width $height
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        drop_via $x $vss_rail m1 m2
    }
    paint_rect m1 46.000 [expr {$bar_wells - 0.205}] 47.300 [expr {$bar_wells + 0.205}]
    drop_via 47.100 $bar_wells m1 m2
    paint_wire m2 47.100 $bar_wells 47.100 $vdd_rail 0.40

    # ---- input pairs -----------------------------------------------------------
    #        net    y
    array set track {
        sn      2.600
        q1      4.100
        q2      5.600
        an      9.600
        ap     26.135
        sp     27.700
        x1     29.200
        x2     30.000
        dp     30.800
        vout   34.300
    }
    foreach device {pair ppair} {
        set nets [set buffer_${device}_strips]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            if {[info exists track($net)]} { buffer_strip_via $device $k $track($net) m2 }
        }
    }

    # NMOS pair: z on the pads below, vout above, dummies on sn and an
    set z_low  [expr {[gate_y pair bottom] - 0.045}]
    set vout_a [expr {[gate_y pair top] + 0.045}]
    for {set i 0} {$i < [llength $buffer_pair_gates]} {incr i} {
        switch [lindex $buffer_pair_gates $i] {
            z    { buffer_pad_via pair $i bottom m2; set last_z [finger_x pair $i] }
            vout { buffer_pad_via pair $i top m2;    set last_vout [finger_x pair $i] }
        }
    }
    gate_tie pair 0 bottom 0
    gate_tie pair 18 top 19
    paint_wire m2 0.800 $z_low $last_z $z_low 0.32
    paint_wire m2 1.600 $vout_a $last_vout $vout_a 0.32
    set x_mn3 [sd_x mn3 0]
    paint_wire m2 [sd_x pair 0] $track(sn) $x_mn3 $track(sn) 0.32
    paint_wire m2 [sd_x pair 2] $track(q1) [sd_x pair 16] $track(q1) 0.32
    paint_wire m2 [sd_x mc2 1] $track(q2) [sd_x pair 14] $track(q2) 0.32
    paint_wire m2 [sd_x pair 18] $track(an) [sd_x pair 19] $track(an) 0.32

    # PMOS pair: z on the pads below, MP2's gates on vout above, dummies on
    # sp. The dummy beside MP1A stands on its own diffusion: sharing ap's
    # strip put its gate between ap and sp and cost 3 dB of supply rejection.
    set z_high [expr {[gate_y ppair bottom] - 0.045}]
    for {set i 0} {$i < [llength $buffer_ppair_gates]} {incr i} {
        if {[lindex $buffer_ppair_gates $i] eq "z"} { buffer_pad_via ppair $i bottom m2 }
    }
    set z_msa [finger_x msab 0]
    paint_wire m2 0.800 $z_high $z_msa $z_high 0.32
    set pad [gate_y ppair top]
    paint_wire m1 [expr {[sd_x ppair 3] + 0.165}] $pad [expr {[sd_x ppair 7] - 0.165}] $pad
    set y [gate_via ppair top [finger_x ppair 4] m2]
    paint_wire m2 [finger_x ppair 4] $y [finger_x ppair 4] $track(vout)
    gate_tie ppair 0 top 0
    paint_rect m1 [expr {[sd_x ppair 0] - 0.115}] [expr {$pad - 0.1}] [expr {[sd_x ppair 0] + 0.115}] $bar_wells
    gate_tie pdum 0 top 1
    buffer_strip_via pdum 0 $track(sp) m2
    buffer_strip_via pdum 1 $track(sp) m2

    # ---- west side: z and vout ---------------------------------------------------
    set x_z 0.800
    set x_vout 1.600
    set vout_b 14.200
    paint_wire m3 $x_z $z_low $x_z $z_high
    drop_via $x_z $z_low m2 m3
    drop_via $x_z $z_high m2 m3
    paint_wire m3 $x_vout $vout_a $x_vout $track(vout)
    foreach y [list $vout_a $vout_b $track(vout)] { drop_via $x_vout $y m2 m3 }
    buffer_strip_via mno 0 $vout_b m2
    buffer_strip_via mc2 0 $vout_b m2
    paint_wire m2 $x_vout $vout_b [sd_x mc2 0] $vout_b 0.32
    paint_wire m2 $x_vout $track(vout) [sd_x mpo 1] $track(vout) 0.32
    buffer_strip_via mpo 1 $track(vout) m2

    # ---- NMOS cell ---------------------------------------------------------------
    # cascodes on the pair's drains
    set land 13.300
    foreach {net device} {q2 mc2 q1 mc1} {
        set x [sd_x $device 1]
        paint_wire m3 $x $track($net) $x $land
        drop_via $x $track($net) m2 m3
        drop_via $x $land m1 m3
    }

    # sn: pair sources to MK and MN3
    foreach {device k} {mk 1 mn3 0} {
        set x [sd_x $device $k]
        set y [lindex [sd_span $device] 1]
        paint_wire m3 $x $track(sn) $x [expr {$y - 0.5}]
        drop_via $x $track(sn) m2 m3
        drop_via $x [expr {$y - 0.5}] m1 m3
    }

    # vc: cascode gates, MK's diode, MPK
    set x_vc [sd_x mpa2 0]
    set x_mc [finger_x mc1 0]
    paint_wire m1 [finger_x mc2 0] [gate_y mc2 bottom] $x_mc [gate_y mc1 bottom]
    gate_tie mk 0 top 0
    set y [buffer_pad_via mc1 0 top m2]
    buffer_strip_via mk 0 21.500 m2
    paint_wire m2 [sd_x mk 0] 21.500 [sd_x mk 0] $y
    paint_wire m2 $x_mc $y [sd_x mk 0] $y 0.30
    set y [buffer_pad_via mc1 0 bottom m2]
    paint_wire m2 $x_mc $y $x_mc $bar_nmos
    paint_wire m2 $x_mc $bar_nmos $x_vc $bar_nmos 0.30
    drop_via $x_vc $bar_nmos m2 m3
    paint_wire m3 $x_vc $bar_nmos $x_vc 27.500
    buffer_strip_via mpa2 0 27.500 m3

    # dp: MND diode and MNO gate, up to MCP1's drain
    set x_dp [finger_x mno 0]
    paint_wire m1 $x_dp [gate_y mno top] $x_dp [gate_y mnd bottom]
    gate_tie mnd 0 bottom 0
    drop_via $x_dp 17.840 m1 m3
    paint_wire m3 $x_dp 17.840 $x_dp $track(dp)
    drop_via $x_dp $track(dp) m2 m3
    paint_wire m2 $x_dp $track(dp) [sd_x pcas1 1] $track(dp) 0.32
    buffer_strip_via pcas1 1 $track(dp) m2

    # dn: MC1 drain, MNF gate, MPD drain and CDN. CDN sits beside MNF,
    # because each fF of wire on dn slows the mirror loop like CDN itself.
    set dn_track 24.450
    set x_dn 26.850
    buffer_strip_via mc1 0 22.400 m2
    paint_wire m2 [sd_x mc1 0] 22.400 [sd_x mc1 0] $dn_track
    paint_wire m2 [sd_x mc1 0] $dn_track $x_dn $dn_track 0.30
    drop_via $x_dn $dn_track m2 m3
    set y [buffer_pad_via mnf 0 bottom m2]
    paint_wire m2 $x_dn $y [finger_x mnf 0] $y 0.30
    drop_via $x_dn $y m2 m3
    paint_wire m3 $x_dn $y $x_dn 33.000
    buffer_strip_via mpd 1 33.000 m3

    # an: pair end, MN3 gate, MPA7 and CCN
    set x_an [sd_x pair 19]
    set an_d 33.000
    buffer_strip_via pair 19 $track(an) m3
    paint_wire m3 $x_an $track(an) $x_an 37.000
    set y [buffer_pad_via mn3 0 top m2]
    paint_wire m2 [finger_x mn3 0] $y $x_an $y 0.30
    drop_via $x_an $y m2 m3
    drop_via $x_an $an_d m2 m3
    paint_wire m2 [sd_x mpa1 0] $an_d $x_an $an_d 0.30
    buffer_strip_via mpa1 0 $an_d m2

    # vss: source strips sideways to the bar between the rows
    buffer_strip_to_bar mnt 0 west 14.840 $bar_nmos
    buffer_strip_to_bar mns 0 west 14.840 $bar_nmos
    buffer_strip_to_bar mns 2 east 14.840 $bar_nmos
    # MVR's gate pads close its lower end, so its sources reach the bar on
    # metal3 east of it, under nb
    set x_mvr_vss 40.600
    sd_strap mvr odd 14.200
    paint_wire m2 [sd_x mvr 3] 14.200 $x_mvr_vss 14.200
    drop_via $x_mvr_vss 14.200 m2 m3
    paint_wire m3 $x_mvr_vss 14.200 $x_mvr_vss $bar_nmos
    drop_via $x_mvr_vss $bar_nmos m1 m3
    paint_rect m1 [sd_x mn3 1] 14.725 [expr {$width - 0.4}] 14.955

    # nb: MNT and MNS gates, out to the east pin
    set nb_track [expr {[gate_y mnt bottom] - 0.045}]
    gate_strap mnt bottom
    gate_strap mns bottom
    buffer_pad_via mnt 3 bottom m2
    buffer_pad_via mns 1 bottom m2
    paint_wire m2 [finger_x mnt 3] $nb_track 47.200 $nb_track 0.30
    drop_via 47.200 $nb_track m2 m3

    # st: MNT3 drain to the steering pair's sources
    set x_st [sd_x mnt 4]
    set st_y 19.300
    buffer_strip_via mnt 4 15.400 m2
    paint_wire m2 $x_st 15.400 $x_st $st_y
    paint_wire m2 $x_st $st_y [sd_x msab 3] $st_y 0.30
    foreach k {1 3} { buffer_strip_via msab $k $st_y m2 }

    # steering pair, MSA outside and MSB inside: z on the pads above, vr on
    # the pads below and along to MVR, qa on the end strips and ap in the
    # middle
    foreach i {0 3} { set z_steer [buffer_pad_via msab $i top m2] }
    paint_wire m2 [finger_x msab 0] $z_steer [finger_x msab 3] $z_steer 0.30
    drop_via $z_msa $z_steer m2 m3
    paint_wire m3 $z_msa $z_steer $z_msa $z_high
    drop_via $z_msa $z_high m2 m3
    set vr_low 17.800
    set x_vr_pad [finger_x msab 1]
    paint_wire m1 $x_vr_pad [gate_y msab bottom] [finger_x msab 2] [gate_y msab bottom]
    set y [buffer_pad_via msab 1 bottom m2]
    paint_wire m2 $x_vr_pad $y $x_vr_pad $vr_low
    paint_wire m2 $x_vr_pad $vr_low [sd_x mvr 0] $vr_low 0.30
    buffer_strip_via mvr 0 $vr_low m2
    set x_vr [sd_x mpr 1]
    set qa_track 26.875
    set x_qa 21.000
    foreach k {0 4} { buffer_strip_via msab $k 22.300 m2 }
    paint_wire m2 $x_qa 22.300 [sd_x msab 4] 22.300 0.30
    drop_via $x_qa 22.300 m2 m3
    paint_wire m3 $x_qa 22.300 $x_qa $qa_track
    drop_via $x_qa $qa_track m2 m3
    set x_ap [sd_x msab 2]
    buffer_strip_via msab 2 21.300 m3
    paint_wire m3 $x_ap 21.300 $x_ap 26.300
    buffer_strip_via mqo 0 26.300 m3

    # vr: MVR diode, MSB gates, MPR drain
    gate_strap mvr top
    gate_tie mvr 0 top 0
    sd_strap mvr even 16.500
    buffer_strip_via mvr 0 21.500 m3
    paint_wire m3 $x_vr 21.500 $x_vr 27.500
    buffer_strip_via mpr 1 27.500 m3

    # gn: MNF source and MNS drains up to the MPD and MPO gates
    set x_gn [sd_x mns 1]
    set gn_pads [expr {[gate_y mpo bottom] - 0.045}]
    buffer_strip_via mns 1 15.000 m3
    buffer_strip_via mnf 1 20.000 m3
    paint_wire m3 $x_gn 15.000 $x_gn $gn_pads
    paint_wire m1 [finger_x mpd 0] [gate_y mpd bottom] [finger_x mpo 0] [gate_y mpo bottom]
    gate_via mpo bottom 29.600 m2
    paint_wire m2 29.600 $gn_pads $x_gn $gn_pads 0.30
    drop_via $x_gn $gn_pads m2 m3

    # ---- PMOS cell ---------------------------------------------------------------
    # sp: pair sources and MP3 drain up to CSP
    set x_sp 2.800
    buffer_strip_via mp3 0 $track(sp) m2
    paint_wire m2 [sd_x ppair 0] $track(sp) [sd_x mp3 0] $track(sp) 0.32
    paint_wire m3 $x_sp $track(sp) $x_sp 37.100
    drop_via $x_sp $track(sp) m2 m3

    # x1 and x2: the pair's drains to the cascodes' sources
    paint_wire m2 [sd_x ppair 2] $track(x1) [sd_x pcas1 2] $track(x1) 0.32
    paint_wire m2 [sd_x ppair 4] $track(x2) [sd_x pcas2 2] $track(x2) 0.32
    foreach k {0 2} {
        buffer_strip_via pcas1 $k $track(x1) m2
        buffer_strip_via pcas2 $k $track(x2) m2
    }

    # vout: MCP2's drain and both cascodes' gates. At L = 0.15 um the
    # generator puts each finger's gate contact at alternate ends, so the
    # pads above and below are joined round the east side of MCP2.
    buffer_strip_via pcas2 1 $track(vout) m2
    set x_cg 15.800
    set pad_top [gate_y pcas1 top]
    set pad_bottom [gate_y pcas1 bottom]
    foreach pad [list $pad_top $pad_bottom] {
        paint_wire m1 [expr {[sd_x pcas1 0] + 0.165}] $pad $x_cg $pad
    }
    paint_wire m1 $x_cg $pad_bottom $x_cg $pad_top
    set x [on_grid [expr {([sd_x pcas1 2] + [sd_x pcas2 0]) / 2.0}]]
    set y [gate_via pcas1 top $x m2]
    paint_wire m2 $x $y $x $track(vout)

    # ap: MP1A and its dummy, MP3 gate, MQO and MSB drains, up to CCP
    set x_ap_up 27.650
    buffer_pad_via mp3 0 bottom m2
    paint_wire m2 [sd_x ppair 10] $track(ap) $x_ap_up $track(ap) 0.32
    paint_wire m3 $x_ap_up $track(ap) $x_ap_up 58.000
    drop_via $x_ap_up $track(ap) m2 m3

    # qa: MSA drain, MQD diode, MQO gate
    buffer_strip_via mqd 0 $qa_track m2
    buffer_strip_via mqd 2 $qa_track m2
    gate_tie mqd 0 top 0
    gate_tie mqd 1 top 2
    buffer_pad_via mqo 0 top m2
    paint_wire m2 [sd_x mqd 0] $qa_track [finger_x mqo 0] $qa_track 0.30

    # vdd: sources along one track, MNF's drain, up to the well's bar
    set vdd_track 28.400
    set x_vdd [sd_x mpa2 1]
    foreach {device k} {mp3 1 mqd 1 mpr 0 mpa2 1} {
        buffer_strip_via $device $k $vdd_track m2
    }
    paint_wire m2 [sd_x mp3 1] $vdd_track 40.900 $vdd_track 0.30
    drop_via $x_vdd $vdd_track m2 m3
    paint_wire m3 $x_vdd $vdd_track $x_vdd $bar_wells
    drop_via $x_vdd $bar_wells m1 m3
    set x [sd_x mnf 0]
    buffer_strip_via mnf 0 21.500 m3
    buffer_strip_via mqo 1 26.300 m3
    paint_wire m3 $x 21.500 $x $vdd_track
    drop_via $x $vdd_track m2 m3

    # pb: MPA strips and MPR, out to the east pin above the strips
    set pb_low [expr {[gate_y mpa2 top] + 0.045}]
    set pb_high [expr {[gate_y mpa1 bottom] - 0.045}]
    set pb_pin [expr {[gate_y mpa1 top] + 0.045}]
    gate_strap mpa2 top
    gate_strap mpa1 bottom
    gate_strap mpa1 top
    buffer_pad_via mpr 0 top m2
    gate_via mpa2 top 40.000 m2
    gate_via mpa1 bottom 40.000 m2
    gate_via mpa1 top 44.000 m2
    paint_wire m2 [finger_x mpr 0] $pb_low 40.000 $pb_low 0.30
    paint_wire m2 40.000 $pb_low 40.000 $pb_high 0.30
    paint_wire m2 44.000 $pb_pin 47.200 $pb_pin 0.30
    drop_via 47.200 $pb_pin m2 m3

    # na3 joins the two MPA strips at their east ends
    buffer_strip_via mpa2 4 29.000 m2
    buffer_strip_via mpa1 5 32.000 m2
    paint_wire m2 [sd_x mpa2 4] 29.000 [sd_x mpa1 5] 32.000

    # ---- resistor arrays ---------------------------------------------------------
    foreach {array positions top bottom} $buffer_resistors {
        buffer_series $array $positions $top $bottom
    }
    foreach {array k} {rn 0 rn 21 rp 0 rp 11} {
        buffer_dummy_segment $array $k $bar_arrays
    }

    # RNO and RND: rno and rnd at the west end, vss at the east end
    buffer_segment_to_bar rn 19 $bar_arrays
    buffer_segment_to_bar rn 20 $bar_arrays
    foreach {k y_pad y_turn x_up} [list 1 39.200 36.700 7.050 2 40.200 37.200 [sd_x mnd 1]] {
        set x [buffer_segment_x rn $k]
        drop_via $x $y_pad m1 m2
        paint_wire m2 $x $y_pad $x $y_turn 0.30
        paint_wire m2 $x $y_turn $x_up $y_turn 0.30
        drop_via $x_up $y_turn m2 m3
    }
    set x [sd_x mno 1]
    buffer_strip_via mno 1 13.300 m2
    paint_wire m2 $x 13.300 7.050 13.300 0.32
    drop_via 7.050 13.300 m2 m3
    paint_wire m3 7.050 13.300 7.050 36.700
    buffer_strip_via mnd 1 21.000 m3
    paint_wire m3 [sd_x mnd 1] 21.000 [sd_x mnd 1] 37.200

    # RPD and RPO: rpd and rpo at the bottom, vdd at the top
    foreach {k y_pad y_turn device} {1 39.200 37.300 mpd 2 40.200 36.700 mpo} {
        set x [buffer_segment_x rp $k]
        set x_down [sd_x $device 0]
        drop_via $x $y_pad m1 m2
        paint_wire m2 $x $y_pad $x $y_turn 0.30
        paint_wire m2 $x $y_turn $x_down $y_turn 0.30
        paint_wire m2 $x_down $y_turn $x_down 35.000 0.30
        buffer_strip_via $device 0 35.000 m2
    }
    foreach {k y} {9 58.200 10 59.200} {
        set x [buffer_segment_x rp $k]
        drop_via $x $y m1 m2
        paint_wire m2 $x $y $x $vdd_rail 0.30
    }

    # ---- capacitors --------------------------------------------------------------
    # Other metal3 must keep 1.34 um from a MiM top plate, so each top plate
    # is reached on metal4 from a via outside the caps.
    # bottom plates: CSP and CCN down to the bar, CCP up to the rail, CDN up
    # to the vdd track
    foreach x {12.000 20.000 34.000} {
        paint_rect m3 [expr {$x - 0.3}] $bar_arrays [expr {$x + 0.3}] 39.100
        drop_via $x $bar_arrays m1 m3
    }
    paint_rect m3 35.700 64.500 36.300 $vdd_rail
    drop_via 36.000 $vdd_rail m2 m3
    paint_rect m3 40.600 20.300 41.200 $vdd_track
    drop_via 40.900 $vdd_track m2 m3

    # top plates
    drop_via $x_sp 37.100 m3 m4
    paint_wire m4 $x_sp 37.100 $x_sp 39.800 0.60
    drop_via $x_an 37.000 m3 m4
    paint_wire m4 $x_an 37.000 37.000 37.000 0.60
    paint_wire m4 37.000 37.000 37.000 39.800 0.60
    drop_via $x_ap_up 58.000 m3 m4
    paint_wire m4 $x_ap_up 58.000 31.000 58.000 0.60
    drop_via $x_dn 20.100 m3 m4
    paint_wire m4 $x_dn 20.100 39.400 20.100 0.60

    # ---- ports -------------------------------------------------------------------
    set z_pin 5.000
    set vout_pin 26.500
    paint_wire m3 0.150 $z_pin $x_z $z_pin
    put_port z m3 0.150 $z_pin 1
    paint_wire m3 0.150 $vout_pin $x_vout $vout_pin
    put_port vout m3 0.150 $vout_pin 2
    paint_wire m3 47.200 $nb_track 47.850 $nb_track
    put_port nb m3 47.850 $nb_track 3
    paint_wire m3 47.200 $pb_pin 47.850 $pb_pin
    put_port pb m3 47.850 $pb_pin 4
    put_port vdd m2 0.500 $vdd_rail 5
    put_port vss m2 0.500 $vss_rail 6
}

buffer_draw
