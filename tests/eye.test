package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. meas eye.tcl]

# PRBS7, x^7 + x^6 + 1, from all ones
proc prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# SYNTHETIC CHAIN RUN
# Outputs follow the sent bits after a latency; before the wake time they show
# the inverted bits, so every bit there is wrong. Overrides: a dict of settings below.
proc synthetic {name settings} {
    set s [dict merge {
        step 5e-12 stop 140e-9 bitrate 5e9 vdd 1.2 t_en 2e-9 wake 40.05e-9
        latency 0.3e-9 amp_p 0.4 amp_n 0.4 common 0.95 offset 0.0 offset_until 0
        swap 0 flip_at {} pin_w 1.5849e-5 psup_w 0.030 en_falls 0 en_pulse {} pin_low_until 0
    } $settings]
    dict with s {}
    set period [expr {1.0 / $bitrate}]
    set bits [prbs7 [expr {int($stop / $period) + 2}]]
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel "time outp outn en data pin psup"
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set sent [lindex $bits [expr {int($t / $period)}]]
        set seen_at [expr {$t - $latency}]
        set seen [lindex $bits [expr {int(max($seen_at, 0) / $period)}]]
        set level [expr {$seen ? -0.5 : 0.5}]
        if {$t >= $wake && $seen_at >= 0} {
            foreach flip $flip_at {
                if {abs($seen_at - $flip) < 0.5 * $period} {
                    set seen [expr {!$seen}]
                }
            }
            set level [expr {$seen ? 0.5 : -0.5}]
            if {$t < $offset_until} {
                set level [expr {$level + $offset}]
            }
        }
        set p [expr {$common + $level * $amp_p}]
        set n [expr {$common - $level * $amp_n}]
        if {$swap} {
            lassign [list $n $p] p n
        }
        set en_high [expr {$t >= $t_en}]
        if {[llength $en_pulse] == 2} {
            set en_high [expr {$en_high || ($t >= [lindex $en_pulse 0] && $t < [lindex $en_pulse 1])}]
        }
        if {$en_falls} {
            set en_high [expr {!$en_high}]
        }
        set en [expr {$en_high ? $vdd : 0.0}]
        set pin [expr {$sent ? ($t < $pin_low_until ? 0.5 * $pin_w : $pin_w) : 0.0}]
        puts $channel [format "%.6e %.6f %.6f %.3f %d %.6e %.6e" $t $p $n $en $sent $pin $psup_w]
    }
    close $channel
    return $path
}

proc run {name settings {options {}}} {
    set waves [eye::read_waves [synthetic $name $settings]]
    return [eye::analyse $waves [eye::options $options]]
}

proc near {result key value tolerance} {
    set got [dict get $result $key]
    if {abs($got - $value) > $tolerance} {
        return "$key = $got, expected $value"
    }
    return ok
}

# KNOWN EYE
set known [run known.dat {}]

test eye-known-swing {swing of a clean 400 mV eye} -body {
    near $known swing_mv 400 0.5
} -result ok

test eye-known-eye {differential eye height} -body {
    near $known eye_mv 800 0.5
} -result ok

test eye-known-errors {no errors after wake} -body {
    dict get $known errors
} -result 0

test eye-known-latency {latency found by correlation} -body {
    near $known latency_ns 0.3 0.11
} -result ok

test eye-known-wake {wake from EN to the first good bit} -body {
    near $known wake_ns 38.2 0.01
} -result ok

test eye-known-power {power over the last period} -body {
    near $known power_mw 30 1e-6
} -result ok

test eye-known-pin {input power over the "1" bits} -body {
    near $known pin_dbm -18 0.01
} -result ok

# FACTOR OF TWO AND SWAPPED PINS
test eye-double {twice the amplitude gives twice the swing} -body {
    near [run double.dat {amp_p 0.8 amp_n 0.8}] swing_mv 800 0.5
} -result ok

test eye-swapped-pins {swapped pins give no swing, errors and no wake} -body {
    set result [run swapped.dat {swap 1}]
    list [expr {[dict get $result swing_mv] < 100}] [expr {[dict get $result errors] > 50}] \
        [dict exists $result wake_ns]
} -result {1 1 0}

test eye-late-wake {a later wake moves wake_ns} -body {
    near [run late.dat {wake 70.05e-9}] wake_ns 68.2 0.01
} -result ok

# WORST PIN IN BOTH ORDERS
test eye-smaller-pin-n {the smaller pin is OUTN} -body {
    near [run unequal_a.dat {amp_p 0.5 amp_n 0.4}] swing_mv 400 0.5
} -result ok

test eye-smaller-pin-p {the smaller pin is OUTP} -body {
    near [run unequal_b.dat {amp_p 0.4 amp_n 0.5}] swing_mv 400 0.5
} -result ok

# ERRORS COUNTED FROM EN + 100 NS
test eye-error-before-window {a wrong bit before EN + 100 ns is not counted} -body {
    dict get [run early_error.dat {flip_at {60.1e-9}}] errors
} -result 0

test eye-error-in-window {one wrong bit after EN + 100 ns is counted} -body {
    dict get [run late_error.dat {flip_at {110.1e-9}}] errors
} -result 1

test eye-error-wake {a wrong bit after EN + 100 ns also moves the wake past it} -body {
    expr {[dict get [run late_error2.dat {flip_at {110.1e-9}}] wake_ns] > 108}
} -result 1

# OFFSET WITHIN 10% OF SWING
test eye-offset-holds-wake {an offset of 20% of the swing until 80 ns holds the wake past 70 ns} -body {
    set wake [dict get [run offset.dat {offset 0.2 offset_until 80e-9}] wake_ns]
    expr {$wake > 70 && $wake < 78}
} -result 1

test eye-small-offset {an offset of 5% does not delay the wake} -body {
    near [run small_offset.dat {offset 0.05 offset_until 80e-9}] wake_ns 38.2 0.01
} -result ok

# INPUT POWER CHECK
test eye-pin-off {input power 0.3 dB off refuses the figures} -body {
    run pin_off.dat {pin_w 1.6985e-5}
} -returnCodes error -match glob -result "*input power*"

test eye-pin-inside {input power 0.2 dB off is accepted} -body {
    near [run pin_near.dat {pin_w 1.6596e-5}] pin_dbm -17.8 0.01
} -result ok

test eye-bitrate {10 Gb/s run at its own bitrate} -body {
    near [run fast.dat {bitrate 10e9 latency 0.2e-9} {bitrate=10e9}] swing_mv 400 0.5
} -result ok

test eye-pin-last-period {input power before the last PRBS period does not count} -body {
    near [run pin_early.dat {pin_low_until 110e-9}] pin_dbm -18 0.01
} -result ok

test eye-pin-in-period {input power 3 dB low inside the last PRBS period refuses the figures} -body {
    run pin_late.dat {pin_low_until 140e-9}
} -returnCodes error -match glob -result "*input power*"

# CALIBRATION WAKE BEFORE THE ANALYSIS
test eye-second-wake {an earlier EN pulse before t_start is passed over} -body {
    near [run second_wake.dat {en_pulse {0.5e-9 1.5e-9}} {t_start=1.8e-9}] wake_ns 38.2 0.01
} -result ok

test eye-first-wake {without t_start the earlier EN pulse is taken, and the wake moves} -body {
    near [run first_wake.dat {en_pulse {0.5e-9 1.5e-9}}] wake_ns 39.7 0.01
} -result ok

test eye-start-while-high {a t_start inside the EN pulse fails} -body {
    run start_high.dat {en_pulse {0.5e-9 1.5e-9}} {t_start=1e-9}
} -returnCodes error -match glob -result "*EN is high*"

# CHAIN TIMELINE
# Calibration wake from 2 to 47.4 ns, measured wake at 57.4 ns, run to 192.4 ns:
# errors count from 157.4 ns, and the wake is taken from the second EN.
set timeline {stop 192.4e-9 t_en 57.4e-9 en_pulse {2e-9 47.4e-9} wake 95.45e-9}

test eye-timeline-wake {the wake runs from the second EN} -body {
    near [run timeline.dat $timeline {t_start=52e-9}] wake_ns 38.2 0.01
} -result ok

test eye-timeline-early-error {a wrong bit at 146 ns, before EN + 100 ns, is not counted} -body {
    dict get [run timeline_early.dat [dict merge $timeline {flip_at {146.1e-9}}] {t_start=52e-9}] errors
} -result 0

test eye-timeline-late-error {a wrong bit at 166 ns is counted} -body {
    dict get [run timeline_late.dat [dict merge $timeline {flip_at {166.1e-9}}] {t_start=52e-9}] errors
} -result 1

# EDGES AND BAD INPUT
test eye-en-falls {EN high at the start fails} -body {
    run en_falls.dat {en_falls 1}
} -returnCodes error -match glob -result "*EN is high*"

test eye-no-file {a missing waveform fails} -body {
    eye::read_waves [file join [temporaryDirectory] no_such_waves.dat]
} -returnCodes error -match glob -result "*cannot read*"

test eye-garbled {a garbled number fails} -body {
    set path [makeFile "time outp outn en data pin psup\n0 1 1 0 0 0 0\n1e-12 1 1 0 x 0 0\n2e-12 1 1 0 0 0 0" garbled.dat]
    eye::read_waves $path
} -returnCodes error -match glob -result "*not a number*"

test eye-short-line {a short line fails} -body {
    set path [makeFile "time outp outn en data pin psup\n0 1 1 0 0 0 0\n1e-12 1 1 0 0 0\n2e-12 1 1 0 0 0 0" short.dat]
    eye::read_waves $path
} -returnCodes error -match glob -result "*fields*"

test eye-missing-column {a missing column fails} -body {
    set path [makeFile "time outp en data pin psup\n0 1 0 0 0 0\n1e-12 1 0 0 0 0\n2e-12 1 0 0 0 0" column.dat]
    eye::read_waves $path
} -returnCodes error -match glob -result "*column outn missing*"

test eye-too-short {a run shorter than a PRBS period after EN fails} -body {
    run short_run.dat {stop 20e-9 wake 5e-9}
} -returnCodes error -match glob -result "*PRBS period*"

test eye-bad-option {a garbled option fails} -body {
    eye::options {bitrate=5G}
} -returnCodes error -match glob -result "*not a number*"

# POWER-DOWN STATE
proc sleep_state {changes} {
    set state [dict merge {vdd 1.2 sleep_filter_mv 0.1 sleep_filter_cm_v 0.002 sleep_vbn_mv 2 sleep_vbp_v 1.199} $changes]
    set arguments {}
    dict for {key value} $state {
        lappend arguments $key=$value
    }
    return [eye::check_sleep [eye::options $arguments]]
}

test eye-sleep-reached {a state inside every limit passes} -body {
    sleep_state {}
} -result {}

test eye-sleep-filter-left {2.8 mV left on the filter refuses the figures} -body {
    sleep_state {sleep_filter_mv 2.8}
} -returnCodes error -match glob -result "*sleep_filter_mv*"

test eye-sleep-filter-sign {-2.8 mV on the filter refuses the figures too} -body {
    sleep_state {sleep_filter_mv -2.8}
} -returnCodes error -match glob -result "*sleep_filter_mv*"

test eye-sleep-cm-high {a filter common mode still at 1.14 V refuses the figures} -body {
    sleep_state {sleep_filter_cm_v 1.14}
} -returnCodes error -match glob -result "*sleep_filter_cm_v*"

test eye-sleep-vbp-vdd {VBP is judged against this corner's VDD} -body {
    sleep_state {vdd 1.32 sleep_vbp_v 1.199}
} -returnCodes error -match glob -result "*sleep_vbp_v*"

test eye-sleep-vbp-vdd-met {VBP at this corner's VDD passes} -body {
    sleep_state {vdd 1.32 sleep_vbp_v 1.319}
} -result {}

test eye-sleep-vbn {VBN still at 30 mV refuses the figures} -body {
    sleep_state {sleep_vbn_mv 30}
} -returnCodes error -match glob -result "*sleep_vbn_mv*"

test eye-sleep-vbp {VBP 50 mV below VDD refuses the figures} -body {
    sleep_state {sleep_vbp_v 1.15}
} -returnCodes error -match glob -result "*sleep_vbp_v*"

test eye-sleep-missing {a state without VBP fails} -body {
    eye::check_sleep [eye::options {vdd=1.2 sleep_filter_mv=0 sleep_filter_cm_v=0 sleep_vbn_mv=0}]
} -returnCodes error -match glob -result "*sleep_vbp_v*missing*"

test eye-sleep-garbled {a garbled state value fails} -body {
    eye::options {sleep_vbn_mv=nan}
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
