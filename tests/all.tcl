package require tcltest

# Every *.test file here, each in its own interpreter; the closing line is the
# plain count that CI reads.
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $directory *.test]] {
    set output [exec [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $path]: no summary line"
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
