set units 28

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh design/pre_layout.tcl EXTRACTED.spice OUT.spice"
    exit 2
}

set file [open $source r]
set lines [split [read $file] "\n"]
close $file

# RF UNITS
# The model's overlap and fringe capacitance goes back behind each unit's gate
# resistance, and Magic's capacitance on RFP and RFN stays as extracted.
set changed 0
set out {}
foreach line $lines {
    set fields [regexp -inline -all {\S+} $line]
    set rf [expr {[lsearch -exact $fields rfmode=1] >= 0}]
    set gate [lindex $fields 2]
    if {$rf} {
        if {[lindex $fields 5] ne "sg13_lv_nmos" || $gate ni {RFP RFN}} {
            puts stderr "pre_layout.tcl: rfmode=1 off the RF gates: $line"
            exit 1
        }
        if {[llength [lsearch -all -exact $fields pre_layout=0]] != 1} {
            puts stderr "pre_layout.tcl: no single pre_layout=0 on an RF unit: $line"
            exit 1
        }
        set line [string map {" pre_layout=0" " pre_layout=1"} $line]
        incr changed
    } elseif {[lindex $fields 5] eq "sg13_lv_nmos" && $gate in {RFP RFN}} {
        puts stderr "pre_layout.tcl: MOS on an RF gate without rfmode=1: $line"
        exit 1
    }
    lappend out $line
}

if {$changed != $units} {
    puts stderr "pre_layout.tcl: $changed RF units in $source, expected $units"
    exit 1
}

set file [open $target.tmp w]
puts -nonewline $file [join $out "\n"]
close $file
file rename -force $target.tmp $target
puts "pre_layout=1 on $changed RF units: $target"
