# ------------------------------------------------------------------------------
# logic.test   Figures of the self-checking model testbench
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests logic]
file mkdir $build
source [file join $root benches logic.tcl]

proc bench {args} {
    global root build
    set ::env(SIGNOFF_DIR) $build
    return [exec tclsh [file join $root benches logic.tcl] {*}$args 2>@1]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ==============================================================================
# Output
# ==============================================================================

test logic-1 {a clean summary} {
    logic::figures "start\nlogic_tb: checks 3002 failures 0\nend\n"
} {checks 3002 failures 0}

test logic-2 {two listed failures} {
    logic::figures [join {
        {logic_tb: FAIL 420.000 ns read of word 0: Q f0aa, expected 0f55}
        {logic_tb: FAIL 440.000 ns read of word 1: Q f0aa, expected 1e44}
        {logic_tb: checks 1234 failures 2}
    } \n]
} {checks 1234 failures 2}

test logic-3 {a run that stops before its summary fails} -body {
    logic::figures "logic_tb: FAIL 420.000 ns read of word 0: Q f0aa, expected 0f55\n"
} -returnCodes error -match glob -result {*no summary*}

test logic-4 {a garbled count fails} -body {
    logic::figures "logic_tb: checks 30x2 failures 0\n"
} -returnCodes error -match glob -result {*cannot read the summary*}

test logic-5 {a summary that lacks the failures fails} -body {
    logic::figures "logic_tb: checks 3002\n"
} -returnCodes error -match glob -result {*cannot read the summary*}

test logic-6 {two summaries fail} -body {
    logic::figures "logic_tb: checks 10 failures 0\nlogic_tb: checks 10 failures 0\n"
} -returnCodes error -match glob -result {*2 summaries*}

test logic-7 {failures listed but not counted fail} -body {
    logic::figures "logic_tb: FAIL 1.000 ns Q held: Q 0001, expected 0000\nlogic_tb: checks 10 failures 0\n"
} -returnCodes error -match glob -result {*counts 0 failures*listed 1*}

test logic-8 {empty output fails} -body {
    logic::figures ""
} -returnCodes error -match glob -result {*no summary*}

# ==============================================================================
# Runs
# ==============================================================================

test logic-9 {the project's control logic passes every check} {
    set text [bench]
    list [expr {[figure $text checks] >= 1000}] [figure $text failures]
} {1 0}

test logic-10 {a source that does not compile fails} -body {
    set broken [file join $build broken.sv]
    write_text $broken "module cahrow_ctrl (input logic CLK\nendmodule\n"
    bench -rtl $broken
} -returnCodes error -match glob -result {*iverilog failed*}

test logic-11 {a missing source fails} -body {
    bench -rtl [file join $build absent.sv]
} -returnCodes error -match glob -result {*cannot read*absent.sv*}

test logic-12 {a missing run folder fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh [file join $root benches logic.tcl] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
