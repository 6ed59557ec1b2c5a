# ------------------------------------------------------------------------------
# reset.tcl   Icarus reset test of the control logic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/reset.tcl [-rtl FILE] [-netlist FILE] [-routed FILE]
# Runs in $SIGNOFF_DIR. -rtl, -netlist and -routed replace the control logic's
# source, its gate-level netlist from Yosys (build/synth/cahrow_ctrl.v) and
# the flow's routed netlist (6_final.v under build/flow), all made by make
# views.

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval reset {}

# ==============================================================================
# Gate-level netlist
# ==============================================================================
# The netlist's module is renamed so that it can sit beside the RTL.
proc reset::rename_netlist {netlist copy name} {
    if {[catch {open $netlist r} channel]} {
        error "cannot read the netlist $netlist, run make views"
    }
    set text [read $channel]
    close $channel
    set count [regsub -line {^module cahrow_ctrl\s*\(} $text "module $name (" text]
    if {$count != 1} {
        error "$netlist holds $count modules cahrow_ctrl, expected 1"
    }
    icarus::write_file $copy $text
}

# ==============================================================================
# Output
# ==============================================================================
# The testbench names each unknown bit on a line of its own and ends with one
# summary line. The named bits must add up to the summary's count.
proc reset::figures {text} {
    set summaries [regexp -all -line -inline {^reset_tb: outputs_checked.*$} $text]
    if {[llength $summaries] == 0} {
        error "the testbench printed no summary"
    }
    if {[llength $summaries] > 1} {
        error "the testbench printed [llength $summaries] summaries"
    }
    if {![regexp {^reset_tb: outputs_checked (\d+) unknown_outputs (\d+)$} [lindex $summaries 0] -> checked unknown]} {
        error "cannot read the summary '[lindex $summaries 0]'"
    }
    set listed [llength [regexp -all -line -inline {^reset_tb: unknown } $text]]
    if {$listed != $unknown} {
        error "the summary counts $unknown unknown outputs and the testbench named $listed"
    }
    if {$checked == 0} {
        error "the testbench checked no output"
    }
    return [list unknown_outputs $unknown outputs_checked $checked]
}

# ==============================================================================
# Main
# ==============================================================================
# The figures are printed first, and any unknown output then fails the run.
proc reset::main {arguments} {
    set usage "usage: tclsh benches/reset.tcl \[-rtl FILE\] \[-netlist FILE\] \[-routed FILE\]"
    set rtl     [file join $::icarus::root rtl cahrow_ctrl.sv]
    set netlist [file join $::icarus::root build synth cahrow_ctrl.v]
    set routed  [file join $::icarus::root build flow results ihp-sg13g2 cahrow_ctrl base 6_final.v]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -rtl     { set rtl [file normalize $value] }
            -netlist { set netlist [file normalize $value] }
            -routed  { set routed [file normalize $value] }
            default  { error $usage }
        }
    }

    set folder [icarus::run_folder]
    set netlist_copy [file join $folder cahrow_ctrl_netlist.v]
    set routed_copy [file join $folder cahrow_ctrl_routed.v]
    rename_netlist $netlist $netlist_copy cahrow_ctrl_netlist
    rename_netlist $routed $routed_copy cahrow_ctrl_routed
    set sources [list \
        [file join $::icarus::root benches reset_tb.sv] \
        [file join $::icarus::root rtl cahrow_model.sv] \
        $rtl \
        $netlist_copy \
        $routed_copy \
        {*}[icarus::cell_models]]
    set text [icarus::simulate $folder reset_tb $sources]

    set figures [figures $text]
    foreach {name value} $figures {
        puts "$name = $value"
    }
    if {[dict get $figures unknown_outputs] > 0} {
        error "unknown outputs after reset:\n[join [regexp -all -line -inline {^reset_tb: unknown .*$} $text] \n]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main $::argv} message]} {
        puts stderr "reset.tcl: $message"
        exit 1
    }
}
