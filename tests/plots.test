package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. doc plots.tcl]

proc missing {name} {
    return [file join [temporaryDirectory] $name]
}

# VALUES TABLE
set values_header "row,where,value,unit,netlist"

test plots-values-known {rows, a quoted field with a comma, one row per corner} -body {
    set path [makeFile "$values_header\nswing,tt,445.771,mV,schematic\nswing,ss_hot,213.315,mV,schematic\noffset,\"tt, 3sigma of 60 samples\",-14.5,mV,schematic" plots_values.csv]
    set values [plots::read_values $path]
    list [lindex $values 2 1] [plots::corner_values $values swing $path]
} -result {{tt, 3sigma of 60 samples} {{tt 445.771} {ss_hot 213.315}}}

test plots-values-missing {a missing table fails} -body {
    plots::read_values [missing no_values.csv]
} -returnCodes error -match glob -result "*cannot read*"

test plots-values-garbled {a garbled value fails} -body {
    set path [makeFile "$values_header\nswing,tt,445.771,mV,schematic\nswing,ss_hot,2l3.3,mV,schematic" plots_garbled.csv]
    plots::read_values $path
} -returnCodes error -match glob -result "*line 3*not a number*"

test plots-values-quote {an unclosed quote fails} -body {
    set path [makeFile "$values_header\noffset,\"tt, 3sigma,-14.5,mV,schematic" plots_quote.csv]
    plots::read_values $path
} -returnCodes error -match glob -result "*line 2*unclosed quote*"

test plots-values-fields {a line with a field missing fails} -body {
    set path [makeFile "$values_header\nswing,tt,445.771,mV" plots_fields.csv]
    plots::read_values $path
} -returnCodes error -match glob -result "*4 fields, not 5*"

test plots-values-row {a row that the table lacks fails} -body {
    set path [makeFile "$values_header\nswing,tt,445.771,mV,schematic" plots_row.csv]
    plots::corner_values [plots::read_values $path] bandwidth $path
} -returnCodes error -match glob -result "*no row bandwidth*"

# LIMITS
test plots-limits-known {limits of two rows, other tables passed over} -body {
    set path [makeFile {kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "swing"
figure = "chain.swing_mv"
min = 400
unit = "mV"
about = "Output swing"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -20
max = 20
} plots_limits.toml]
    set limits [plots::read_limits $path]
    list [dict keys $limits] [plots::limit $limits swing min] [dict get $limits swing figure] \
        [plots::limit $limits offset max]
} -result {{swing offset} 400 chain.swing_mv 20}

test plots-limits-missing {a missing limits file fails} -body {
    plots::read_limits [missing no_limits.toml]
} -returnCodes error -match glob -result "*cannot read*"

test plots-limits-garbled {a limit that is not a number fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"swing\"\nfigure = \"chain.swing_mv\"\nmin = 400mV" plots_limits_bad.toml]
    plots::read_limits $path
} -returnCodes error -match glob -result "*line 4*not a number*"

# PRINTED FIGURES
test plots-figure-known {the last value printed under the name} -body {
    set path [makeFile "Note: Simulation executed\nwake_ns = 30.1\nfast_fall           =  1.078885e-07\nwake_ns = 23.5524\nwake_ns_late = 1" plots_run.log]
    list [plots::read_figure $path wake_ns] [plots::read_figure $path fast_fall]
} -result {23.5524 1.078885e-07}

test plots-figure-missing-file {a missing log fails} -body {
    plots::read_figure [missing no_run.log] wake_ns
} -returnCodes error -match glob -result "*cannot read*"

test plots-figure-absent {a figure that the log does not print fails} -body {
    set path [makeFile "swing_mv = 445.771" plots_absent.log]
    plots::read_figure $path wake_ns
} -returnCodes error -match glob -result "*prints no wake_ns*"

test plots-figure-garbled {a garbled figure fails} -body {
    set path [makeFile "wake_ns = nan" plots_nan.log]
    plots::read_figure $path wake_ns
} -returnCodes error -match glob -result "*line 1*not a number*"

# LOOP GAIN FILES
test plots-columns-known {columns by name from a wrdata file} -body {
    set path [makeFile " frequency  loop_db  loop_deg\n 1.0e+02  4.4e+01 -5.7e-02\n 1.0e+03  4.3e+01 -0.6" plots_loop.dat]
    set data [plots::read_columns $path {frequency loop_deg}]
    list [dict get $data frequency] [dict get $data loop_deg]
} -result {{1.0e+02 1.0e+03} {-5.7e-02 -0.6}}

test plots-columns-missing-file {a missing wrdata file fails} -body {
    plots::read_columns [missing no_loop.dat] {frequency loop_db}
} -returnCodes error -match glob -result "*cannot read*"

test plots-columns-garbled {a garbled number fails} -body {
    set path [makeFile " frequency  loop_db  loop_deg\n 1.0e+02  4.4e+01 -5.7e-02\n 1.0e+03  x -0.6" plots_loop_bad.dat]
    plots::read_columns $path {frequency loop_db loop_deg}
} -returnCodes error -match glob -result "*line 3*not a number*"

test plots-columns-short {a short line fails} -body {
    set path [makeFile " frequency  loop_db  loop_deg\n 1.0e+02  4.4e+01" plots_loop_short.dat]
    plots::read_columns $path {frequency loop_db loop_deg}
} -returnCodes error -match glob -result "*2 fields, not 3*"

test plots-columns-name {a missing column fails} -body {
    set path [makeFile " frequency  loop_db\n 1.0e+02  4.4e+01" plots_loop_column.dat]
    plots::read_columns $path {frequency loop_deg}
} -returnCodes error -match glob -result "*column loop_deg missing*"

# CHAIN OPTIONS
test plots-chain-start {a chain.par without t_start fails} -body {
    set folder [makeDirectory plots_chain]
    close [open [file join $folder chain.par] w]
    plots::chain_run $folder
} -returnCodes error -match glob -result "*holds no t_start*"

test plots-chain-state {a chain.par with the power-down state after t_start is read} -body {
    set folder [makeDirectory plots_chain_state]
    set channel [open [file join $folder chain.par] w]
    puts $channel "t_start=4.7e-08 sleep_filter_mv=0.0023 sleep_filter_cm_v=0.0016 sleep_vbn_mv=-0.99 sleep_vbp_v=1.19995"
    close $channel
    plots::chain_run $folder
} -returnCodes error -match glob -result "*cannot read*chain.dat*"

cleanupTests
