# ------------------------------------------------------------------------------
# timing.tcl   Slack and timed endpoints of the routed control logic
# ------------------------------------------------------------------------------
# Usage: CAHROW_RESULTS=FOLDER CAHROW_SDC=FILE CAHROW_REPORT=FILE openroad -exit timing.tcl

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set results $::env(CAHROW_RESULTS)

# ==============================================================================
# Design, constraints and parasitics
# ==============================================================================
define_corners {*}[dict keys $corners]
dict for {corner library} $corners {
    read_liberty -corner $corner $stdcell/$library
}
read_db $results/6_final.odb

# One extraction serves both corners, because the kit's rules hold one model.
# It is read ahead of the SDC, so that the mean clock arrival that the input
# delays count from includes the wires, and again after it, because OpenSTA
# times the SDC's port loads wrongly until the SPEF is read once more.
proc read_parasitics {} {
    foreach corner [dict keys $::corners] {
        read_spef -corner $corner $::results/6_final.spef
    }
}

read_parasitics
set ::clock_tree_built 1
read_sdc $::env(CAHROW_SDC)
read_parasitics

# ==============================================================================
# Worst slack at each corner
# ==============================================================================
# Setup, hold, recovery, removal and the clock gating checks all count.
set worst [dict create]
foreach corner [dict keys $corners] {
    set late  [worst_slack -max -corner $corner]
    set early [worst_slack -min -corner $corner]
    dict set worst $corner [expr {min($late, $early)}]
    puts "== $corner corner, worst late and early paths"
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
}

# ==============================================================================
# Timed endpoints
# ==============================================================================
# Every endpoint needs a late and an early check: setup and hold, recovery and
# removal, or an output's two delays. An instance output that drives nothing,
# such as a dummy load of the clock tree, has no check and is left out, and
# so is a pin held by a tie cell.

proc finite {slack} {
    return [expr {[string is double -strict $slack] && abs($slack) < 1e9}]
}

proc tied {pin} {
    foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
        if {[string match sg13g2_tie* [get_property [$driver instance] ref_name]]} {
            return 1
        }
    }
    return 0
}

set untimed {}
set timed 0
set endpoints [sta::endpoints]
foreach pin $endpoints {
    if {![$pin is_top_level_port] && ([$pin is_driver] || [tied $pin])} {
        continue
    }
    set name [get_full_name $pin]
    set complete 1
    foreach {side property} {late slack_max early slack_min} {
        if {![finite [get_property $pin $property]]} {
            lappend untimed "$name $side"
            set complete 0
        }
    }
    incr timed $complete
}

# A register's data pin or asynchronous pin that is no endpoint at all
# escapes the loop above.
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins]] {
    if {$pin ni $endpoints && ![tied $pin]} {
        lappend untimed "[get_full_name $pin] unchecked"
    }
}

set report [open $::env(CAHROW_REPORT) w]
foreach corner [dict keys $corners] {
    puts $report [format "worst_slack_%s_ns %.4f" $corner [dict get $worst $corner]]
}
puts $report "timed_endpoints $timed"
foreach line $untimed {
    puts $report "untimed $line"
}
close $report
