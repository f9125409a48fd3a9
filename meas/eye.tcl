#!/usr/bin/env tclsh
# Eye figures of the chain run: latency, errors, wake, swing, eye, power, input power.

namespace eval eye {
    variable columns {time outp outn en data pin psup}
    variable prbs_bits 127
    variable window_bits 32

    # Power-down state at the end of the sleep: the loop's filter cleared and
    # held at VSS, VBN off and VBP at VDD
    variable sleep_limits {
        sleep_filter_mv   {-0.5 0.5}
        sleep_filter_cm_v {-0.01 0.01}
        sleep_vbn_mv      {-10 10}
        sleep_vbp_v       {-0.01 0.01}
    }
}

# WAVEFORM FILES
# An ngspice wrdata file with wr_vecnames: a header of names, then rows of
# numbers. Only the named columns are kept, each a list in a dict.
proc eye::read_table {path columns} {
    if {![file readable $path]} {
        error "eye: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "eye: $path holds no data"
    }
    set header [lindex $lines 0]
    set positions {}
    foreach name $columns {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "eye: column $name missing in $path"
        }
        lappend positions $position
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set width [llength $header]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "eye: line $number of $path has [llength $line] fields, not $width"
        }
        foreach name $columns position $positions {
            set value [lindex $line $position]
            if {![is_number $value]} {
                error "eye: line $number of $path: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# A plain decimal number; Tcl's own test would take nan and inf
proc eye::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc eye::read_waves {path} {
    variable columns
    set waves [read_table $path $columns]
    if {[llength [dict get $waves time]] < 2} {
        error "eye: $path holds no waveform"
    }
    return $waves
}

# Uniform time grid, checked, so that sampling is an index computation
proc eye::grid {times} {
    set count [llength $times]
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "eye: time does not increase"
    }
    foreach i [list 1 [expr {$count / 2}] [expr {$count - 1}]] {
        set expected [expr {$start + $i * $step}]
        if {abs([lindex $times $i] - $expected) > 0.01 * $step} {
            error "eye: time grid is not uniform; linearize the waveform first"
        }
    }
    return [list $start $step $count]
}

proc eye::sample {wave grid time} {
    lassign $grid start step count
    set position [expr {($time - $start) / $step}]
    set i [expr {int(floor($position))}]
    if {$i < 0 || $i >= $count - 1} {
        error "eye: sample at $time s lies outside the waveform"
    }
    set fraction [expr {$position - $i}]
    set a [lindex $wave $i]
    set b [lindex $wave [expr {$i + 1}]]
    return [expr {$a + $fraction * ($b - $a)}]
}

proc eye::mean_between {wave grid from to} {
    lassign $grid start step count
    set first [expr {max(0, int(ceil(($from - $start) / $step)))}]
    set last [expr {min($count - 1, int(floor(($to - $start) / $step)))}]
    if {$last <= $first} {
        error "eye: empty averaging window"
    }
    set sum 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set sum [expr {$sum + [lindex $wave $i]}]
    }
    return [expr {$sum / ($last - $first + 1)}]
}

proc eye::first_rise {wave grid level from} {
    lassign $grid start step count
    set first [expr {max(0, int(ceil(($from - $start) / $step)))}]
    if {$first >= $count - 1} {
        error "eye: the analysis starts after the end of the run"
    }
    set previous [lindex $wave $first]
    if {$previous >= $level} {
        error "eye: EN is high at the start of the analysis"
    }
    for {set i [expr {$first + 1}]} {$i < $count} {incr i} {
        set value [lindex $wave $i]
        if {$value >= $level} {
            set fraction [expr {($level - $previous) / ($value - $previous)}]
            return [expr {$start + ($i - 1 + $fraction) * $step}]
        }
        set previous $value
    }
    error "eye: EN never rises"
}

# ANALYSIS
# Bits are sent from t0 with period 1/bitrate; the data column is the sent envelope.
proc eye::analyse {waves options} {
    variable prbs_bits
    variable window_bits

    set bitrate [dict get $options bitrate]
    set period [expr {1.0 / $bitrate}]
    set t0 [dict get $options t0]
    set latency_max [dict get $options latency_max]
    set pin_target [dict get $options pin_target_dbm]
    set pin_tolerance [dict get $options pin_tolerance_db]

    set grid [grid [dict get $waves time]]
    lassign $grid start step count
    set t_end [expr {$start + ($count - 1) * $step}]
    set outp [dict get $waves outp]
    set outn [dict get $waves outn]

    set vdd [dict get $options vdd]
    if {$vdd eq ""} {
        set vdd [tcl::mathfunc::max {*}[dict get $waves en]]
    }
    set t_en [first_rise [dict get $waves en] $grid [expr {0.5 * $vdd}] [dict get $options t_start]]

    # sent bits
    set bits {}
    for {set k 0} {$t0 + ($k + 1) * $period <= $t_end} {incr k} {
        lappend bits [expr {[sample [dict get $waves data] $grid [expr {$t0 + ($k + 0.5) * $period}]] > 0.5}]
    }
    set total [llength $bits]

    # latency by correlation over the last PRBS period that fits
    set last_bit [expr {int(floor(($t_end - $latency_max - $t0) / $period - 0.5))}]
    set first_bit [expr {$last_bit - $prbs_bits + 1}]
    if {$first_bit < 0 || $first_bit * $period + $t0 < $t_en} {
        error "eye: the run holds no whole PRBS period after EN"
    }
    set scores {}
    for {set delay 0.0} {$delay <= $latency_max} {set delay [expr {$delay + $step}]} {
        set score 0.0
        for {set k $first_bit} {$k <= $last_bit} {incr k} {
            set t [expr {$t0 + ($k + 0.5) * $period + $delay}]
            set d [expr {[sample $outp $grid $t] - [sample $outn $grid $t]}]
            set score [expr {[lindex $bits $k] ? $score + $d : $score - $d}]
        }
        lappend scores $score
    }

    # A flat-topped peak means the eye is open over a range of delays: take its centre.
    set best [tcl::mathfunc::max {*}$scores]
    set peak [lsearch -exact $scores $best]
    set floor [expr {$best - 0.005 * abs($best)}]
    set left $peak
    while {$left > 0 && [lindex $scores [expr {$left - 1}]] >= $floor} {
        incr left -1
    }
    set right $peak
    while {$right < [llength $scores] - 1 && [lindex $scores [expr {$right + 1}]] >= $floor} {
        incr right
    }
    set latency [expr {0.5 * ($left + $right) * $step}]

    # decisions at the eye centre
    set usable {}
    set differential {}
    set pins {}
    for {set k 0} {$k < $total} {incr k} {
        set t [expr {$t0 + ($k + 0.5) * $period + $latency}]
        if {$t > $t_end - $step} {
            break
        }
        set p [sample $outp $grid $t]
        set n [sample $outn $grid $t]
        lappend differential [expr {$p - $n}]
        lappend pins [list $p $n]
        lappend usable $t
    }
    set sampled [llength $usable]

    # errors from EN + 100 ns
    set errors 0
    for {set k 0} {$k < $sampled} {incr k} {
        if {[lindex $usable $k] < $t_en + 100e-9} {
            continue
        }
        set decision [expr {[lindex $differential $k] > 0}]
        if {$decision != [lindex $bits $k]} {
            incr errors
        }
    }

    # swing and eye over the last PRBS period
    set high_p {}; set low_p {}; set high_n {}; set low_n {}
    set ones {}; set zeros {}
    for {set k [expr {$sampled - $prbs_bits}]} {$k < $sampled} {incr k} {
        lassign [lindex $pins $k] p n
        if {[lindex $bits $k]} {
            lappend high_p $p; lappend low_n $n; lappend ones [lindex $differential $k]
        } else {
            lappend low_p $p; lappend high_n $n; lappend zeros [lindex $differential $k]
        }
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "eye: the last PRBS period holds only one level"
    }
    set swing_p [expr {[average $high_p] - [average $low_p]}]
    set swing_n [expr {[average $high_n] - [average $low_n]}]
    set swing [expr {min($swing_p, $swing_n)}]
    set eye_height [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]

    # wake: the first bit after which every bit is right and every window centred
    set good_from $sampled
    for {set k [expr {$sampled - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $usable $k] < $t_en} {
            break
        }
        set right [expr {([lindex $differential $k] > 0) == [lindex $bits $k]}]
        if {!$right} {
            break
        }
        if {$k <= $sampled - $window_bits && ![window_centred $differential $bits $k $window_bits]} {
            break
        }
        set good_from $k
    }
    # No wake leaves wake_ns out, so its row fails as unmeasured while the
    # other figures still show what the eye looked like.
    set wake ""
    if {$good_from <= $sampled - $window_bits} {
        set wake [expr {[lindex $usable $good_from] - $t_en}]
    }

    # power over the last PRBS period
    set power [mean_between [dict get $waves psup] $grid [expr {$t_end - $prbs_bits * $period}] $t_end]

    # input power over the middle half of each "1" of the last PRBS period,
    # the same statistic as the deck's calibration
    set sum 0.0
    set weight 0
    for {set k [expr {$sampled - $prbs_bits}]} {$k < $sampled} {incr k} {
        if {![lindex $bits $k]} {
            continue
        }
        set bit_start [expr {$t0 + $k * $period}]
        set sum [expr {$sum + [mean_between [dict get $waves pin] $grid \
            [expr {$bit_start + 0.25 * $period}] [expr {$bit_start + 0.75 * $period}]]}]
        incr weight
    }
    if {$weight == 0 || $sum <= 0} {
        error "eye: no input power over the \"1\" bits of the last PRBS period"
    }
    set pin_dbm [expr {10.0 * log10($sum / $weight / 1e-3)}]

    set result [dict create \
        pin_dbm $pin_dbm \
        latency_ns [expr {$latency * 1e9}] \
        swing_mv [expr {$swing * 1e3}] \
        swing_p_mv [expr {$swing_p * 1e3}] \
        swing_n_mv [expr {$swing_n * 1e3}] \
        eye_mv [expr {$eye_height * 1e3}] \
        errors $errors \
        power_mw [expr {$power * 1e3}]]
    if {$wake ne ""} {
        dict set result wake_ns [expr {$wake * 1e9}]
    }
    if {abs($pin_dbm - $pin_target) > $pin_tolerance} {
        error [format "eye: input power %.2f dBm is off %.2f dBm by more than %.2f dB" \
            $pin_dbm $pin_target $pin_tolerance]
    }
    return $result
}

proc eye::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc eye::window_centred {differential bits first length} {
    set ones {}
    set zeros {}
    for {set k $first} {$k < $first + $length} {incr k} {
        if {[lindex $bits $k]} {
            lappend ones [lindex $differential $k]
        } else {
            lappend zeros [lindex $differential $k]
        }
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        return 0
    }
    set high [average $ones]
    set low [average $zeros]
    set swing [expr {$high - $low}]
    set offset [expr {0.5 * ($high + $low)}]
    return [expr {$swing > 0 && abs($offset) <= 0.1 * $swing}]
}

# POWER-DOWN STATE
# The figures stand only for a wake from the state that a long sleep leaves.
# VBP is judged against VDD.
proc eye::check_sleep {options} {
    variable sleep_limits
    set vdd [dict get $options vdd]
    if {$vdd eq ""} {
        error "eye: the power-down state needs vdd"
    }
    dict for {key range} $sleep_limits {
        set value [dict get $options $key]
        if {$value eq ""} {
            error "eye: $key of the power-down state is missing"
        }
        if {$key eq "sleep_vbp_v"} {
            set value [expr {$value - $vdd}]
        }
        lassign $range low high
        if {$value < $low || $value > $high} {
            error [format "eye: power-down state not reached, %s = %.4g" $key [dict get $options $key]]
        }
    }
}

# COMMAND LINE
proc eye::options {arguments} {
    set options [dict create bitrate 5e9 t0 0 t_start 0 latency_max 2e-9 vdd "" \
        pin_target_dbm -18 pin_tolerance_db 0.25 \
        sleep_filter_mv "" sleep_filter_cm_v "" sleep_vbn_mv "" sleep_vbp_v ""]
    foreach argument $arguments {
        if {![regexp {^([a-z_0-9]+)=(.+)$} $argument -> key value]} {
            error "eye: cannot parse option '$argument'"
        }
        if {![dict exists $options $key]} {
            error "eye: unknown option $key"
        }
        if {![is_number $value]} {
            error "eye: option $key is not a number: '$value'"
        }
        dict set options $key $value
    }
    return $options
}

# With no arguments it reads the chain run's folder, the options that the deck
# wrote beside its waveforms, and the parameters from signoff.
proc eye::main {arguments} {
    global env
    if {[llength $arguments] == 0} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "usage: eye.tcl \[WAVES \[key=value ...\]\]"
        }
        set arguments [list [file join $env(SIGNOFF_DIR) chain.dat]]
        set deck_options [file join $env(SIGNOFF_DIR) chain.par]
        if {![file readable $deck_options]} {
            error "eye: cannot read $deck_options"
        }
        set channel [open $deck_options r]
        lappend arguments {*}[string trim [read $channel]]
        close $channel
        foreach {name key} {SIGNOFF_BITRATE bitrate SIGNOFF_VDD vdd} {
            if {[info exists env($name)]} {
                lappend arguments $key=$env($name)
            }
        }
    }
    set options [options [lrange $arguments 1 end]]
    if {[info exists deck_options]} {
        check_sleep $options
    }
    set waves [read_waves [lindex $arguments 0]]
    set result [analyse $waves $options]
    dict for {key value} $result {
        puts [format "%s = %.6g" $key $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {eye::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
