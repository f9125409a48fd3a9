package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

# The sequencer as ngspice runs it in the chain: the hold pins reach the RTL in
# the right order, so FAST lasts exactly HOLD cycles.
set root [file normalize [file join [file dirname [info script]] ..]]
set vvp [file join $root build rtl wairx_seq_cosim.vvp]

proc fast_cycles {hold} {
    set folder [makeDirectory cosim_$hold]
    file copy -force [file join $::root tests cases cosim_hold.cir] $folder
    file copy -force $::vvp $folder
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($hold >> $bit) & 1 ? 1.2 : 0}]
        lappend lines "VH$bit h$bit 0 pwl(0 0 0.5n 0 0.55n $level)"
    }
    set channel [open [file join $folder hold.inc] w]
    puts $channel [join $lines \n]
    close $channel
    set log [exec sh -c "cd $folder && ngspice -b cosim_hold.cir 2>&1"]
    if {![regexp {cycles = ([-0-9.e+]+)} $log -> cycles]} {
        error "no cycle count in the ngspice log"
    }
    return [expr {round($cycles)}]
}

testConstraint built [file exists $vvp]

foreach hold {1 2 4 8 16 12} {
    test cosim-hold-$hold "FAST lasts $hold cycles through d_cosim" -constraints built -body {
        fast_cycles $hold
    } -result $hold
}

test cosim-built {the d_cosim image is built} -body {
    file exists $vvp
} -result 1

cleanupTests
