#!/usr/bin/env tclsh
lassign $argv netlist_file spice_file port_order
if {$port_order eq ""} {
    puts stderr "usage: tclsh flow/spice.tcl NETLIST.v OUT.spice PORTS (bus bits as name\[index\], in the subcircuit's order)"
    exit 2
}
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2/libs.ref/sg13g2_stdcell
set supplies {VDD VSS}

# Fillers and decaps carry no logic and are left out. Every other cell is
# kept, tie cells, delay cells and antenna diodes included, because each
# leaks in power-down.
set no_logic {^sg13g2_(fill|decap)_}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# KIT VIEWS
# The simulation takes the kit's SPICE, so its pin order is used; the CDL
# gives the directions and must list the pins in the same order.
proc subcircuit_pins {text} {
    set pins {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    return $pins
}

set spice_pins [subcircuit_pins [read_text $kit/spice/sg13g2_stdcell.spice]]
set cdl_text [read_text $kit/cdl/sg13g2_stdcell.cdl]
set cdl_pins [subcircuit_pins $cdl_text]
set outputs {}
foreach {-> name info} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)[^\n]*\n\*\.PININFO\s+([^\n]*)} $cdl_text] {
    foreach item $info {
        lassign [split $item :] pin direction
        if {$direction eq "O"} { dict lappend outputs $name $pin }
    }
}

# NETLIST
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text

# Escaped identifiers end at white space; brackets and dollars in them become plain characters.
proc net_name {token} {
    set token [string trim $token]
    if {[string index $token 0] eq "\\"} { set token [string range $token 1 end] }
    return [string trim $token]
}

set module ""
set port_bits {}
set instances {}
set alias {}
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq "" || $statement eq "endmodule"} continue
    if {[regexp {^module\s+(\S+)\s*\(} $statement -> name]} {
        if {$module ne ""} { error "$netlist_file holds more than one module" }
        set module $name
    } elseif {[regexp {^(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(.*)$} $statement -> direction msb lsb names]} {
        foreach name [split $names ,] {
            set name [net_name $name]
            if {$msb eq ""} {
                lappend port_bits $name
            } else {
                set step [expr {$msb >= $lsb ? -1 : 1}]
                for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} { lappend port_bits "$name\[$bit\]" }
            }
        }
    } elseif {[regexp {^wire\s} $statement]} {
        continue
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        if {[regexp {'} $right]} { error "constant assignment in $netlist_file: $statement" }
        lappend alias [net_name $left] [net_name $right]
    } elseif {[regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        set pins {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            if {$net ne ""} { dict set pins $pin [net_name $net] }
        }
        lappend instances [list $cell [net_name $instance] $pins]
    } else {
        error "unexpected statement in $netlist_file: $statement"
    }
}
if {$module eq ""} { error "no module in $netlist_file" }
if {[lsort $port_bits] ne [lsort $port_order]} {
    error "ports of $module are {$port_bits}, not the requested {$port_order}"
}

# NODE NAMES
# Assigned nets take the port's name. A bus bit hold[4] becomes the port HOLD4,
# and inner nets keep their names with every other character made an underscore.
proc root {name} {
    global joined
    while {[dict exists $joined $name]} { set name [dict get $joined $name] }
    return $name
}
set joined {}
foreach {left right} $alias {
    set left [root $left]
    set right [root $right]
    if {$left eq $right} continue
    if {$right in $port_bits} { dict set joined $left $right } else { dict set joined $right $left }
}

set nodes {}
set taken {}
proc node {net} {
    global nodes taken port_bits
    set net [root $net]
    if {[dict exists $nodes $net]} { return [dict get $nodes $net] }
    if {$net in $port_bits} {
        set node [string toupper [regsub -all {\[(\d+)\]} $net {\1}]]
    } else {
        set node [regsub -all {[^A-Za-z0-9_]} $net _]
    }
    if {[dict exists $taken [string tolower $node]]} { error "nets $net and [dict get $taken [string tolower $node]] both become node $node" }
    dict set taken [string tolower $node] $net
    dict set nodes $net $node
    return $node
}
foreach bit $port_order {
    node $bit
    if {[root $bit] ne $bit} { error "port $bit is joined to [root $bit] in $netlist_file" }
}

# SUBCIRCUIT
set lines {}
set names {}
set left_out 0
foreach item $instances {
    lassign $item cell instance pins
    if {[regexp $no_logic $cell]} {
        incr left_out
        continue
    }
    if {![dict exists $spice_pins $cell]} { error "$cell of $instance has no subcircuit in the kit's SPICE" }
    if {[dict get $spice_pins $cell] ne [dict get $cdl_pins $cell]} {
        error "$cell: pin order [dict get $spice_pins $cell] in the kit's SPICE, [dict get $cdl_pins $cell] in its CDL"
    }
    set order {}
    foreach pin [dict get $spice_pins $cell] {
        if {$pin in $supplies} {
            lappend order $pin
        } elseif {[dict exists $pins $pin]} {
            lappend order [node [dict get $pins $pin]]
            dict unset pins $pin
        } elseif {[dict exists $outputs $cell] && $pin in [dict get $outputs $cell]} {
            lappend order [node "nc_${instance}_$pin"]
        } else {
            error "input $pin of $instance ($cell) is not connected"
        }
    }
    if {[dict size $pins]} { error "$instance ($cell) has no pins [dict keys $pins] in the kit's SPICE" }
    set name X[regsub -all {[^A-Za-z0-9_]} $instance _]
    if {[dict exists $names [string tolower $name]]} { error "two instances become $name" }
    dict set names [string tolower $name] 1
    lappend lines "$name [join $order] $cell"
}
if {![llength $lines]} { error "no logic cell in $netlist_file" }

set out [open $spice_file.tmp w]
puts $out "* Generated by flow/spice.tcl from $netlist_file. Do not edit."
puts $out "* [llength $lines] cells of the kit's SPICE, $left_out fillers and decaps left out"
puts $out ".subckt $module [join [lmap bit $port_order {node $bit}]] [join $supplies]"
puts $out [join $lines "\n"]
puts $out ".ends $module"
close $out
file rename -force $spice_file.tmp $spice_file
