package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

set cases [file join [file dirname [file normalize [info script]]] cases cost]
set script [file join [file dirname [file normalize [info script]]] .. meas cost.tcl]
source $script

set transient_deck "* run at tt\nVDD vdd 0 1.2\n.control\ntran 1p 1n\nrusage all\n.endc\n.end\n"
set ac_deck "* run at tt\nVDD vdd 0 1.2\n.control\nac dec 10 1meg 1g\n.endc\n.end\n"

proc counts_log {iterations equations} {
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nTotal iterations = 9\nTransient iterations = $iterations\nCircuit Equations = $equations\nTransient timepoints = 5\n"
}

# A fresh folder of one configuration under the scratch folder
proc configuration {name} {
    set folder [file join [temporaryDirectory] cost $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# DECK.sp and, unless log is empty, DECK.log in a point's folder
proc run {folder place deck_text log_text {deck run}} {
    set point [file join $folder {*}[split $place /]]
    file mkdir $point
    foreach {suffix text} [list sp $deck_text log $log_text] {
        if {$suffix eq "log" && $log_text eq ""} {
            continue
        }
        set channel [open [file join $point $deck.$suffix] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# The reasons to fail, one a line
proc problems {args} {
    join [lindex [cost::check $args] 1] \n
}

proc two_runs {} {
    set folder [configuration wairx]
    run $folder spec/powerdown/ff_hot $::transient_deck [counts_log 10128 4]
    run $folder spec/det_step/tt $::transient_deck [counts_log 2000 300]
    return $folder
}

# KNOWN ANSWERS
test cost-known-sum {two runs give the exact sum of iterations times equations} -body {
    lassign [cost::survey [list [two_runs]]] rows problems
    list [llength $rows] $problems [cost::total $rows]
} -result {2 {} 640512}

test cost-real-log {an ngspice log of two transient runs in one circuit} -body {
    set folder [configuration rc]
    file mkdir [file join $folder spec rc tt]
    file copy [file join $::cases rc.sp] [file join $folder spec rc tt run.sp]
    file copy [file join $::cases rc_rusage.txt] [file join $folder spec rc tt run.log]
    lassign [cost::survey [list $folder]] rows problems
    list $rows $problems
} -result {{{rc rc tt 10136 4 40544}} {}}

test cost-at-ceiling {a sum equal to the ceiling passes} -body {
    problems 640512 [two_runs]
} -result {}

test cost-above-ceiling {a sum above the ceiling fails} -body {
    problems 640511 [two_runs]
} -match glob -result "*sum 640512 is above the ceiling 640511*"

test cost-exit-status {the script exits 1 above its ceiling} -body {
    exec [info nameofexecutable] $::script 6.4e5 [two_runs] 2>@1
} -returnCodes error -match glob -result "*det_step*tt*2000*300*600000*above the ceiling*"

# RUNS FOUND
test cost-fault-and-command-decks {a fault's rerun and a command bench's own decks are counted} -body {
    set folder [configuration wairx]
    run $folder spec/model/tt $::transient_deck [counts_log 10 3] short
    run $folder spec/model/tt $::ac_deck "" blocks
    run $folder faults/some_fault/run/spec/startup/ss_hot $::transient_deck [counts_log 7 2]
    lindex [cost::survey [list $folder]] 0
} -result {{wairx model/short tt 10 3 30} {wairx startup some_fault/ss_hot 7 2 14}}

test cost-ac-passed-over {an AC deck without counts is passed over} -body {
    set folder [configuration wairx_gain1]
    run $folder spec/stages/tt $::ac_deck "no counts here\n"
    run $folder spec/stages/ss_hot $::ac_deck ""
    run $folder spec/powerdown/tt $::transient_deck [counts_log 5 5]
    cost::survey [list $folder]
} -result {{{wairx_gain1 powerdown tt 5 5 25}} {}}

test cost-tran-card {a .tran card outside .control is a transient} -body {
    set folder [configuration cards]
    run $folder spec/step/tt "* run at tt\nR1 a 0 1k\n.tran 1p 1n\n.end\n" "no counts\n"
    lindex [cost::survey [list $folder]] 1
} -match glob -result "*no 'Transient iterations'*"

test cost-title-only {the word tran in the title line alone is no transient} -body {
    set folder [configuration title]
    run $folder spec/loop/tt "tran bench title\n.control\nac dec 10 1 1g\n.endc\n.end\n" ""
    run $folder spec/powerdown/tt $::transient_deck [counts_log 1 1]
    lindex [cost::survey [list $folder]] 0
} -result {{title powerdown tt 1 1 1}}

test cost-last-counts {the last counts of a log are taken} -body {
    set folder [configuration twice]
    run $folder spec/chain/tt $::transient_deck "[counts_log 10 4][counts_log 30 4]"
    lindex [cost::survey [list $folder]] 0
} -result {{twice chain tt 30 4 120}}

# RUNS THAT CANNOT BE COUNTED
test cost-missing-iterations {a run without its iterations fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck "Circuit Equations = 12\n"
    problems 1e15 $folder
} -match glob -result "*no 'Transient iterations'*startup*"

test cost-missing-equations {a run without its equations fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck "Transient iterations = 12\n"
    problems 1e15 $folder
} -match glob -result "*no 'Circuit Equations'*"

test cost-garbled {a garbled count fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck [counts_log 10l28 4]
    problems 1e15 $folder
} -match glob -result "*'Transient iterations = 10l28'*not a positive count*"

test cost-fraction {a count with a fraction fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck [counts_log 1000 4.5]
    problems 1e15 $folder
} -match glob -result "*'Circuit Equations = 4.5'*not a positive count*"

test cost-zero {a zero count fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck [counts_log 1000 0]
    problems 1e15 $folder
} -match glob -result "*'Circuit Equations = 0'*not a positive count*"

test cost-no-rusage {a transient deck whose log holds no counts fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck "Doing analysis at TEMP = 27.000000\nsettle_ns = 21.3\n"
    problems 1e15 $folder
} -match glob -result "*rusage all missing*"

test cost-no-log {a transient deck without a log fails} -body {
    set folder [two_runs]
    run $folder spec/startup/tt $::transient_deck ""
    problems 1e15 $folder
} -match glob -result "*no log*startup*"

test cost-empty-folder {a folder with no bench run fails} -body {
    problems 1e15 [configuration empty]
} -match glob -result "*no bench run*"

test cost-ac-only {folders with only AC runs hold no transient run, and fail} -body {
    set folder [configuration gain1]
    run $folder spec/stages/tt $::ac_deck ""
    problems 1e15 $folder
} -match glob -result "*no transient run*"

test cost-no-folder {a folder that is not there fails} -body {
    problems 1e15 [file join [temporaryDirectory] cost absent]
} -match glob -result "*no folder*"

test cost-bad-ceiling {a garbled ceiling fails} -body {
    problems 1e15x [two_runs]
} -match glob -result "*ceiling '1e15x'*"

file delete -force [file join [temporaryDirectory] cost]
cleanupTests
