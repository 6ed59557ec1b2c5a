# ------------------------------------------------------------------------------
# logic.tcl   Self-checking model testbench in Icarus
# ------------------------------------------------------------------------------
# Usage: tclsh benches/logic.tcl [-rtl FILE]
# Runs in $SIGNOFF_DIR. -rtl replaces the control logic's source.

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval logic {}

# ==============================================================================
# Output
# ==============================================================================
# The testbench prints one line for each failed check and one summary line at
# its end. The failure lines must add up to the summary's count.
proc logic::figures {text} {
    set summaries [regexp -all -line -inline {^logic_tb: checks.*$} $text]
    if {[llength $summaries] == 0} {
        error "the testbench printed no summary"
    }
    if {[llength $summaries] > 1} {
        error "the testbench printed [llength $summaries] summaries"
    }
    if {![regexp {^logic_tb: checks (\d+) failures (\d+)$} [lindex $summaries 0] -> checks failures]} {
        error "cannot read the summary '[lindex $summaries 0]'"
    }
    set listed [llength [regexp -all -line -inline {^logic_tb: FAIL } $text]]
    if {$listed != $failures} {
        error "the summary counts $failures failures and the testbench listed $listed"
    }
    return [list checks $checks failures $failures]
}

# ==============================================================================
# Main
# ==============================================================================
proc logic::main {arguments} {
    set rtl [file join $::icarus::root rtl cahrow_ctrl.sv]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-rtl"} {
        set rtl [file normalize [lindex $arguments 1]]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh benches/logic.tcl \[-rtl FILE\]"
    }

    set folder [icarus::run_folder]
    set sources [list \
        [file join $::icarus::root benches logic_tb.sv] \
        [file join $::icarus::root rtl cahrow_model.sv] \
        $rtl \
        {*}[icarus::cell_models]]
    set text [icarus::simulate $folder logic_tb $sources]

    foreach {name value} [figures $text] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $::argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
