#!/usr/bin/env tclsh
# Model bench: block fits on the transistors, a short transistor run, the
# Verilog-A model at the same corner, and the error budget from the same fits.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. budget error_budget.tcl]

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable bitrate 5e9
    variable power_dbm -18.0
    variable r_reference 50.0
    variable seed 20261221                 ; # noise seed, fixed

    # detector run: bits of 200 ps from 0, an isolated "1" and a steady carrier
    variable detector_bits {0 0 0 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1}
    variable detector_steady
    array set detector_steady {isolated 0.55e-9 power 2.5e-9}

    # short transistor run: 12.5 ns of carrier in all
    variable t_key 0.2e-9
    variable t_first 0.7e-9
    variable short_bits 60
    variable short_fast 6e-9
    variable short_from 20                 ; # first bit of the swing window
    variable latency_max 0.6e-9            ; # the run goes on this long after its last bit

    # model SNR run: four PRBS periods after the fast pole
    variable snr_fast 60e-9
    variable snr_periods 4
    variable model_step 0.5e-12
    variable noise_hold 2e-12
}

proc bench::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model bench: $name is not set"
    }
    return $env($name)
}

# DECKS
proc bench::write_deck {template substitutions path} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z0-9_]+@} $text placeholder]} {
        error "model bench: $placeholder left in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run whose log shows an error, an abort or a failed step is void.
proc bench::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "model bench: ngspice failed on $deck, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M} {simulation\(s\) aborted} \
            {Timestep too small} {interrupted due to error} {(?n)^\s*error:}} {
        if {[regexp $pattern $text line]} {
            error "model bench: '$line' in $log"
        }
    }
    return $text
}

# Writes DIR/NAME.sp from a template, runs it in DIR and returns its log
proc bench::simulate {dir name template substitutions} {
    write_deck $template $substitutions [file join $dir $name.sp]
    set previous [pwd]
    cd $dir
    set failed [catch {ngspice $name.sp $name.log} result]
    cd $previous
    if {$failed} {
        error $result
    }
    return $result
}

proc bench::printed {text name} {
    if {![regexp "(?n)^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "model bench: no $name in the log"
    }
    return $value
}

# BLOCK FITS
proc bench::fit_blocks {dir input_range} {
    set fits [dict create]

    set channel [open [file join $dir op.txt] r]
    set text [read $channel]
    close $channel
    if {![regexp {out_cm\s*=\s*(\S+)} $text -> out_cm] || ![string is double -strict $out_cm]} {
        error "model bench: no output common mode in op.txt"
    }
    dict set fits out_cm $out_cm

    # stages and buffer, each against its own input over the range that the
    # detector's step at this corner drives it through
    set dc [model::read_table [file join $dir dc.dat] {in o1 o2 o3 o4 out}]
    set range $input_range
    foreach name {gain1 gain2 gain3 gain4 buf} input {in o1 o2 o3 o4} output {o1 o2 o3 o4 out} {
        set xs {}
        set ys {}
        foreach x [dict get $dc $input] y [dict get $dc $output] {
            if {abs($x) <= $range} {
                lappend xs $x
                lappend ys $y
            }
        }
        if {[llength $xs] < 10} {
            error "model bench: too few points of $name's transfer in range"
        }
        set gain [model::slope_at_zero $xs $ys]
        dict set fits $name.gain $gain
        dict set fits $name.limit [model::tanh_limit $xs $ys $gain]
        set range [model::interpolate [dict get $dc in] [dict get $dc $output] $input_range]
    }

    # poles: the buffer's own, then one second-order section for each stage,
    # all four alike, fitted to the response from the pair's input to the pins.
    # A stage's own response with its cross-coupled capacitors has peaking and
    # a feed-forward floor that no low-order section per stage follows.
    set ac [model::read_table [file join $dir ac.dat] {frequency h1 h2 h3 h4 hb ht}]
    set frequencies [dict get $ac frequency]
    set buffer_pole [model::corner_frequency $frequencies [dict get $ac hb]]
    lassign [model::fit_sections $frequencies [dict get $ac ht] 4 $buffer_pole] f0 q fz
    dict set fits buf.pole $buffer_pole
    dict set fits stage_f0 $f0
    dict set fits stage_q $q
    dict set fits stage_fz $fz
    dict set fits bandwidth [model::corner_frequency $frequencies [dict get $ac ht]]
    set fitted {}
    foreach f $frequencies {
        lappend fitted [expr {exp([model::sections_log $f $f0 $q $fz 4]) / sqrt(1.0 + ($f / $buffer_pole) ** 2)}]
    }
    dict set fits bandwidth_fitted [model::corner_frequency $frequencies $fitted]

    # offset loop: gain from gain4's output to gain1's, filter pole in each
    # mode, and one sense pole that gives the fast mode's phase at crossover
    set fast [model::read_table [file join $dir loop_fast.dat] {frequency fb_mag fb_phase}]
    set slow [model::read_table [file join $dir loop_slow.dat] {frequency fb_mag fb_phase}]
    set loop_gain [lindex [dict get $fast fb_mag] 0]
    dict set fits loop_gain $loop_gain
    set fast_pole [model::corner_frequency [dict get $fast frequency] [dict get $fast fb_mag]]
    set slow_pole [model::corner_frequency [dict get $slow frequency] [dict get $slow fb_mag]]
    dict set fits fast_pole $fast_pole
    dict set fits slow_pole $slow_pole
    set forward [expr {[dict get $fits gain2.gain] * [dict get $fits gain3.gain] * [dict get $fits gain4.gain]}]
    set loop_magnitudes {}
    foreach magnitude [dict get $fast fb_mag] {
        lappend loop_magnitudes [expr {$magnitude * $forward}]
    }
    set crossover [model::crossing [dict get $fast frequency] $loop_magnitudes 1.0]
    set phase [model::interpolate [dict get $fast frequency] [dict get $fast fb_phase] $crossover]
    set lag [expr {-($phase - 180.0) * acos(-1) / 180.0 - atan($crossover / $fast_pole)}]
    if {$lag <= 0} {
        error "model bench: the loop shows no phase beyond its filter pole"
    }
    dict set fits sense_pole [expr {$crossover / tan($lag)}]
    dict set fits crossover_fast $crossover

    # noise: the closed chain's output noise over its gain from the pair's
    # input, as a white density at the detector output. It is an estimate from
    # .noise at the operating point with no carrier, so the detector's noise
    # in a "1" and any noise that the carrier mixes down are not in it.
    set noise [model::read_table [file join $dir noise.dat] {frequency onoise_spectrum}]
    set gain [model::read_table [file join $dir gain.dat] {frequency gain}]
    # ngspice spaces the two sweeps' points slightly differently, so the
    # gain is interpolated onto the noise's frequencies
    set frequencies [dict get $noise frequency]
    set gain_frequencies [dict get $gain frequency]
    set output {}
    set gain_squared {}
    foreach f $frequencies on [dict get $noise onoise_spectrum] {
        set g [model::interpolate $gain_frequencies [dict get $gain gain] $f]
        lappend output [expr {$on * $on}]
        lappend gain_squared [expr {$g * $g}]
    }
    set output_power [model::integrate $frequencies $output]
    dict set fits noise_density [expr {$output_power / [model::integrate $frequencies $gain_squared]}]
    set midband [model::interpolate $frequencies [dict get $gain gain] 1e8]
    dict set fits sigma_int [expr {sqrt($output_power) / $midband}]
    return $fits
}

# DETECTOR
# Gain and pole of one first-order fit to the response to the squared
# envelope, over an isolated "1" and a steady carrier
proc bench::fit_detector {waves amplitude} {
    variable detector_steady
    variable r_reference
    set grid [eye::grid [dict get $waves time]]
    lassign $grid start step count
    set baseline [eye::mean_between [dict get $waves det] $grid $start $detector_steady(isolated)]
    set drive {}
    set response {}
    foreach data [dict get $waves data] det [dict get $waves det] {
        lappend drive [expr {$data * $data}]
        lappend response [expr {$det - $baseline}]
    }
    set taus {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend taus [expr {5e-12 * pow(100.0, $i / 60.0)}]
    }
    lassign [model::first_order_fit $step $drive $response $taus] step_v tau
    set t_end [expr {$start + ($count - 1) * $step}]
    set power [eye::mean_between [dict get $waves pin] $grid $detector_steady(power) $t_end]
    if {$power <= 0} {
        error "model bench: no power delivered to the detector"
    }
    # The model's input is the generator's available voltage, half its EMF, so
    # that the model and the transistors see one level for one amplitude; a2
    # for the budget refers the step to the delivered power.
    return [dict create step $step_v tau $tau power $power amplitude $amplitude \
        a2 [expr {$step_v / ($power * $r_reference)}] \
        model_a2 [expr {8.0 * $step_v / ($amplitude * $amplitude)}]]
}

# SHORT TRANSISTOR RUN
# Delivered power over the middle half of each "1", as the chain measures it
proc bench::delivered_power {waves bits t_first period} {
    set grid [eye::grid [dict get $waves time]]
    set sum 0.0
    set weight 0
    for {set k 0} {$k < [llength $bits]} {incr k} {
        if {![lindex $bits $k]} {
            continue
        }
        set middle [expr {$t_first + ($k + 0.5) * $period}]
        set sum [expr {$sum + [eye::mean_between [dict get $waves pin] $grid \
            [expr {$middle - 0.25 * $period}] [expr {$middle + 0.25 * $period}]]}]
        incr weight
    }
    if {$weight == 0 || $sum <= 0} {
        error "model bench: no power delivered in the short run"
    }
    return [expr {$sum / $weight}]
}

proc bench::swing {path bits from_bit} {
    variable bitrate
    variable t_first
    variable latency_max
    set waves [model::read_table $path {time outp outn}]
    set grid [eye::grid [dict get $waves time]]
    set period [expr {1.0 / $bitrate}]
    set delay [model::latency $grid [dict get $waves outp] [dict get $waves outn] \
        $bits $t_first $period $from_bit $latency_max]
    set levels [model::levels $grid [dict get $waves outp] [dict get $waves outn] \
        $bits $t_first $period $from_bit $delay]
    return [list [model::swing $levels] $levels $delay]
}

# MODEL RUNS
proc bench::model_parameters {fits detector} {
    set two_pi [expr {2.0 * acos(-1)}]
    set values [dict create \
        det_a2 [dict get $detector model_a2] \
        det_tau [dict get $detector tau] \
        stage_f0 [dict get $fits stage_f0] \
        stage_q [dict get $fits stage_q] \
        stage_fz [dict get $fits stage_fz]]
    foreach stage {1 2 3 4} {
        dict set values gain$stage [dict get $fits gain$stage.gain]
        dict set values limit$stage [dict get $fits gain$stage.limit]
    }
    dict set values buf_gain [dict get $fits buf.gain]
    dict set values buf_limit [dict get $fits buf.limit]
    dict set values buf_tau [expr {1.0 / ($two_pi * [dict get $fits buf.pole])}]
    dict set values out_cm [dict get $fits out_cm]
    dict set values loop_gain [dict get $fits loop_gain]
    dict set values tau_fast [expr {1.0 / ($two_pi * [dict get $fits fast_pole])}]
    dict set values tau_slow [expr {1.0 / ($two_pi * [dict get $fits slow_pole])}]
    dict set values sense_tau [expr {1.0 / ($two_pi * [dict get $fits sense_pole])}]
    dict set values fast_high [setting SIGNOFF_VDD]
    set text {}
    dict for {name value} $values {
        append text [format " %s=%.6g" $name $value]
    }
    return $text
}

proc bench::run_model {dir name parameters bits amplitude shift fast_fall t_end sigma} {
    variable t_key
    variable t_first
    variable bitrate
    variable model_step
    variable noise_hold
    variable seed
    variable here
    simulate $dir $name [file join $here run.sp] [list \
        @OSDI@ [file join [pwd] build model wairx.osdi] \
        @DATA@ [model::pwl $bits $t_first [expr {1.0 / $bitrate}]] \
        @TKEY@ $t_key \
        @AMPLITUDE@ [format %.6g [expr {0.5 * $amplitude}]] \
        @VDD@ [setting SIGNOFF_VDD] \
        @TFAST@ $fast_fall \
        @TS@ $noise_hold \
        @SIGMA@ [format %.6g $sigma] \
        @SHIFT@ [format %.6g $shift] \
        @PARAMETERS@ $parameters \
        @SEED@ $seed \
        @STEP@ $model_step \
        @TEND@ [format %.6e $t_end] \
        @OUT@ $name.dat]
    return [file join $dir $name.dat]
}

# MAIN
proc bench::main {} {
    variable bitrate
    variable power_dbm
    variable t_key
    variable t_first
    variable short_bits
    variable short_fast
    variable short_from
    variable latency_max
    variable snr_fast
    variable snr_periods
    variable noise_hold
    variable detector_bits

    set dir [setting SIGNOFF_DIR]
    set root [pwd]
    set osdi [file join $root build model wairx.osdi]
    if {![file readable $osdi]} {
        error "model bench: $osdi is not built (make model)"
    }
    set common [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] \
        @ROOT@ $root @VDD@ [setting SIGNOFF_VDD]]
    set period [expr {1.0 / $bitrate}]
    set power [expr {1e-3 * pow(10.0, $power_dbm / 10.0)}]

    # block fits
    foreach deck {blocks noise} {
        simulate $dir $deck [file join $root model $deck.sp] $common
    }

    # detector
    set detector_end [expr {[llength $detector_bits] * $period}]
    set detector_log [simulate $dir detector [file join $root model detector.sp] [concat $common [list \
        @DATA@ [model::pwl $detector_bits 0 $period] @POWER@ $power \
        @TEND@ [format %.6e $detector_end]]]]
    set detector [fit_detector [model::read_table [file join $dir detector.dat] {time det data pin}] \
        [printed $detector_log amp_set]]

    # the input moves by half the step either side once centred; the fits
    # cover half as much again
    set fits [fit_blocks $dir [expr {0.75 * [dict get $detector step]}]]

    # short transistor run, started centred on the carrier's mean
    set bits [model::prbs7 $short_bits]
    set shift [expr {[dict get $detector step] * [model::mean $bits]}]
    set t_end [expr {$t_first + $short_bits * $period + $latency_max}]
    set short_log [simulate $dir short [file join $root model short.sp] [concat $common [list \
        @TFAST@ $short_fast @DATA@ [model::pwl $bits $t_first $period] @TKEY@ $t_key \
        @SHIFT@ [format %.6g $shift] @POWER@ $power @TEND@ [format %.6e $t_end]]]]
    set waves [model::read_table [file join $dir short.dat] {time outp outn data pin}]
    set short_power [delivered_power $waves $bits $t_first $period]
    lassign [swing [file join $dir short.dat] $bits $short_from] swing_transistor

    # model, same stimulus and delivered power, no noise
    set parameters [model_parameters $fits $detector]
    set path [run_model $dir model_short $parameters $bits [printed $short_log amp_set] $shift \
        $short_fast $t_end 0]
    lassign [swing $path $bits $short_from] swing_model

    # model at -18 dBm with noise, and without for the noise power
    set snr_bits [expr {int(ceil(($snr_fast - $t_first) / $period)) + 127 * $snr_periods}]
    set bits [model::prbs7 $snr_bits]
    set shift [expr {[dict get $detector step] * [model::mean $bits]}]
    set t_end [expr {$t_first + $snr_bits * $period + $latency_max}]
    set from_bit [expr {$snr_bits - 127 * ($snr_periods - 1)}]
    set sigma [expr {sqrt([dict get $fits noise_density] / (2.0 * $noise_hold))}]
    set amplitude [dict get $detector amplitude]
    set noisy [run_model $dir model_noise $parameters $bits $amplitude $shift $snr_fast $t_end $sigma]
    set quiet [run_model $dir model_quiet $parameters $bits $amplitude $shift $snr_fast $t_end 0]
    set quiet_waves [model::read_table $quiet {time outp outn}]
    set noisy_waves [model::read_table $noisy {time outp outn}]
    set grid [eye::grid [dict get $quiet_waves time]]
    if {[eye::grid [dict get $noisy_waves time]] ne $grid} {
        error "model bench: the noisy and noise-free runs have different time grids"
    }
    set delay [model::latency $grid [dict get $quiet_waves outp] [dict get $quiet_waves outn] \
        $bits $t_first $period $from_bit $latency_max]
    set arguments [list $bits $t_first $period $from_bit $delay]
    set snr [model::snr_db \
        [model::decisions $grid [dict get $quiet_waves outp] [dict get $quiet_waves outn] {*}$arguments] \
        [model::decisions $grid [dict get $noisy_waves outp] [dict get $noisy_waves outn] {*}$arguments]]
    set q [model::q_db [model::levels $grid [dict get $noisy_waves outp] [dict get $noisy_waves outn] {*}$arguments]]
    set snr_wave [output_snr $quiet_waves $noisy_waves [expr {$t_first + $from_bit * $period}]]

    # error budget with this corner's noise and square law
    set inputs [budget::read_inputs [file join $root budget paper.txt]]
    dict set inputs sigma_int_v [dict get $fits sigma_int]
    dict set inputs a2 [dict get $detector a2]
    set budget [budget::evaluate $inputs]
    set channel [open [file join $dir budget.txt] w]
    puts $channel "# Error budget inputs written by model/bench.tcl at [setting SIGNOFF_CORNER]"
    puts $channel "# sigma_int_v from .noise of the chain, a2 from the detector's step."
    dict for {key value} $inputs {
        puts $channel [format "%-12s %s" $key $value]
    }
    close $channel

    set figures [list \
        snr_db $snr \
        swing_error_db [expr {20.0 * log10($swing_model / $swing_transistor)}] \
        swing_model_mv [expr {1e3 * $swing_model}] \
        swing_transistor_mv [expr {1e3 * $swing_transistor}] \
        snr_wave_db $snr_wave \
        eye_q_db $q \
        pin_short_dbm [expr {10.0 * log10($short_power / 1e-3)}] \
        pin_detector_dbm [expr {10.0 * log10([dict get $detector power] / 1e-3)}] \
        det_step_mv [expr {1e3 * [dict get $detector step]}] \
        det_pole_ghz [expr {1e-9 / (2.0 * acos(-1) * [dict get $detector tau])}] \
        det_a2 [dict get $detector a2]]
    foreach name {gain1 gain2 gain3 gain4 buf} {
        lappend figures ${name}_gain [dict get $fits $name.gain] \
            ${name}_limit_mv [expr {1e3 * [dict get $fits $name.limit]}]
    }
    lappend figures \
        stage_f0_ghz [expr {1e-9 * [dict get $fits stage_f0]}] \
        stage_q [dict get $fits stage_q] \
        stage_fz_ghz [expr {1e-9 * [dict get $fits stage_fz]}] \
        buf_pole_ghz [expr {1e-9 * [dict get $fits buf.pole]}] \
        bw_transistor_ghz [expr {1e-9 * [dict get $fits bandwidth]}] \
        bw_fitted_ghz [expr {1e-9 * [dict get $fits bandwidth_fitted]}] \
        loop_gain [dict get $fits loop_gain] \
        fast_pole_khz [expr {1e-3 * [dict get $fits fast_pole]}] \
        slow_pole_khz [expr {1e-3 * [dict get $fits slow_pole]}] \
        sense_pole_mhz [expr {1e-6 * [dict get $fits sense_pole]}] \
        noise_nv [expr {1e9 * sqrt([dict get $fits noise_density])}] \
        sigma_int_mv [expr {1e3 * [dict get $fits sigma_int]}] \
        budget_margin_db [dict get $budget margin_db] \
        budget_f_rx_db [dict get $budget f_rx_db] \
        detector_cpu_min [printed $detector_log detector_cpu_min] \
        short_cpu_min [printed $short_log short_cpu_min]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Output SNR over the whole waveform from t_from, the same ratio as at the
# decisions
proc bench::output_snr {quiet_waves noisy_waves t_from} {
    set quiet {}
    set noisy {}
    foreach t [dict get $quiet_waves time] p0 [dict get $quiet_waves outp] n0 [dict get $quiet_waves outn] \
            p [dict get $noisy_waves outp] n [dict get $noisy_waves outn] {
        if {$t >= $t_from} {
            lappend quiet [expr {$p0 - $n0}]
            lappend noisy [expr {$p - $n}]
        }
    }
    return [model::snr_db $quiet $noisy]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
