# ------------------------------------------------------------------------------
# all.tcl   Runs every test file and prints the totals
# ------------------------------------------------------------------------------
# Each tests/*.test file runs in its own tclsh. A file that crashes or prints
# no tcltest summary counts as one failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec tclsh $file 2>@1} output]} {
        set output $::errorInfo
    }
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> p s f]} {
        incr passed $p
        incr skipped $s
        incr failed $f
    } else {
        puts "$name: no tcltest summary, counted as failed"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
