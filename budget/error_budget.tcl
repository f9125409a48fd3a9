#!/usr/bin/env tclsh
# Receiver noise figure of an energy-detecting OOK front end, after equation 3 of
# "A Highly-Integrated Low-Power 10Gbps OOK Receiver for mm-Wave Short-Haul
# Wireless Link in CMOS 28nm", Section II.

namespace eval budget {
    variable boltzmann 1.380649e-23

    # Every quantity in linear units. Powers are mean-square voltages across the
    # reference resistance, so that a2 (1/V) and sigma_int (V) keep the units of
    # equation 3.
    variable required {f_lna_db g_lna_db sigma_int_v a2 pin_dbm bitrate snr_req_db r_ohm t_kelvin}
}

proc budget::number {options key} {
    if {![dict exists $options $key]} {
        error "budget: missing input $key"
    }
    set value [dict get $options $key]
    if {![string is double -strict $value]} {
        error "budget: input $key is not a number: '$value'"
    }
    return $value
}

proc budget::check {options} {
    variable required
    foreach key [dict keys $options] {
        if {$key ni $required} {
            error "budget: unknown input $key"
        }
    }
    set values {}
    foreach key $required {
        dict set values $key [number $options $key]
    }
    foreach key {bitrate r_ohm t_kelvin a2} {
        if {[dict get $values $key] <= 0} {
            error "budget: input $key must be positive"
        }
    }
    if {[dict get $values sigma_int_v] < 0} {
        error "budget: input sigma_int_v must not be negative"
    }
    return $values
}

proc budget::db {x} {
    return [expr {10.0 * log10($x)}]
}

proc budget::undb {x} {
    return [expr {pow(10.0, $x / 10.0)}]
}

# Mean-square signal and noise voltages at the LNA input for a given input power
proc budget::levels {values power_dbm} {
    variable boltzmann
    set r_ohm [dict get $values r_ohm]
    set p_b  [expr {1e-3 * [undb $power_dbm] * $r_ohm}]
    set p_n0 [expr {$boltzmann * [dict get $values t_kelvin] * [dict get $values bitrate] * $r_ohm}]
    return [list $p_b $p_n0]
}

# Equation 3
proc budget::f_rx {values power_dbm} {
    lassign [levels $values $power_dbm] p_b p_n0
    set f_lna [undb [dict get $values f_lna_db]]
    set g_lna [expr {pow(10.0, [dict get $values g_lna_db] / 20.0)}]
    set sigma [dict get $values sigma_int_v]
    set a2 [dict get $values a2]
    set snr_in [expr {$p_b / $p_n0}]
    set detector [expr {$sigma ** 2 / (4.0 * $p_n0 * $a2 ** 2 * $g_lna ** 4 * $p_b * $f_lna)}]
    return [expr {4.0 * $f_lna * (1.0 + 3.0 * $f_lna / (4.0 * $snr_in) + $detector)}]
}

proc budget::snr_out_db {values power_dbm} {
    lassign [levels $values $power_dbm] p_b p_n0
    return [expr {[db [expr {$p_b / $p_n0}]] - [db [f_rx $values $power_dbm]]}]
}

# Least input power that gives the required output SNR, by bisection
proc budget::sensitivity_dbm {values} {
    set low -150.0
    set high 30.0
    set target [dict get $values snr_req_db]
    if {[snr_out_db $values $high] < $target} {
        error "budget: the required SNR is not reached below 30 dBm"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[snr_out_db $values $middle] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc budget::evaluate {options} {
    set values [check $options]
    set pin [dict get $values pin_dbm]
    lassign [levels $values $pin] p_b p_n0
    set sensitivity [sensitivity_dbm $values]
    return [dict create \
        snr_in_db [db [expr {$p_b / $p_n0}]] \
        f_rx_db [db [f_rx $values $pin]] \
        snr_out_db [snr_out_db $values $pin] \
        sensitivity_dbm $sensitivity \
        margin_db [expr {$pin - $sensitivity}]]
}

proc budget::read_inputs {path} {
    if {![file readable $path]} {
        error "budget: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set options {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "budget: cannot parse '$line' in $path"
        }
        dict set options {*}$line
    }
    return $options
}

proc budget::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: error_budget.tcl INPUTS"
    }
    set result [evaluate [read_inputs [lindex $argv 0]]]
    dict for {key value} $result {
        puts [format "%s = %.3f" $key $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
