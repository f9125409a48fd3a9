# Fits and figures of the model bench, from the waveforms and spectra its decks write.

source [file join [file dirname [info script]] .. meas eye.tcl]

namespace eval model {}

# TABLES
interp alias {} model::read_table {} eye::read_table

# STIMULUS
# PRBS7, x^7 + x^6 + 1, from all ones
proc model::prbs7 {count} {
    set state {1 1 1 1 1 1 1}
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bits [lindex $state 6]
        set feedback [expr {[lindex $state 5] ^ [lindex $state 6]}]
        set state [linsert [lrange $state 0 5] 0 $feedback]
    }
    return $bits
}

# Data envelope as PWL pairs: 0 before t_first, then one level a bit with
# edges of a fifth of a bit, as the chain's data source has.
proc model::pwl {bits t_first period} {
    set edge [expr {0.2 * $period}]
    set points [list 0 0]
    set level 0
    set k 0
    foreach bit $bits {
        if {$bit != $level} {
            set t [expr {$t_first + $k * $period}]
            lappend points [format %.6e $t] $level [format %.6e [expr {$t + $edge}]] $bit
            set level $bit
        }
        incr k
    }
    return $points
}

# SMALL-SIGNAL FITS
# Frequency where a magnitude first falls 3 dB below its first point
proc model::corner_frequency {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "model: no gain at the first frequency"
    }
    if {[catch {crossing $frequencies $magnitudes [expr {$reference / sqrt(2.0)}]} frequency]} {
        error "model: the response never falls 3 dB"
    }
    return $frequency
}

# First frequency where a falling magnitude crosses a level, interpolated on
# a log scale
proc model::crossing {frequencies magnitudes level} {
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set previous [lindex $magnitudes [expr {$i - 1}]]
        set current [lindex $magnitudes $i]
        if {$previous >= $level && $current < $level} {
            set f1 [lindex $frequencies [expr {$i - 1}]]
            set f2 [lindex $frequencies $i]
            set fraction [expr {log($previous / $level) / log($previous / $current)}]
            return [expr {$f1 * pow($f2 / $f1, $fraction)}]
        }
    }
    error "model: the response never crosses $level"
}

# Linear interpolation of a table at x, which must lie inside it
proc model::interpolate {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs [expr {$i - 1}]]
        set x2 [lindex $xs $i]
        if {($x >= $x1 && $x <= $x2) || ($x <= $x1 && $x >= $x2)} {
            set y1 [lindex $ys [expr {$i - 1}]]
            set y2 [lindex $ys $i]
            if {$x2 == $x1} {
                return $y1
            }
            return [expr {$y1 + ($x - $x1) / ($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    error "model: $x lies outside the table"
}

# Trapezoidal integral over x
proc model::integrate {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "model: cannot integrate [llength $xs] points against [llength $ys]"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set sum [expr {$sum + 0.5 * ([lindex $ys $i] + [lindex $ys [expr {$i - 1}]]) * \
            ([lindex $xs $i] - [lindex $xs [expr {$i - 1}]])}]
    }
    return $sum
}

# COUNT equal sections, each (1 + j f / fz) / (1 - (f/f0)^2 + j f / (f0 q)),
# behind one real pole at POLE, fitted to a magnitude response on its log from
# the first point to where it has fallen 20 dB. Returns f0 and fz in Hz, and q.
proc model::fit_sections {frequencies magnitudes count pole} {
    set gain [lindex $magnitudes 0]
    if {$gain <= 0} {
        error "model: no gain at the first frequency"
    }
    set points {}
    foreach f $frequencies m $magnitudes {
        if {$m < 0.1 * $gain} {
            break
        }
        lappend points $f [expr {log($m / $gain)}]
    }
    if {[llength $points] < 8} {
        error "model: too few points to fit the sections"
    }
    set corner [corner_frequency $frequencies $magnitudes]
    set best [simplex [list model::sections_error $points $count $pole] \
        [list [expr {log(1.5 * $corner)}] 0.0 [expr {log(5.0 * $corner)}]] 0.3 600]
    lassign $best f0 q fz
    return [list [expr {exp($f0)}] [expr {exp($q)}] [expr {exp($fz)}]]
}

proc model::sections_error {points count pole parameters} {
    lassign $parameters f0 q fz
    set f0 [expr {exp($f0)}]
    set q [expr {exp($q)}]
    set fz [expr {exp($fz)}]
    set sum 0.0
    foreach {f measured} $points {
        set fitted [expr {[sections_log $f $f0 $q $fz $count] - 0.5 * log(1.0 + ($f / $pole) ** 2)}]
        set sum [expr {$sum + ($fitted - $measured) ** 2}]
    }
    return $sum
}

proc model::sections_log {f f0 q fz count} {
    set x [expr {$f / $f0}]
    return [expr {0.5 * $count * (log(1.0 + ($f / $fz) ** 2) - log((1.0 - $x * $x) ** 2 + ($x / $q) ** 2))}]
}

# Golden-section minimum of a command's value over one argument between low
# and high, the middle of the last interval
proc model::golden {command low high iterations} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[{*}$command $a] <= [{*}$command $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Nelder-Mead minimum of a command's value over a point, from a simplex of
# the given size around the start
proc model::simplex {command start size iterations} {
    set dimension [llength $start]
    set vertices [list $start]
    for {set i 0} {$i < $dimension} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + $size}]
        lappend vertices $vertex
    }
    set values {}
    foreach vertex $vertices {
        lappend values [{*}$command $vertex]
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set order [lsort -real -indices $values]
        set vertices [lmap i $order {lindex $vertices $i}]
        set values [lmap i $order {lindex $values $i}]
        set centroid {}
        for {set d 0} {$d < $dimension} {incr d} {
            set sum 0.0
            foreach vertex [lrange $vertices 0 end-1] {
                set sum [expr {$sum + [lindex $vertex $d]}]
            }
            lappend centroid [expr {$sum / $dimension}]
        }
        set worst [lindex $vertices end]
        set reflected [lmap c $centroid w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$command $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$command $expanded]
            if {$expanded_value < $reflected_value} {
                lset vertices end $expanded
                lset values end $expanded_value
            } else {
                lset vertices end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset vertices end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$command $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset vertices end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $vertices 0]
                for {set i 1} {$i <= $dimension} {incr i} {
                    set vertex [lmap b $best v [lindex $vertices $i] {expr {0.5 * ($b + $v)}}]
                    lset vertices $i $vertex
                    lset values $i [{*}$command $vertex]
                }
            }
        }
    }
    return [lindex $vertices [lindex [lsort -real -indices $values] 0]]
}

# LIMITING
# Slope at the origin of a transfer curve, from the two points around x = 0
proc model::slope_at_zero {xs ys} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs [expr {$i - 1}]]
        set x2 [lindex $xs $i]
        if {$x1 < 0 && $x2 >= 0 || $x1 > 0 && $x2 <= 0} {
            return [expr {([lindex $ys $i] - [lindex $ys [expr {$i - 1}]]) / ($x2 - $x1)}]
        }
    }
    error "model: the transfer curve does not cross zero"
}

# Limit L of y = L tanh(gain x / L), least squares over the curve, between
# the largest output and a hundred times it
proc model::tanh_limit {xs ys gain} {
    set largest 0.0
    foreach y $ys {
        set largest [expr {max($largest, abs($y))}]
    }
    if {$largest <= 0} {
        error "model: the transfer curve is flat"
    }
    return [golden [list model::tanh_error $xs $ys $gain] \
        [expr {0.999 * $largest}] [expr {100.0 * $largest}] 80]
}

proc model::tanh_error {xs ys gain limit} {
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $limit * tanh($gain * $x / $limit)) ** 2}]
    }
    return $sum
}

# DETECTOR
# Gain and time constant of a first-order response to a drive, least squares:
# the best of a list of time constants, then golden section between its
# neighbours. Drive and response lie on one uniform grid.
proc model::first_order_fit {step drive response taus} {
    set taus [lsort -real $taus]
    set residuals [lmap tau $taus {first_order_residual $step $drive $response $tau}]
    set best [lindex [lsort -real -indices $residuals] 0]
    set low [lindex $taus [expr {max(0, $best - 1)}]]
    set high [lindex $taus [expr {min([llength $taus] - 1, $best + 1)}]]
    set tau [golden [list model::first_order_residual $step $drive $response] $low $high 30]
    return [list [lindex [first_order_error $step $drive $response $tau] 0] $tau]
}

proc model::first_order_residual {step drive response tau} {
    return [lindex [first_order_error $step $drive $response $tau] 1]
}

# Least-squares gain of the drive filtered with tau, and the residual
proc model::first_order_error {step drive response tau} {
    set decay [expr {exp(-$step / $tau)}]
    set state 0.0
    set filtered {}
    foreach value $drive {
        lappend filtered $state
        set state [expr {$decay * $state + (1.0 - $decay) * $value}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach f $filtered r $response {
        set sxy [expr {$sxy + $f * $r}]
        set sxx [expr {$sxx + $f * $f}]
    }
    if {$sxx <= 0} {
        error "model: the detector's drive is empty"
    }
    set gain [expr {$sxy / $sxx}]
    set residual 0.0
    foreach f $filtered r $response {
        set residual [expr {$residual + ($r - $gain * $f) ** 2}]
    }
    return [list $gain $residual]
}

# EYE
# Delay that best correlates the differential output with the sent bits
proc model::latency {grid outp outn bits t_first period from_bit latency_max} {
    lassign $grid start step count
    set best ""
    for {set delay 0.0} {$delay <= $latency_max} {set delay [expr {$delay + $step}]} {
        set score 0.0
        for {set k $from_bit} {$k < [llength $bits]} {incr k} {
            set t [expr {$t_first + ($k + 0.5) * $period + $delay}]
            set d [expr {[eye::sample $outp $grid $t] - [eye::sample $outn $grid $t]}]
            set score [expr {[lindex $bits $k] ? $score + $d : $score - $d}]
        }
        if {$best eq "" || $score > [lindex $best 1]} {
            set best [list $delay $score]
        }
    }
    return [lindex $best 0]
}

# Samples of both pins at the bit centres from from_bit on, split by the sent bit
proc model::levels {grid outp outn bits t_first period from_bit delay} {
    set levels [dict create high_p {} low_p {} high_n {} low_n {} ones {} zeros {}]
    for {set k $from_bit} {$k < [llength $bits]} {incr k} {
        set t [expr {$t_first + ($k + 0.5) * $period + $delay}]
        set p [eye::sample $outp $grid $t]
        set n [eye::sample $outn $grid $t]
        if {[lindex $bits $k]} {
            dict lappend levels high_p $p
            dict lappend levels low_n $n
            dict lappend levels ones [expr {$p - $n}]
        } else {
            dict lappend levels low_p $p
            dict lappend levels high_n $n
            dict lappend levels zeros [expr {$p - $n}]
        }
    }
    if {[llength [dict get $levels ones]] == 0 || [llength [dict get $levels zeros]] == 0} {
        error "model: the window holds only one level"
    }
    return $levels
}

# Swing as the chain's eye figure defines it: the smaller pin's mean high less mean low
proc model::swing {levels} {
    set p [expr {[mean [dict get $levels high_p]] - [mean [dict get $levels low_p]]}]
    set n [expr {[mean [dict get $levels high_n]] - [mean [dict get $levels low_n]]}]
    return [expr {min($p, $n)}]
}

# Q of the sampled levels, 20 log10 of (mean1 - mean0) / (sigma1 + sigma0):
# intersymbol interference counts in the sigmas as noise does
proc model::q_db {levels} {
    set ones [dict get $levels ones]
    set zeros [dict get $levels zeros]
    if {[llength $ones] < 2 || [llength $zeros] < 2} {
        error "model: too few samples for an SNR"
    }
    set spread [expr {[deviation $ones] + [deviation $zeros]}]
    if {$spread <= 0} {
        error "model: the levels have no spread"
    }
    set q [expr {([mean $ones] - [mean $zeros]) / $spread}]
    if {$q <= 0} {
        error "model: the eye is closed"
    }
    return [expr {20.0 * log10($q)}]
}

# Differential output at the bit centres from from_bit on
proc model::decisions {grid outp outn bits t_first period from_bit delay} {
    set samples {}
    for {set k $from_bit} {$k < [llength $bits]} {incr k} {
        set t [expr {$t_first + ($k + 0.5) * $period + $delay}]
        lappend samples [expr {[eye::sample $outp $grid $t] - [eye::sample $outn $grid $t]}]
    }
    return $samples
}

# Output SNR at the decisions, as a power ratio: the noise-free samples about
# their mean over the mean square of what the noise adds to them. For OOK with
# Gaussian noise this is the square of Q, so 17 dB is a Q of 7.
proc model::snr_db {quiet noisy} {
    if {[llength $quiet] != [llength $noisy] || [llength $quiet] < 2} {
        error "model: the noisy and noise-free samples do not pair up"
    }
    set average [mean $quiet]
    set signal 0.0
    set noise 0.0
    foreach s $quiet n $noisy {
        set signal [expr {$signal + ($s - $average) ** 2}]
        set noise [expr {$noise + ($n - $s) ** 2}]
    }
    if {$noise <= 0} {
        error "model: the noise made no difference"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

proc model::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc model::deviation {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}
