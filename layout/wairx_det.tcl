cellname create wairx_det
load wairx_det
units microns
snap internal

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias between metal levels lower and upper, with a pad on every level
proc stack {x y lower upper {pad 0.4}} {
    set half [expr {$pad / 2.0}]
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# A single via with no pads, for wires that already enclose it
proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a kit device with its bounding box corner at (x, y); returns the box
proc device {name type x y {orient 0} args} {
    box $x $y $x $y
    set parameters [magic::gencell_defaults $type sg13g2 $args]
    set instance [magic::gencell_create $type sg13g2 $parameters $orient]
    select cell $instance
    identify $name
    return [box values]
}

proc port_label {name layer x y index} {
    box $x $y $x $y
    label $name c $layer
    port make $index
}

# UNIT ARRAY
# Every unit is a plain sg13_lv_nmos of 4 um by 0.13 um, drain strip on the
# left and source strip on the right. Strips rise on Metal2 through the unit;
# Metal3 tracks cross the diffusion and take the strips by Via2. Gates leave
# upwards on Metal3 stubs to the buses of the channel above the row.
set pitch 1.1
set unit_width 0.81
set track_y {3.65 2.75 1.95}
set track_width {0.6 0.4 0.4}
set bus_y {4.95 5.55 7.15}
set bus_layer {metal2 metal4 metal4}
set bus_width {0.3 0.4 0.4}

array set unit_gate  {P RFP N RFN D DGATE R VGATE X VSS}
array set unit_drain {P TAP N TAP D TAPREF R VGATE X VSS}
array set unit_prefix {P XMp N XMn D XD R XMrep X XE}
array set unit_count {P 0 N 0 D 0 R 0 X 0}

proc unit_row {x0 y0 pattern tracks buses} {
    global pitch unit_width track_y track_width bus_y bus_layer bus_width
    global unit_gate unit_drain unit_prefix unit_count
    set x_end [expr {$x0 + ([string length $pattern] - 1) * $pitch + $unit_width}]

    foreach net $tracks y $track_y width $track_width {
        if {$net ne ""} {hwire metal3 [expr {$y0 + $y}] $x0 $x_end $width}
    }
    foreach net $buses y $bus_y layer $bus_layer width $bus_width {
        if {$net ne ""} {hwire $layer [expr {$y0 + $y}] $x0 $x_end $width}
    }

    set slot 0
    foreach kind [split $pattern ""] {
        set x [expr {$x0 + $slot * $pitch}]
        set center [expr {$x + 0.405}]
        set name $unit_prefix($kind)$unit_count($kind)
        incr unit_count($kind)
        device $name sg13_lv_nmos $x $y0 0 w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 \
            diffcov 50

        # drain (left) and source (right) onto their tracks
        # Only the middle half of each strip is contacted, and the strips stay
        # on Metal1 up to their own track, because full strips on Metal1 and
        # Metal2 put most of TAP's 80 fF beside VSS and slowed the step.
        foreach strip [list [expr {$center - 0.255}] [expr {$center + 0.255}]] \
                net [list $unit_drain($kind) VSS] {
            set y [expr {$y0 + [lindex $track_y [lsearch $tracks $net]]}]
            rect metal1 [expr {$strip - 0.08}] [expr {min($y, $y0 + 2.0)}] [expr {$strip + 0.08}] [expr {max($y, $y0 + 2.0)}]
            rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.2}] [expr {$strip + 0.13}] [expr {$y + 0.2}]
            rect metal2 [expr {$strip - 0.1}] [expr {$y - 0.36}] [expr {$strip + 0.1}] [expr {$y + 0.36}]
            cut 1 $strip $y
            cut 2 $strip $y
        }

        # gate: down onto the top track, or up to a channel bus; the pad is
        # widened because the kit's gate pad is under the Metal2 minimum area
        set gate $unit_gate($kind)
        rect metal2 [expr {$center - 0.3}] [expr {$y0 + 4.255}] [expr {$center + 0.3}] [expr {$y0 + 4.545}]
        cut 2 $center [expr {$y0 + 4.4}]
        if {[lindex $tracks 0] eq $gate} {
            vwire metal3 $center [expr {$y0 + 3.35}] [expr {$y0 + 4.545}] 0.2
        } else {
            set index [lsearch $buses $gate]
            set y [expr {$y0 + [lindex $bus_y $index]}]
            vwire metal3 $center [expr {$y0 + 4.255}] [expr {$y + 0.15}] 0.2
            if {[lindex $bus_layer $index] eq "metal2"} {cut 2 $center $y} else {cut 3 $center $y}
        }
        incr slot
    }
}

# Rows B, R and A from the bottom. A and B hold the RF units and the dummy's
# units, A as groups P D D N / N D D P and B as A mirrored, so RFP, RFN and
# the dummy share the array's centre. The RF buses swap places between A and
# B, so each input sees one near and one far bus. Row R holds the replica.
set x0 15.0
set y_b 4.0
set y_r 11.55
set y_a 17.15
set groups {PDDN NDDP PDDN NDDP PDDN NDDP PDDN}
set row_a X[join $groups ""]X
set row_b [string reverse $row_a]
# The replica row keeps two dummy devices at each end, under the middle of
# the array; every extra dummy is one more device for the chain to simulate.
set row_r XX[string repeat R 11]XX
set replica_x [expr {$x0 + $pitch / 2 + 7 * $pitch}]

unit_row $x0 $y_b $row_b {VSS TAP TAPREF} {DGATE RFN RFP}
unit_row $replica_x $y_r $row_r {VSS VGATE ""} {VGATE "" ""}
unit_row $x0 $y_a $row_a {VSS TAP TAPREF} {DGATE RFP RFN}

# Guard ring
set ring_x1 [expr {$x0 - 1.4}]
set ring_x2 [expr {$x0 + 34.1}]
set ring_y1 2.8
set ring_y2 25.5
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect metal1 $x1 $y1 $x2 $y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
set ring_left [expr {$ring_x1 + 0.3}]
set ring_right [expr {$ring_x2 - 0.3}]

# VSS tracks onto the ring
foreach y0 [list $y_b $y_r $y_a] {
    set y [expr {$y0 + 3.65}]
    hwire metal3 $y $ring_left $ring_right 0.6
    stack $ring_left $y 1 3
    stack $ring_right $y 1 3
}

# INPUTS AND GATE BIAS
# RFP and RFN come in on Metal5 spines at the left edge. The two buses of a
# channel are 1.2 um apart, because at minimum space their coupling was the
# largest capacitance on either input.
set rfp_x 1.3
set rfn_x 3.3
set spine_y1 [expr {$y_b + 5.35}]
set spine_y2 [expr {$y_a + 7.35}]
vwire metal5 $rfp_x $spine_y1 $spine_y2 0.6
vwire metal5 $rfn_x $spine_y1 $spine_y2 0.6
foreach {y0 offset net} [list $y_b 5.55 RFN $y_b 7.15 RFP $y_a 5.55 RFP $y_a 7.15 RFN] {
    set y [expr {$y0 + $offset}]
    set x [expr {$net eq "RFP" ? $rfp_x : $rfn_x}]
    hwire metal4 $y [expr {$x - 0.3}] $x0 0.4
    cut 4 $x $y
}

# DGATE spine on Metal2 joins the two dummy gate buses
set dgate_x 4.6
vwire metal2 $dgate_x [expr {$y_b + 4.8}] [expr {$y_a + 5.1}] 0.4
foreach y0 [list $y_b $y_a] {
    hwire metal2 [expr {$y0 + 4.95}] [expr {$dgate_x - 0.2}] $x0 0.3
}

# Gate resistors, RFP and RFN at the bottom end
set res_x {5.6 7.6 9.6 11.6}
set res_bottom 12.7
set res_top [expr {$res_bottom + 3.11}]
foreach name {XRsp XRgp XRgn XRsn} x $res_x {
    device $name rppd [expr {$x - 0.25}] [expr {$res_bottom - 0.15}] 0 w 0.5 l 2.55 guard 0 bar 0
}
lassign $res_x rsp rgp rgn rsn

# top ends: DGATE pair joined on Metal3, VGATE pair up to the replica bus
cut 2 $rsp $res_top
cut 2 $rsn $res_top
hwire metal2 $res_top [expr {$rsn - 0.3}] [expr {$rsn + 0.3}] 0.37
hwire metal3 $res_top [expr {$rsp - 0.2}] [expr {$rsn + 0.2}]
hwire metal2 $res_top [expr {$dgate_x - 0.2}] $rsp
set vgate_bus_y [expr {$y_r + 4.95}]
foreach x [list $rgp $rgn] {
    vwire metal2 $x $res_top [expr {$vgate_bus_y + 0.15}]
}
hwire metal2 $vgate_bus_y [expr {$rgp - 0.15}] $replica_x

# bottom ends onto the spines on Metal4
hwire metal2 $res_bottom $rsp $rgp
hwire metal2 $res_bottom $rgn $rsn
set rfp_join [expr {($rsp + $rgp) / 2}]
set rfn_join [expr {($rgn + $rsn) / 2}]
stack $rfp_join $res_bottom 2 4
stack $rfn_join $res_bottom 2 4
hwire metal4 $res_bottom [expr {$rfp_x - 0.3}] $rfp_join 0.4
cut 4 $rfp_x $res_bottom
set rfn_y 11.9
vwire metal4 $rfn_join $rfn_y $res_bottom 0.4
hwire metal4 $rfn_y [expr {$rfn_x - 0.3}] $rfn_join 0.4
cut 4 $rfn_x $rfn_y

# replica drains (VGATE track) to the replica gate bus
set vgate_track_y [expr {$y_r + 2.75}]
set vgate_jog_x 12.4
hwire metal3 $vgate_track_y [expr {$vgate_jog_x - 0.2}] $replica_x 0.4
cut 2 $vgate_jog_x $vgate_track_y
vwire metal2 $vgate_jog_x [expr {$vgate_track_y - 0.2}] [expr {$vgate_bus_y + 0.15}]

# TAP AND TAPREF
set tap_x [expr {$ring_x2 + 1.15}]
set tapref_x [expr {$tap_x + 1.1}]
foreach y0 [list $y_b $y_a] {
    hwire metal3 [expr {$y0 + 2.75}] $x0 [expr {$tap_x + 0.25}] 0.4
    cut 3 $tap_x [expr {$y0 + 2.75}]
    hwire metal3 [expr {$y0 + 1.95}] $x0 [expr {$tapref_x + 0.25}] 0.4
    cut 3 $tapref_x [expr {$y0 + 1.95}]
}
vwire metal4 $tap_x [expr {$y_b + 1.75}] [expr {$y_a + 2.95}] 0.5
vwire metal4 $tapref_x [expr {$y_b + 1.75}] [expr {$y_a + 2.95}] 0.5

# LOADS AND CASCODES
# XMR0 and XDR0 are each two series halves of 7.25 um, stacked A B B A from
# the top. Their output ends face the cascodes at the right.
set load_x [expr {$tapref_x + 1.25}]
set load_y {18.6 15.4 12.2 9.0}
set load_left [expr {$load_x + 0.15}]
set load_right [expr {$load_x + 7.96}]
foreach name {XMR0a XDR0a XDR0b XMR0b} y $load_y {
    device $name rppd $load_x [expr {$y - 1.0}] 90 w 2 l 7.25 guard 0 bar 0
}
lassign $load_y load_a1 load_b1 load_b2 load_a2

# series joints: B on Metal2, A on Metal4 past the B joint
vwire metal2 $load_left $load_b2 $load_b1 0.37
stack $load_left $load_a1 2 4
stack $load_left $load_a2 2 4
vwire metal4 $load_left $load_a2 $load_a1 0.4

# cascodes beside the output ends, outer strips on TAP or TAPREF
set casc_x [expr {$load_x + 8.11 + 0.6}]
foreach name {XMc XDc} y [list $load_a2 $load_b2] {
    device $name sg13_lv_nmos $casc_x [expr {$y - 0.66}] 90 w 3 l 0.13 nf 2 topc 1 botc 0 conn_gates 1
    # drain strip to the load end
    hwire metal2 $y $load_right [expr {$casc_x + 1.0}] 0.2
}
set casc_tap_x [expr {$casc_x + 0.6}]
foreach y [list $load_a2 $load_b2] source_x [list $tap_x $tapref_x] {
    set feed_y [expr {$y - 1.5}]
    hwire metal3 $feed_y [expr {$source_x - 0.25}] [expr {$casc_tap_x + 0.15}]
    cut 3 $source_x $feed_y
    vwire metal3 $casc_tap_x [expr {$feed_y - 0.15}] [expr {$y + 0.66}] 0.3
    cut 2 $casc_tap_x [expr {$y - 0.51}]
    cut 2 $casc_tap_x [expr {$y + 0.51}]
}

# BIAS ROWS
# Small devices are turned by 90 degrees (drain strip on top, gate on the
# right) or 270 (drain strip below, gate on the left), so strips leave up or
# down on Metal2 and gates on Metal3 without meeting. Every net runs along
# Metal4 tracks in the bands between the rows.
proc mos {name type orient x y w l nf args} {
    # Narrow devices get no Via1 on their strips: at these widths the kit's
    # strip vias crowd the gate via. Their strips run out on Metal1, away
    # from the gate, to a Via1 of their own.
    set small [expr {$w < 2}]
    if {$small} {lappend args viasrc 0 viadrn 0}
    lassign [device $name $type $x $y $orient w $w l $l nf $nf topc 1 botc 0 {*}$args] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set finger [expr {$l + 0.38}]
    # diffusion centre below the box centre: poly end under an NMOS, n-well under a PMOS
    set shift [expr {$type eq "sg13_lv_pmos" ? 0.03 : 0.095}]
    set gate_offset [expr {-$shift + $w / 2.0 + 0.22}]
    set reach [expr {$small ? 0.55 : 0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set offset [expr {($nf / 2.0 - $k) * $finger}]
        switch $orient {
            0 {
                set sx [expr {$cx - $offset}]
                set sy [expr {$cy - $shift - ($small ? $reach : $w / 2.0 - 0.2)}]
                if {$small} {rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.13}] [expr {$cy - $shift}]}
            }
            90 {
                set sx [expr {$cx - $shift - $reach}]
                set sy [expr {$cy + $offset}]
                if {$small} {rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.13}] [expr {$cx - $shift}] [expr {$sy + 0.13}]}
            }
            270 {
                set sx [expr {$cx + $shift + $reach}]
                set sy [expr {$cy - $offset}]
                if {$small} {rect metal1 [expr {$cx + $shift}] [expr {$sy - 0.13}] [expr {$sx + 0.15}] [expr {$sy + 0.13}]}
            }
        }
        lappend strips [list $sx $sy $small]
    }
    # the kit's gate pad is under the Metal2 minimum area
    switch $orient {
        0 {
            set gate [list $cx [expr {$cy + $gate_offset}]]
            if {$nf == 1} {rect metal2 [expr {$cx - 0.1}] [expr {$cy + $gate_offset - 0.145}] [expr {$cx + 0.1}] [expr {$cy + $gate_offset + 0.6}]}
        }
        90  {set gate [list [expr {$cx + $gate_offset}] $cy]}
        270 {set gate [list [expr {$cx - $gate_offset}] $cy]}
    }
    lassign $gate gx gy
    if {$orient != 0 && $small} {
        rect metal2 [expr {$gx - 0.145}] [expr {$gy - 0.25}] [expr {$gx + 0.145}] [expr {$gy + 0.25}]
    } elseif {$orient != 0} {
        set outward [expr {$orient == 90 ? 0.6 : -0.6}]
        rect metal2 [expr {$gx - 0.145 * ($orient == 90 ? 1 : -1)}] [expr {$gy - 0.1}] [expr {$gx + $outward}] [expr {$gy + 0.1}]
    }
    return [list $strips $gate]
}

# Metal2 from a strip to a Metal4 track; shift moves along a turned strip
proc strip_drop {point track_y {shift 0}} {
    lassign $point x y small
    set x [expr {$x + $shift}]
    set direction [expr {$track_y > $y ? 1 : -1}]
    if {$small} {cut 1 $x $y}
    vwire metal2 $x [expr {$y - $direction * 0.15}] [expr {$track_y + $direction * 0.25}] 0.2
    rect metal3 [expr {$x - 0.15}] [expr {$track_y - 0.25}] [expr {$x + 0.15}] [expr {$track_y + 0.25}]
    cut 2 $x $track_y
    cut 3 $x $track_y
}

# Metal3 from a gate pad to a Metal4 track
proc gate_drop {point track_y} {
    lassign $point x y
    set direction [expr {$track_y > $y ? 1 : -1}]
    cut 2 $x $y
    vwire metal3 $x [expr {$y - $direction * 0.15}] [expr {$track_y + $direction * 0.15}] 0.2
    cut 3 $x $track_y
}

proc strip {terminals index} {lindex [lindex $terminals 0] $index}
proc gate {terminals} {lindex $terminals 1}

set base [expr {$ring_y2 + 0.7}]
foreach {net offset} {
    VSS 0 CTAP 0.6 SN 1.2
    VGATE 5.9 VCAS 6.5 BIAS_OFF 7.1 SEL0 7.7 SEL1 8.3 SEL2 8.9 BIAS_ON 9.5
    VDD 12.3 VBP 13.1
} {
    set track($net) [expr {$base + $offset}]
}
set y_n [expr {$base + 1.8}]
set y_p [expr {$base + 10.1}]
set y_top [expr {$base + 13.7}]
set riser_vgate 12.9
set riser_bias_off 13.6
set riser_vcas [expr {$casc_x + 3.4}]
set riser_sel {72.4 73.0 73.6}
set riser_vdd 74.2
set x_right 75.0

# NMOS row
set t [mos XMoff sg13_lv_nmos 90 14.5 $y_n 0.5 0.13 1]
strip_drop [strip $t 0] $track(VGATE)
strip_drop [strip $t 1] $track(VSS)
gate_drop [gate $t] $track(BIAS_OFF)

set t [mos XMcoff sg13_lv_nmos 90 16.5 $y_n 0.5 0.13 1]
strip_drop [strip $t 0] $track(VCAS)
strip_drop [strip $t 1] $track(VSS)
gate_drop [gate $t] $track(BIAS_OFF)

set t [mos XMcd sg13_lv_nmos 90 18.5 $y_n 2.4 0.13 1]
strip_drop [strip $t 0] $track(VCAS)
strip_drop [strip $t 1] $track(CTAP)
gate_drop [gate $t] $track(VCAS)

# XMrd upright: even strips VSS, odd strips CTAP, joined on Metal3
set t [mos XMrd sg13_lv_nmos 0 22.5 $y_n 3 0.13 12 conn_gates 1]
set rd_mid [expr {$y_n + 1.68}]
set rd_strips [lindex $t 0]
hwire metal3 [expr {$rd_mid + 0.8}] [expr {[lindex $rd_strips 1 0] - 0.2}] [expr {[lindex $rd_strips 11 0] + 0.2}]
hwire metal3 [expr {$rd_mid - 0.8}] [expr {[lindex $rd_strips 0 0] - 0.2}] [expr {[lindex $rd_strips 12 0] + 0.2}]
foreach point $rd_strips index [lsearch -all $rd_strips *] {
    cut 2 [lindex $point 0] [expr {$rd_mid + ($index % 2 ? 0.8 : -0.8)}]
}
strip_drop [strip $t 0] $track(VSS)
strip_drop [strip $t 1] $track(CTAP)
lassign [gate $t] gate_x gate_y
cut 2 $gate_x $gate_y
vwire metal3 $gate_x [expr {$rd_mid + 0.8}] [expr {$gate_y + 0.15}] 0.2

# NAND gates of the leg select, SELk = not (DLk and BIAS_ON); the pull-up
# pair sits above the pull-down pair, sharing its Metal2 and Metal3 risers.
set columns {30.0 34.7 39.4}
foreach k {0 1 2} x $columns {
    set a [mos XSn${k}a sg13_lv_nmos 90 $x $y_n 0.5 0.13 1]
    set b [mos XSn${k}b sg13_lv_nmos 0 [expr {$x + 2.0}] $y_n 0.5 0.13 1]
    set pa [mos XSp${k}a sg13_lv_pmos 90 [expr {$x - 0.13}] $y_p 0.5 0.13 1]
    set pb [mos XSp${k}b sg13_lv_pmos 90 [expr {$x + 2.9}] $y_p 0.5 0.13 1]

    strip_drop [strip $a 0] $track(SEL$k)
    strip_drop [strip $pa 1] $track(SEL$k)
    strip_drop [strip $pb 1] $track(SEL$k)
    strip_drop [strip $a 1] $track(SN)
    strip_drop [strip $b 0] $track(SN)
    hwire metal4 $track(SN) [expr {[lindex [strip $a 1] 0] - 0.15}] [expr {[lindex [strip $b 0] 0] + 0.15}]
    strip_drop [strip $b 1] $track(VSS)
    strip_drop [strip $pa 0] $track(VDD)
    strip_drop [strip $pb 0] $track(VDD)

    # DLk joins both gates and rises to the top edge
    lassign [gate $a] gate_x gate_y
    cut 2 $gate_x $gate_y
    cut 2 {*}[gate $pa]
    vwire metal3 $gate_x [expr {$gate_y - 0.15}] $y_top 0.2
    port_label DL$k metal3 $gate_x [expr {$y_top - 0.2}] [expr {7 + $k}]

    gate_drop [gate $b] $track(BIAS_ON)
    gate_drop [gate $pb] $track(BIAS_ON)
}
# the last pull-up gate carries BIAS_ON on to the top edge
set riser_bias_on [lindex [gate $pb] 0]

# PMOS row: current sources for VGATE and VCAS
set t [mos XMsrc sg13_lv_pmos 90 14.5 $y_p 12 0.26 1]
strip_drop [strip $t 0] $track(VDD) -5.0
strip_drop [strip $t 1] $track(VGATE) -2.0
gate_drop [gate $t] $track(VBP)

set t [mos XMcsrc sg13_lv_pmos 90 44.2 $y_p 9.6 0.26 1]
strip_drop [strip $t 0] $track(VDD) -4.0
strip_drop [strip $t 1] $track(VCAS) -3.0
gate_drop [gate $t] $track(VBP)

# n-well and its tap under the VDD track
rect nwell 13.2 [expr {$y_p - 0.2}] 55.6 [expr {$track(VDD) + 0.6}]
rect metal1 13.6 [expr {$track(VDD) - 0.3}] 55.2 [expr {$track(VDD) + 0.3}]
rect nsd 13.6 [expr {$track(VDD) - 0.3}] 55.2 [expr {$track(VDD) + 0.3}]
rect nsc 13.75 [expr {$track(VDD) - 0.15}] 55.05 [expr {$track(VDD) + 0.15}]
foreach x {28.4 55.0} {stack $x $track(VDD) 1 4}

# Tracks of the bands
hwire metal4 $track(VSS) 13.9 44.5
hwire metal4 $track(CTAP) 19.0 24.0
hwire metal4 $track(VGATE) [expr {$riser_vgate - 0.15}] 27.0
hwire metal4 $track(VCAS) 16.1 [expr {$riser_vcas + 0.15}]
hwire metal4 $track(BIAS_OFF) [expr {$riser_bias_off - 0.15}] 18.0
foreach k {0 1 2} riser $riser_sel x $columns {
    hwire metal4 $track(SEL$k) [expr {$x - 0.4}] [expr {$riser + 0.15}]
}
hwire metal4 $track(BIAS_ON) 32.0 [expr {$riser_bias_on + 0.15}]
hwire metal4 $track(VDD) 13.2 [expr {$riser_vdd + 0.15}] 0.6
hwire metal4 $track(VBP) 26.0 54.5

# VSS band onto the guard ring
foreach x {21.5 30.0 44.0} {
    stack $x $track(VSS) 3 4
    vwire metal3 $x [expr {$ring_y2 - 0.3}] $track(VSS) 0.4
    stack $x [expr {$ring_y2 - 0.3}] 1 3
}

# Risers
gate_drop [list $riser_vgate $vgate_bus_y] $track(VGATE)
foreach x [list $riser_bias_off $riser_bias_on] net {BIAS_OFF BIAS_ON} index {13 12} {
    cut 3 $x $track($net)
    vwire metal3 $x [expr {$track($net) - 0.15}] $y_top 0.2
    port_label $net metal3 $x [expr {$y_top - 0.2}] $index
}
cut 2 $riser_vcas $load_a2
cut 2 $riser_vcas $load_b2
vwire metal3 $riser_vcas [expr {$load_a2 - 0.15}] [expr {$track(VCAS) + 0.15}] 0.2
cut 3 $riser_vcas $track(VCAS)

# CAPACITORS
# Both sit over the bias rows, bottom plates on VSS through the VSS band.
device XCgate cap_cmim 14.0 [expr {$base - 0.3}] 0 w 10 l 10 guard 0
device XCcas cap_cmim 28.5 [expr {$base - 0.3}] 0 w 5 l 5 guard 0
cut 4 19.6 $track(VSS)
cut 4 31.6 $track(VSS)
proc top_plate {x1 y1 x2 y2 via_x via_y} {
    rect metal6 $x1 $y1 $x2 $y2
    rect metal5 [expr {$via_x - 0.6}] [expr {$via_y - 0.6}] [expr {$via_x + 0.6}] [expr {$via_y + 0.6}]
    rect via5 [expr {$via_x - 0.45}] [expr {$via_y - 0.45}] [expr {$via_x + 0.45}] [expr {$via_y + 0.45}]
    cut 4 $via_x $via_y
}
top_plate 18.8 [expr {$base + 5.05}] 26.95 [expr {$track(VGATE) + 0.85}] 26.1 $track(VGATE)
top_plate 30.8 [expr {$base + 2.8}] 36.45 [expr {$track(VCAS) + 0.85}] 35.7 $track(VCAS)

# LEGS
# XL legs under the DOUT line and XDL legs over the DREF line, mirrored, so
# both outputs carry the same drain stubs.
set legs {XL1 XDL1 0.3 65.6 XL2 XDL2 0.6 67.4 XL3 XDL3 1.2 69.4}
set sel_low {4.8 4.2 3.6}
set sel_high {16.4 17.0 17.6}
set vdd_low 5.5
set vdd_high 15.7
foreach {low high w x} $legs k {0 1 2} {
    foreach name [list $low $high] orient {90 270} y {6.2 13.57} load [list $load_a2 $load_b2] \
            vdd [list $vdd_low $vdd_high] sel [list [lindex $sel_low $k] [lindex $sel_high $k]] {
        set t [mos $name sg13_lv_pmos $orient $x $y $w 0.13 1]
        strip_drop [strip $t 0] $load
        strip_drop [strip $t 1] $vdd
        cut 1 [lindex [strip $t 1] 0] $vdd
        gate_drop [gate $t] $sel
        hwire metal4 $sel [expr {[lindex [gate $t] 0] - 0.15}] [expr {[lindex $riser_sel $k] + 0.15}]
    }
}
foreach y [list $vdd_low $vdd_high] {
    rect nwell 65.0 [expr {$y - 0.6}] 71.9 [expr {$y == $vdd_low ? 7.95 : 16.3}]
    rect metal1 65.3 [expr {$y - 0.3}] 71.6 [expr {$y + 0.3}]
    rect nsd 65.3 [expr {$y - 0.3}] 71.6 [expr {$y + 0.3}]
    rect nsc 65.45 [expr {$y - 0.15}] 71.45 [expr {$y + 0.15}]
}
rect nwell 65.0 13.4 71.9 16.3
hwire metal4 $vdd_low 65.2 [expr {$riser_vdd + 0.15}]
hwire metal4 $vdd_high [expr {$load_right - 0.2}] [expr {$riser_vdd + 0.15}]
foreach k {0 1 2} riser $riser_sel {
    vwire metal3 $riser [expr {[lindex $sel_low $k] - 0.15}] [expr {$track(SEL$k) + 0.15}] 0.2
    foreach y [list [lindex $sel_low $k] [lindex $sel_high $k] $track(SEL$k)] {cut 3 $riser $y}
}
vwire metal3 $riser_vdd [expr {$vdd_low - 0.15}] [expr {$track(VDD) + 0.15}] 0.2
foreach y [list $vdd_low $vdd_high $track(VDD)] {cut 3 $riser_vdd $y}

# load ends on VDD
vwire metal2 $load_right $load_b1 $load_a1 0.37
stack $load_right $vdd_high 2 4

# OUTPUTS
# DOUT and DREF leave the cascode drains on Metal4 at the same heights as
# their loads and legs, straight to the right edge.
foreach y [list $load_a2 $load_b2] {
    stack [expr {$casc_x + 1.8}] $y 2 4
    hwire metal4 $y [expr {$casc_x + 1.6}] $x_right
}

# PORTS
port_label VDD metal3 20.0 [expr {$y_top - 0.2}] 1
vwire metal3 20.0 [expr {$track(VDD) - 0.15}] $y_top 0.2
cut 3 20.0 $track(VDD)
port_label VSS metal1 30.0 [expr {$ring_y1 + 0.3}] 2
port_label RFP metal5 $rfp_x 16.0 3
port_label RFN metal5 $rfn_x 16.0 4
port_label DOUT metal4 [expr {$x_right - 0.2}] $load_a2 5
port_label DREF metal4 [expr {$x_right - 0.2}] $load_b2 6
vwire metal3 25.0 [expr {$y_top - 0.5}] $y_top 0.3
port_label VBN metal3 25.0 [expr {$y_top - 0.2}] 10
vwire metal3 27.6 [expr {$track(VBP) - 0.15}] $y_top 0.2
cut 3 27.6 $track(VBP)
port_label VBP metal3 27.6 [expr {$y_top - 0.2}] 11

select top cell
gds write wairx_det.gds
quit -noprompt
