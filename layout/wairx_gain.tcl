units microns
snap internal

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Both ends reach 0.15 um past the given points to enclose a via there
proc vwire {layer x y1 y2 {width 0.3} {end 0.15}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($y1, $y2) - $end}]
    set high [expr {max($y1, $y2) + $end}]
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc pad {layer x y {width 0.4} {height 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A single cut of via1 to via4, for wires that already enclose it
proc cut {level x y} {
    pad via$level $x $y 0.2 0.2
}

# Vias from metal lower up to metal upper, with a pad on every level
proc stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        pad metal$level $x $y
    }
    for {set level $lower} {$level < $upper} {incr level} {
        cut $level $x $y
    }
}

# Place a kit device with its cell origin, the centre of its bounding box, at (x, y)
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc port_label {name layer x y index} {
    pad $layer $x $y 0.2 0.2
    label $name c $layer
    port make $index
}

# A row of fingers with a track across each end of the strips, even strips
# on the lower track and odd ones on the upper, and the ring tied to the
# lower; returns the first and last strip and the ring's x
proc finger_row {name type x y finger nf lower upper} {
    device $name $type $x $y w $finger l 0.26 nf $nf guard 1 topc 1 botc 1
    set first [expr {$x - $nf * 0.32}]
    set last [expr {$first + $nf * 0.64}]
    set ring [expr {$x - $nf * 0.32 - 0.51}]
    for {set i 0} {$i <= $nf} {incr i} {
        cut 2 [expr {$first + $i * 0.64}] [expr {$i % 2 ? $upper : $lower}]
    }
    stack $ring $lower 1 3
    return [list $first $last $ring]
}

# STAGE
# One cell per stage, from its schematic sizes in um. Every row of devices
# carries its nets on tracks across the source and drain strips, even strips
# on the first net and odd ones on the second, and Metal4 runs vertically
# between rows. The pair is the exception, see PAIR below.
proc stage {cell pair_w pair_ng tail_w tail_ng head_w head_ng load_w load_l cap_w} {
    cellname create $cell
    load $cell

    # The ports sit at the same heights in every stage, so that the outputs
    # of one stage and the inputs of the next meet where the cells abut.
    # The input tracks pass below the pair's gate row and never under a drain,
    # and the two tail rows sit below them.
    set tail_finger [expr {double($tail_w) / $tail_ng}]
    set track(INP) [expr {9.8 + 2 * $tail_finger}]
    set track(INN) [expr {$track(INP) + 1.2}]
    set finger [expr {double($pair_w) / $pair_ng}]
    set pair_y [expr {$track(INN) + 1.2 + $finger / 2.0}]

    # Only the middle of each strip is contacted (30 % of a 10 um finger, half
    # of a narrow one), so that drain and source metal face each other over a
    # short length. The silicided diffusion carries the rest of the finger.
    # The extraction does not see its resistance, about 10 mV of source drop
    # at the far end of a finger of gain4. Sources take their track below the
    # contacts and drains above, on Metal1 extensions.
    set coverage [expr {$finger > 5 ? 30 : 50}]
    set contact_half [expr {($finger - 0.14) * $coverage / 200.0}]
    set tail_width [expr {$finger > 5 ? 0.6 : 0.3}]
    set track(TAIL) [expr {$pair_y - $contact_half - 0.3 - $tail_width / 2.0}]
    set track(OUTP) [expr {$pair_y + $contact_half + 0.45}]
    set track(OUTN) [expr {$track(OUTP) + 1.5}]

    # HORIZONTAL PLAN
    set unit_nf [expr {$pair_ng / 2}]
    set unit_half [expr {($unit_nf * 0.51 + 0.3) / 2.0}]
    set unit_pitch [expr {2 * $unit_half + 1.0}]
    set load_pitch 4.4
    set plate_half [expr {$cap_w / 2.0 + 0.6}]
    set cap_dx [expr {$plate_half + 0.8}]
    set cap_y $track(INN)
    set tail_rows [list [expr {($tail_ng + 1) / 2}] [expr {$tail_ng / 2}]]
    set tail_half [expr {[lindex $tail_rows 0] * 0.32 + 0.71}]
    set core [expr {max(1.5 * $unit_pitch + $unit_half + 0.6, 1.5 * $load_pitch + 1.7, \
                        $cap_dx + $plate_half, $tail_half + 1.2)}]
    set xc [expr {$core + 1.0}]
    set vbn_x [expr {$xc - $tail_half - 0.8}]
    set clamp_x(OUTP) [expr {$xc + $core + 0.6}]
    set clamp_x(OUTN) [expr {$clamp_x(OUTP) + 2.0}]
    set off_x [expr {$clamp_x(OUTN) + 1.2}]
    set width [expr {$off_x + 0.8}]

    # TAIL
    # Two rows, VSS and TAIL tracks across each, gate out on top.
    set tail_y [list [expr {$tail_finger / 2.0 + 2.3}] [expr {1.5 * $tail_finger + 4.3}]]
    foreach nf $tail_rows y $tail_y row {0 1} {
        set vss($row) [expr {$y - 1.2}]
        set tail($row) [expr {$y + 1.2}]
        lassign [finger_row tail$row sg13_lv_nmos $xc $y $tail_finger $nf $vss($row) $tail($row)] first last ring
        hwire metal3 $vss($row) [expr {min($ring - 0.2, $xc - 2.0)}] [expr {max($last + 0.2, $xc + 2.0)}] 0.5
        hwire metal3 $tail($row) [expr {$first - 0.2}] [expr {$last + 0.2}] 0.5
        set gate [expr {$y + $tail_finger / 2.0 + 0.22}]
        rect metal2 [expr {$vbn_x - 0.15}] [expr {$gate - 0.145}] [expr {$last - 0.22}] [expr {$gate + 0.145}]
        hwire metal2 [expr {2 * $y - $gate}] [expr {$first + 0.22}] [expr {$last - 0.22}] 0.29
    }
    vwire metal2 $vbn_x 0 [expr {$gate + 0.145}] 0.3 0

    # PAIR
    # Units A B B A, XINP as A with its drains on OUTN. The gates leave at
    # the bottom and drop to their Metal3 tracks on Metal2 stubs beside each
    # unit. Every strip meets only its own track: sources extend down to
    # TAIL, drains up to their output, OUTN above OUTP.
    set gate_net {INP INN INN INP}
    set drain_net {OUTN OUTP OUTP OUTN}
    for {set unit 0} {$unit < 4} {incr unit} {
        set ux [expr {$xc + ($unit - 1.5) * $unit_pitch}]
        # With gate contacts on one side only, the channel sits 0.095 um above
        # the cell's centre.
        device pair$unit sg13_lv_nmos $ux [expr {$pair_y - 0.095}] \
            w $finger l 0.13 nf $unit_nf guard 0 topc 0 botc 1 viasrc 0 viadrn 0 \
            diffcov $coverage
        set first [expr {$ux - $unit_nf * 0.255}]
        set last [expr {$first + $unit_nf * 0.51}]
        for {set i 0} {$i <= $unit_nf} {incr i} {
            set x [expr {$first + $i * 0.51}]
            if {$i % 2} {
                set y $track([lindex $drain_net $unit])
                rect metal1 [expr {$x - 0.13}] $pair_y [expr {$x + 0.13}] [expr {$y + 0.15}]
            } else {
                set y $track(TAIL)
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $pair_y
            }
            cut 1 $x $y
        }
        set stub [expr {$unit < 2 ? $first - 0.5 : $last + 0.5}]
        set gate [expr {$pair_y - $finger / 2.0 - 0.22}]
        set net [lindex $gate_net $unit]
        rect metal2 [expr {min($stub - 0.15, $first + 0.155)}] [expr {$gate - 0.145}] \
            [expr {max($stub + 0.15, $last - 0.155)}] [expr {$gate + 0.145}]
        # Joins the kit's Metal1 gate pads, which sit closer than M1.b allows
        hwire metal1 $gate [expr {$first + 0.295}] [expr {$last - 0.295}] 0.21
        vwire metal2 $stub $gate $track($net)
        cut 2 $stub $track($net)
        set reach($net) [expr {$stub + 0.15}]
        if {$unit == 0} {set pair_left [expr {$first - 0.2}]}
        if {$unit == 1} {set inner_left [expr {$first - 0.2}]}
        set pair_right [expr {$last + 0.2}]
    }
    hwire metal3 $track(INP) 0 $reach(INP)
    hwire metal3 $track(INN) 0 [expr {max($reach(INN), $xc + $cap_dx + 0.2)}]
    hwire metal2 $track(TAIL) $pair_left $pair_right $tail_width

    # TAIL AND VSS STRAPS
    # Up to 7 mA rises on 2 um of Metal4 at the axis, VSS falls beside it
    vwire metal4 $xc $tail(0) $track(TAIL) 2.0
    hwire metal3 $track(TAIL) [expr {$xc - 0.8}] [expr {$xc + 0.8}] 0.4
    foreach dx {-0.6 0 0.6} {
        set x [expr {$xc + $dx}]
        foreach y [list $tail(0) $tail(1) $track(TAIL)] {cut 3 $x $y}
        cut 2 $x $track(TAIL)
    }
    foreach x [list [expr {$xc - 1.6}] [expr {$xc + 1.6}]] {
        vwire metal4 $x 0.4 $vss(1) 0.4
        foreach y [list 0.4 $vss(0) $vss(1)] {cut 3 $x $y}
    }

    # LOADS
    # Each load is two parallel halves, placed A B A B with XRLN
    # as A, so that each cross-coupled capacitor meets an inner load strap.
    set pair_top [expr {$pair_y + $finger / 2.0}]
    set cap_via [expr {max($cap_y + $plate_half + 1.0, $track(OUTN))}]
    set load_half [expr {$load_l / 2.0 + 0.61}]
    set load_y [expr {max($cap_via + 0.82, $pair_top, $track(OUTN) + 0.5) + 0.8 + $load_half}]
    set head [expr {$load_l / 2.0 + 0.24}]
    set vddl_y [expr {$load_y + $head}]
    for {set position 0} {$position < 4} {incr position} {
        set lx [expr {$xc + ($position - 1.5) * $load_pitch}]
        set net [expr {$position % 2 ? "OUTP" : "OUTN"}]
        device load$position rppd $lx $load_y w [expr {$load_w / 2.0}] l $load_l bar 0 guard 0
        set bottom [expr {$load_y - $head}]
        cut 2 $lx $bottom
        pad metal3 $lx $bottom 0.3 0.5
        cut 3 $lx $bottom
        vwire metal4 $lx $track($net) $bottom
        stack $lx $track($net) 2 4
        set cut_reach [expr {max(0.45, $load_w / 4.0 - 0.35)}]
        foreach dx [list -$cut_reach 0 $cut_reach] {cut 2 [expr {$lx + $dx}] $vddl_y}
        set strap($position) $lx
    }
    set load_span [expr {1.5 * $load_pitch + 1.5}]
    hwire metal3 $vddl_y [expr {$xc - $load_span}] [expr {$xc + $load_span}]
    hwire metal2 $track(OUTP) [expr {min($inner_left, $strap(1) - 0.2)}] [expr {$clamp_x(OUTP) + 0.2}]
    hwire metal2 $track(OUTN) [expr {min($pair_left, $strap(0) - 0.2)}] [expr {$clamp_x(OUTN) + 0.2}]

    # CROSS-COUPLED CAPACITORS
    # XCCP left of the axis and XCCN right of it. The top plate reaches the
    # load strap of its output above the bottom plate; the bottom plate
    # drops to its input track under the capacitor's centre.
    foreach side {-1 1} input {INP INN} position {1 2} {
        set cx [expr {$xc + $side * $cap_dx}]
        # The kit's MIM rules allow 1.14 um of contact, so 1.54 um of MIM; the
        # generator's own minimum of 2 um is lowered to draw gain1's capacitors.
        device cap$input cap_cmim $cx $cap_y w $cap_w l $cap_w wmin 1.54 lmin 1.54 guard 0
        pad metal4 $cx $track($input)
        cut 3 $cx $track($input)
        cut 4 $cx $track($input)
        set sx $strap($position)
        rect metal6 [expr {$sx - 0.82}] $cap_y [expr {$sx + 0.82}] [expr {$cap_via + 0.82}]
        pad metal5 $sx $cap_via 0.9 0.9
        pad via5 $sx $cap_via 0.62 0.62
        pad metal4 $sx $cap_via
        cut 4 $sx $cap_via
    }

    # OUTPUT CLAMPS
    # Right of the pair and just below the ports, each under the Metal4 jog
    # that takes its output down to the input height of the next stage.
    set y [expr {$track(INP) - 1.6}]
    foreach net {OUTP OUTN} input {INP INN} {
        set dx $clamp_x($net)
        set mid [expr {$y - 0.095}]
        set gx [expr {$dx - 0.255}]
        device clamp$net sg13_lv_nmos $gx $y w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
        cut 2 $dx $mid
        pad metal3 $dx $mid 0.26 0.6
        cut 3 $dx $mid
        vwire metal4 $dx $mid $track($net)
        cut 3 $dx $track($input)
        stack $dx $track($net) 2 4
        hwire metal3 $track($input) [expr {$dx - 0.15}] $width
        set source [expr {$dx - 0.51}]
        cut 2 $source $mid
        foreach x [list $source $dx] {
            rect metal2 [expr {$x - 0.1}] [expr {$mid - 0.6}] [expr {$x + 0.1}] [expr {$mid + 0.22}]
        }
        vwire metal3 $source 0.4 [expr {$mid + 0.2}] 0.26
        # The kit's Metal2 pad on so narrow a gate is too close to the strips,
        # so the gate rises on Metal1 and takes Via1 above them.
        set gate [expr {$y + 0.8}]
        rect metal1 [expr {$gx - 0.15}] [expr {$y + 0.27}] [expr {$gx + 0.15}] [expr {$gate + 0.15}]
        cut 1 $gx $gate
        hwire metal2 $gate [expr {$gx - 0.15}] [expr {$off_x + 0.2}]
        stack $off_x $gate 2 4
        set clamp_gate($net) $gate
    }

    # HEADER
    # Rows of at most one core width, ntap ring on VDD, gate out at the bottom.
    set head_finger [expr {double($head_w) / $head_ng}]
    set row_max [expr {int(($core - 1.0) / 0.32)}]
    set rows [expr {($head_ng + $row_max - 1) / $row_max}]
    set row_y [expr {$load_y + $load_half + 2.6 + $head_finger / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set nf [expr {$head_ng / $rows + ($row < $head_ng % $rows)}]
        set y [expr {$row_y + $row * ($head_finger + 3.2)}]
        set vddl($row) [expr {$y - 2.0}]
        set vdd($row) [expr {$y + 2.0}]
        lassign [finger_row head$row sg13_lv_pmos $xc $y $head_finger $nf $vdd($row) $vddl($row)] first last ring
        set track_reach [expr {$load_pitch + 0.8}]
        hwire metal3 $vdd($row) [expr {min($ring - 0.2, $xc - $track_reach)}] [expr {max($last + 0.2, $xc + $track_reach)}] 0.5
        hwire metal3 $vddl($row) [expr {min($first - 0.2, $xc - $track_reach)}] [expr {max($last + 0.2, $xc + $track_reach)}] 0.5
        set gate [expr {$y - $head_finger / 2.0 - 0.22}]
        rect metal2 [expr {$first + 0.22}] [expr {$gate - 0.145}] [expr {$off_x + 0.15}] [expr {$gate + 0.145}]
        hwire metal2 [expr {2 * $y - $gate}] [expr {$first + 0.22}] [expr {$last - 0.22}] 0.29
        stack $off_x $gate 2 4
    }
    set height [expr {$y + $head_finger / 2.0 + 2.9}]
    set top_row [expr {$rows - 1}]

    # HEADER STRAPS
    # Two straps of 1.2 um on each net, three cuts wherever they meet a track
    foreach x [list [expr {$xc - $load_pitch}] [expr {$xc + $load_pitch}]] {
        vwire metal4 $x $vddl_y $vddl($top_row) 1.2
        foreach dx {-0.45 0 0.45} {
            cut 3 [expr {$x + $dx}] $vddl_y
            for {set row 0} {$row < $rows} {incr row} {cut 3 [expr {$x + $dx}] $vddl($row)}
        }
    }
    foreach x [list [expr {$xc - $load_pitch / 2.0}] [expr {$xc + $load_pitch / 2.0}]] {
        vwire metal4 $x $vdd(0) [expr {$height - 0.4}] 1.2
        foreach dx {-0.45 0 0.45} {
            cut 3 [expr {$x + $dx}] [expr {$height - 0.4}]
            for {set row 0} {$row < $rows} {incr row} {cut 3 [expr {$x + $dx}] $vdd($row)}
        }
    }
    vwire metal4 $off_x $clamp_gate(OUTP) $height 0.3 0

    # RAILS AND PORTS
    hwire metal3 0.4 0 $width 0.8
    hwire metal3 [expr {$height - 0.4}] 0 $width 0.8
    set middle [expr {$width / 2.0}]
    port_label VDD metal3 $middle [expr {$height - 0.4}] 1
    port_label VSS metal3 $middle 0.4 2
    port_label INP metal3 0.1 $track(INP) 3
    port_label INN metal3 0.1 $track(INN) 4
    port_label OUTP metal3 [expr {$width - 0.1}] $track(INP) 5
    port_label OUTN metal3 [expr {$width - 0.1}] $track(INN) 6
    port_label VBN metal2 $vbn_x 0.1 7
    port_label BIAS_OFF metal4 $off_x [expr {$height - 0.1}] 8

    select top cell
    gds write $cell.gds
    puts "$cell: [format %.2f $width] x [format %.2f $height] um"
}

# STAGES
#     cell        pair     tail      header    load          cap
stage wairx_gain1 12  4    60  6     390  13   3   4.267   1.55
stage wairx_gain2 42  4    110 11    600  20   3   1.870   5.791
stage wairx_gain3 60  6    150 15    780  26   3   1.343   7.292
stage wairx_gain4 140 14   350 35    1890 63   4   0.734   11.689

quit -noprompt
