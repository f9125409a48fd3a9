package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. budget error_budget.tcl]

# BASE POINT
set base [dict create f_lna_db 10 g_lna_db 25 sigma_int_v 7.0711e-4 a2 1 \
    pin_dbm -43 bitrate 5e9 snr_req_db 17 r_ohm 50 t_kelvin 290]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# KNOWN ANSWERS
test budget-noiseless {a noiseless chain with a clean input loses exactly 6 dB} -body {
    set options [dict merge $::base {f_lna_db 0 sigma_int_v 0 pin_dbm 20}]
    near [dict get [budget::evaluate $options] f_rx_db] [expr {10 * log10(4)}] 1e-6
} -result 1

test budget-equation {equation 3 typed in by hand at the base point} -body {
    set p_b [expr {1e-3 * pow(10, -4.3) * 50}]
    set p_n0 [expr {1.380649e-23 * 290 * 5e9 * 50}]
    set f [expr {4 * 10 * (1 + 3 * 10 / (4 * $p_b / $p_n0) \
        + 7.0711e-4 ** 2 / (4 * $p_n0 * 1e5 * $p_b * 10))}]
    near [dict get [budget::evaluate $::base] f_rx_db] [expr {10 * log10($f)}] 1e-6
} -result 1

test budget-margin-sign {the margin is the input less the sensitivity} -body {
    set result [budget::evaluate $::base]
    near [dict get $result margin_db] [expr {-43 - [dict get $result sensitivity_dbm]}] 1e-9
} -result 1

test budget-sensitivity {at the sensitivity the output SNR is the required one} -body {
    set result [budget::evaluate $::base]
    set at [dict merge $::base [list pin_dbm [dict get $result sensitivity_dbm]]]
    near [dict get [budget::evaluate $at] snr_out_db] 17 1e-6
} -result 1

# A FACTOR OF TWO MOVES THE ANSWER
foreach {key factor} {f_lna_db 3.0103 g_lna_db 6.0206 sigma_int_v 2 a2 2 pin_dbm 3.0103 bitrate 2 t_kelvin 2} {
    test budget-double-$key "doubling $key moves F_RX or the margin" -body {
        set value [dict get $::base $key]
        if {[string match *_db* $key] || $key eq "pin_dbm"} {
            set doubled [expr {$value + $factor}]
        } else {
            set doubled [expr {$value * $factor}]
        }
        set one [budget::evaluate $::base]
        set two [budget::evaluate [dict replace $::base $key $doubled]]
        expr {abs([dict get $one margin_db] - [dict get $two margin_db]) > 0.1
            || abs([dict get $one f_rx_db] - [dict get $two f_rx_db]) > 0.1}
    } -result 1
}

test budget-lna-gain-direction {more LNA gain lowers F_RX} -body {
    set low [dict get [budget::evaluate $::base] f_rx_db]
    set high [dict get [budget::evaluate [dict replace $::base g_lna_db 31]] f_rx_db]
    expr {$high < $low}
} -result 1

# BAD INPUTS
test budget-missing {a missing input fails} -body {
    budget::evaluate [dict remove $::base a2]
} -returnCodes error -match glob -result "*missing input a2*"

test budget-garbled {a garbled number fails} -body {
    budget::evaluate [dict replace $::base sigma_int_v 7.07e-4x]
} -returnCodes error -match glob -result "*not a number*"

test budget-unknown {an unknown input fails} -body {
    budget::evaluate [dict replace $::base g_lan_db 25]
} -returnCodes error -match glob -result "*unknown input*"

test budget-no-file {a missing inputs file fails} -body {
    budget::read_inputs [file join [temporaryDirectory] no_such_budget.txt]
} -returnCodes error -match glob -result "*cannot read*"

test budget-bad-line {an unparsed line fails} -body {
    set path [makeFile "f_lna_db 10\ng_lna_db 25 extra\n" garbled_budget.txt]
    budget::read_inputs $path
} -returnCodes error -match glob -result "*cannot parse*"

cleanupTests
