#!/usr/bin/env tclsh

namespace eval cost {}

proc cost::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The first line of a deck is its title, which ngspice never reads as a card.
proc cost::transient {deck} {
    set lines [lrange [split [read_file $deck] \n] 1 end]
    return [expr {[lsearch -regexp -nocase $lines {^\s*\.?tran\s}] >= 0}]
}

# Last figure of each count, since a deck may print rusage more than once and
# the counts only grow within one circuit
proc cost::counts {log} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set text [read_file $log]
    set counts {}
    foreach {name label} {iterations {Transient iterations} equations {Circuit Equations}} {
        set found [regexp -all -inline -line "^$label = (.*)\$" $text]
        if {[llength $found] == 0} {
            error "no '$label' in $log (rusage all missing from the deck)"
        }
        set value [string trim [lindex $found end]]
        set digits [string trimleft $value 0]
        if {![string is digit -strict $digits]} {
            error "'$label = $value' in $log is not a positive count"
        }
        lappend counts $digits
    }
    return $counts
}

# RUNS
# Every bench run sits in spec/BENCH/POINT of a configuration's folder, and the
# rerun of each planted fault in faults/FAULT/run/spec/BENCH/POINT. Each deck
# there (NAME.sp) was run by ngspice into NAME.log: run.sp is the deck that
# signoff wrote, and a command bench writes its own decks beside it.
proc cost::decks {folder} {
    set found {}
    set configuration [file tail [file normalize $folder]]
    foreach pattern {spec/*/* faults/*/run/spec/*/*} {
        foreach point [lsort [glob -nocomplain -types d -directory $folder $pattern]] {
            set parts [file split $point]
            lassign [lrange $parts end-1 end] bench where
            if {[string match faults/* $pattern]} {
                set where [lindex $parts end-4]/$where
            }
            foreach deck [lsort [glob -nocomplain -types f -directory $point *.sp]] {
                set name [file rootname [file tail $deck]]
                set label [expr {$name eq "run" ? $bench : "$bench/$name"}]
                lappend found [list $configuration $label $where $deck]
            }
        }
    }
    return $found
}

# A row for each transient run, and a problem for each run or folder that
# cannot be counted
proc cost::survey {folders} {
    set rows {}
    set problems {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            lappend problems "no folder $folder"
            continue
        }
        set decks [decks $folder]
        if {[llength $decks] == 0} {
            lappend problems "no bench run in $folder"
        }
        foreach entry $decks {
            lassign $entry configuration bench where deck
            if {![transient $deck]} {
                continue
            }
            set log "[file rootname $deck].log"
            if {[catch {counts $log} counted]} {
                lappend problems $counted
                continue
            }
            lassign $counted iterations equations
            lappend rows [list $configuration $bench $where $iterations $equations \
                [expr {$iterations * $equations}]]
        }
    }
    if {[llength $rows] == 0 && [llength $problems] == 0} {
        lappend problems "no transient run in [join $folders {, }]"
    }
    return [list $rows $problems]
}

proc cost::total {rows} {
    set sum 0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 5]}]
    }
    return $sum
}

# The table and the reasons to fail, from CEILING FOLDER ...
proc cost::check {arguments} {
    if {[llength $arguments] < 2} {
        return [list {} [list "usage: cost.tcl CEILING FOLDER ..."]]
    }
    set ceiling [lindex $arguments 0]
    if {![string is double -strict $ceiling] || $ceiling <= 0} {
        return [list {} [list "the ceiling '$ceiling' is not a positive number"]]
    }
    lassign [survey [lrange $arguments 1 end]] rows problems

    set format "%-14s %-22s %-36s %12s %10s %18s"
    set lines [list [format $format configuration bench "corner or fault" iterations equations product]]
    foreach row $rows {
        lappend lines [format $format {*}$row]
    }
    set sum [total $rows]
    lappend lines [format "cost: %d transient runs, sum %s (%.4g), ceiling %s" [llength $rows] $sum $sum $ceiling]
    if {$sum > $ceiling} {
        lappend problems "the sum $sum is above the ceiling $ceiling"
    }
    return [list [join $lines \n] $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [cost::check $argv] table problems
    if {$table ne ""} {
        puts $table
    }
    foreach problem $problems {
        puts stderr "cost: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}
