# ------------------------------------------------------------------------------
# reset.test   Unknown outputs of the Icarus reset test
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set build   [file join $root build tests reset]
set netlist [file join $root build synth cahrow_ctrl.v]
set routed  [file join $root build flow results ihp-sg13g2 cahrow_ctrl base 6_final.v]
file mkdir $build
source [file join $root benches reset.tcl]

proc bench {args} {
    global root build
    set ::env(SIGNOFF_DIR) $build
    return [exec tclsh [file join $root benches reset.tcl] {*}$args 2>@1]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copies with the reset of the data latches taken out
proc rtl_without_reset {} {
    global root build
    set text [read_text [file join $root rtl cahrow_ctrl.sv]]
    set pattern {if \(!data_kept\)\s+d_l <= '0;\s+else if \(data_open\)}
    if {[regsub $pattern $text {if (data_open)} text] != 1} {
        error "the reset of d_l was not found in the RTL"
    }
    set copy [file join $build cahrow_ctrl_no_reset.sv]
    write_text $copy $text
    return $copy
}

proc netlist_without_reset {} {
    global build netlist
    set text [read_text $netlist]
    set pattern {(\\d_l\[\d+\]_latch\s*\([^;]*?\.RESET_B\()data_kept\)}
    if {[regsub -all $pattern $text {\11'b1)} text] != 16} {
        error "the 16 reset pins of d_l were not found in the netlist"
    }
    set copy [file join $build cahrow_ctrl_no_reset.v]
    write_text $copy $text
    return $copy
}

# The flow buffers the reset of the data latches, so its pins are tied high
# whatever net they are on.
proc routed_without_reset {} {
    global build routed
    set text [read_text $routed]
    set pattern {(\\d_l\[\d+\]_latch\s*\([^;]*?\.RESET_B\()[^)]+\)}
    if {[regsub -all $pattern $text {\11'b1)} text] != 16} {
        error "the 16 reset pins of d_l were not found in the routed netlist"
    }
    set copy [file join $build cahrow_ctrl_routed_no_reset.v]
    write_text $copy $text
    return $copy
}

# ==============================================================================
# Output
# ==============================================================================

test reset-1 {a clean summary} {
    reset::figures "reset_tb: outputs_checked 62 unknown_outputs 0\n"
} {unknown_outputs 0 outputs_checked 62}

test reset-2 {two named unknown bits} {
    reset::figures [join {
        {reset_tb: unknown rtl.d_l[3]}
        {reset_tb: unknown gates.a_q[0]}
        {reset_tb: outputs_checked 62 unknown_outputs 2}
    } \n]
} {unknown_outputs 2 outputs_checked 62}

test reset-3 {a run that stops before its summary fails} -body {
    reset::figures "reset_tb: unknown Q\[0\]\n"
} -returnCodes error -match glob -result {*no summary*}

test reset-4 {a garbled count fails} -body {
    reset::figures "reset_tb: outputs_checked 62 unknown_outputs x\n"
} -returnCodes error -match glob -result {*cannot read the summary*}

test reset-5 {unknown bits named but not counted fail} -body {
    reset::figures "reset_tb: unknown rtl.wr_l\nreset_tb: outputs_checked 62 unknown_outputs 0\n"
} -returnCodes error -match glob -result {*counts 0 unknown outputs*named 1*}

test reset-6 {no output checked fails} -body {
    reset::figures "reset_tb: outputs_checked 0 unknown_outputs 0\n"
} -returnCodes error -match glob -result {*checked no output*}

test reset-7 {two summaries fail} -body {
    reset::figures "reset_tb: outputs_checked 62 unknown_outputs 0\nreset_tb: outputs_checked 62 unknown_outputs 0\n"
} -returnCodes error -match glob -result {*2 summaries*}

test reset-8 {a netlist without the control module fails} -body {
    set empty [file join $build empty.v]
    write_text $empty "module other (input A);\nendmodule\n"
    bench -netlist $empty
} -returnCodes error -match glob -result {*holds 0 modules cahrow_ctrl*}

test reset-9 {a missing netlist fails} -body {
    bench -netlist [file join $build absent.v]
} -returnCodes error -match glob -result {*cannot read the netlist*}

test reset-9.1 {a missing routed netlist fails} -body {
    bench -routed [file join $build absent.v]
} -returnCodes error -match glob -result {*cannot read the netlist*absent.v*}

test reset-9.2 {a routed netlist without the control module fails} -body {
    set empty [file join $build empty.v]
    write_text $empty "module other (input A);\nendmodule\n"
    bench -routed $empty
} -returnCodes error -match glob -result {*holds 0 modules cahrow_ctrl*}

# ==============================================================================
# Runs
# ==============================================================================
# The RTL, the two netlists and the model give 23 + 23 + 23 + 16 output bits.

test reset-10 {the project's logic leaves no output unknown} {
    bench
} "unknown_outputs = 0\noutputs_checked = 85"

test reset-11 {RTL data latches without reset leave 16 bits unknown} -body {
    bench -rtl [rtl_without_reset]
} -returnCodes error -match glob -result "unknown_outputs = 16\n*rtl.d_l\\\[15\\\]*"

test reset-12 {netlist data latches without reset leave 16 bits unknown} -body {
    bench -netlist [netlist_without_reset]
} -returnCodes error -match glob -result "unknown_outputs = 16\n*gates.d_l\\\[0\\\]*"

test reset-13 {routed data latches without reset leave 16 bits unknown} -body {
    bench -routed [routed_without_reset]
} -returnCodes error -match glob -result "unknown_outputs = 16\n*routed.d_l\\\[7\\\]*"

cleanupTests
