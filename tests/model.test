package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. model bench.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# One-pole magnitude on a log grid, 10 points a decade
proc one_pole {pole} {
    set frequencies {}
    set magnitudes {}
    for {set i 0} {$i <= 40} {incr i} {
        set f [expr {1e7 * pow(10.0, $i / 10.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {2.0 / sqrt(1.0 + ($f / $pole) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# Two pins sampled every 5 ps: bits sent from t_first, seen after a latency
proc pins {bits t_first period latency high_p low_p high_n low_n} {
    set times {}; set outp {}; set outn {}
    set stop [expr {$t_first + [llength $bits] * $period + 1e-9}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 5e-12}]} {
        set k [expr {int(floor(($t - $t_first - $latency) / $period))}]
        set bit [expr {$k >= 0 && $k < [llength $bits] ? [lindex $bits $k] : 0}]
        lappend times $t
        lappend outp [expr {$bit ? $high_p : $low_p}]
        lappend outn [expr {$bit ? $low_n : $high_n}]
    }
    return [list [eye::grid $times] $outp $outn]
}

# STIMULUS
test prbs7-period {PRBS7 repeats after 127 bits with 64 ones} -body {
    set bits [model::prbs7 254]
    list [expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}] [tcl::mathop::+ {*}[lrange $bits 0 126]] \
        [lrange $bits 0 6]
} -result {1 64 {1 1 1 1 1 1 1}}

test pwl-edges {a level change makes one edge of a fifth of a bit} -body {
    model::pwl {0 1 1 0} 1e-9 2e-10
} -result {0 0 1.200000e-09 0 1.240000e-09 1 1.600000e-09 1 1.640000e-09 0}

# SMALL-SIGNAL FITS
test corner-one-pole {3 dB point of a one-pole response} -body {
    lassign [one_pole 2e9] frequencies magnitudes
    near [model::corner_frequency $frequencies $magnitudes] 2e9 0.01
} -result 1

test corner-never {a flat response has no 3 dB point} -body {
    model::corner_frequency {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {*never falls*}

test integrate-line {trapezoid of y = x from 0 to 2} -body {
    model::integrate {0 1 2} {0 1 2}
} -result 2.0

test integrate-mismatch {unequal lists fail} -body {
    model::integrate {0 1 2} {0 1}
} -returnCodes error -match glob -result {*cannot integrate*}

test sections-fit {four equal sections and a pole: f0, q and fz come back within 3%} -body {
    set frequencies {}; set magnitudes {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {20.0 * exp([model::sections_log $f 5e9 0.75 1.2e10 4]) / sqrt(1.0 + ($f / 17e9) ** 2)}]
    }
    lassign [model::fit_sections $frequencies $magnitudes 4 17e9] f0 q fz
    list [near $f0 5e9 0.03] [near $q 0.75 0.03] [near $fz 1.2e10 0.03]
} -result {1 1 1}

test sections-damped {a heavily damped response gives a low q, not a peaked one} -body {
    set frequencies {}; set magnitudes {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {exp([model::sections_log $f 8e9 0.4 1e14 4])}]
    }
    lassign [model::fit_sections $frequencies $magnitudes 4 1e15] f0 q fz
    expr {$q < 0.5}
} -result 1

test crossing-level {unity crossing of a one-pole loop gain} -body {
    # 100 / (1 + jf/1k) crosses 1 near 100 kHz
    set frequencies {}; set magnitudes {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {100.0 * pow(10.0, $i / 10.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {100.0 / sqrt(1.0 + ($f / 1e3) ** 2)}]
    }
    near [model::crossing $frequencies $magnitudes 1.0] 99995 0.01
} -result 1

# LIMITING
test slope-both-signs {slope at the origin keeps its sign} -body {
    list [format %.3f [model::slope_at_zero {-0.2 -0.1 0.1 0.2} {-0.6 -0.3 0.3 0.6}]] \
         [format %.3f [model::slope_at_zero {-0.2 -0.1 0.1 0.2} {0.6 0.3 -0.3 -0.6}]]
} -result {3.000 -3.000}

test tanh-limit {limit of a tanh transfer within 1%} -body {
    set xs {}; set ys {}
    for {set i -50} {$i <= 50} {incr i} {
        set x [expr {$i * 0.01}]
        lappend xs $x
        lappend ys [expr {0.4 * tanh(2.0 * $x / 0.4)}]
    }
    near [model::tanh_limit $xs $ys [model::slope_at_zero $xs $ys]] 0.4 0.01
} -result 1

test tanh-flat {a flat curve has no limit} -body {
    model::tanh_limit {-1 0 1} {0 0 0} 1.0
} -returnCodes error -match glob -result {*flat*}

# DETECTOR
test first-order {gain and time constant of a step response, between the listed ones} -body {
    set step 1e-12
    set drive {}; set response {}
    for {set i 0} {$i < 2000} {incr i} {
        set on [expr {$i >= 100}]
        lappend drive $on
        lappend response [expr {$on ? 0.05 * (1.0 - exp(-($i - 100) * $step / 30e-12)) : 0.0}]
    }
    lassign [model::first_order_fit $step $drive $response {10e-12 15e-12 25e-12 40e-12 60e-12}] gain tau
    list [near $gain 0.05 0.01] [near $tau 30e-12 0.01]
} -result {1 1}

# EYE
test swing-smaller-pin {swing is the smaller pin, in either order} -body {
    set bits [model::prbs7 60]
    set results {}
    foreach {high_p low_p high_n low_n} {1.2 0.8 1.15 0.85   1.15 0.85 1.2 0.8} {
        lassign [pins $bits 1e-9 2e-10 0.3e-9 $high_p $low_p $high_n $low_n] grid outp outn
        set delay [model::latency $grid $outp $outn $bits 1e-9 2e-10 10 1e-9]
        set levels [model::levels $grid $outp $outn $bits 1e-9 2e-10 10 $delay]
        lappend results [format %.3f [model::swing $levels]]
    }
    set results
} -result {0.300 0.300}

test latency-found {latency by correlation lies within the open bit} -body {
    set bits [model::prbs7 60]
    lassign [pins $bits 1e-9 2e-10 0.35e-9 1.2 0.8 1.2 0.8] grid outp outn
    set delay [model::latency $grid $outp $outn $bits 1e-9 2e-10 10 1e-9]
    expr {$delay > 0.25e-9 && $delay < 0.45e-9}
} -result 1

test q-known {Q of the sampled levels} -body {
    set levels [dict create ones {0.9 1.1 0.9 1.1} zeros {-0.9 -1.1 -0.9 -1.1}]
    # each deviation is 0.1155 (n - 1), so Q = 2 / 0.2309
    format %.2f [model::q_db $levels]
} -result 18.75

test q-closed {a closed eye has no Q} -body {
    model::q_db [dict create ones {-0.1 0.1} zeros {0.2 0.4}]
} -returnCodes error -match glob -result {*closed*}

test q-no-spread {levels with no spread fail rather than divide by zero} -body {
    model::q_db [dict create ones {1 1} zeros {-1 -1}]
} -returnCodes error -match glob -result {*no spread*}

test snr-known {levels of +-0.5 with noise of 0.05 rms give 20 dB} -body {
    set quiet {0.5 -0.5 0.5 -0.5}
    set noisy {0.55 -0.55 0.45 -0.45}
    format %.2f [model::snr_db $quiet $noisy]
} -result 20.00

test snr-order {the noise-free samples go first: swapped, the figure moves} -body {
    set quiet {0.5 -0.5 0.5 -0.5}
    set noisy {0.6 -0.6 0.6 -0.6}
    list [format %.2f [model::snr_db $quiet $noisy]] [format %.2f [model::snr_db $noisy $quiet]]
} -result {13.98 15.56}

test snr-unpaired {sample lists of different length fail} -body {
    model::snr_db {0.5 -0.5} {0.5}
} -returnCodes error -match glob -result {*pair up*}

test snr-no-noise {identical runs fail rather than divide by zero} -body {
    model::snr_db {0.5 -0.5} {0.5 -0.5}
} -returnCodes error -match glob -result {*no difference*}

# TABLES
test table-read {named columns of a wrdata file} -body {
    set path [makeFile "time outp outn\n0 1 2\n1e-12 3 4\n2e-12 5 6" table.dat]
    dict get [model::read_table $path {time outn}] outn
} -result {2 4 6}

test table-missing {a missing file fails} -body {
    model::read_table [file join $scratch none.dat] {time}
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled {a field that is no number fails} -body {
    set path [makeFile "time outp\n0 1\n1e-12 x\n2e-12 3" garbled.dat]
    model::read_table $path {time outp}
} -returnCodes error -match glob -result {*not a number*}

test table-column {a missing column fails} -body {
    set path [makeFile "time outp\n0 1\n1e-12 2\n2e-12 3" short.dat]
    model::read_table $path {time outn}
} -returnCodes error -match glob -result {*column outn missing*}

cleanupTests
