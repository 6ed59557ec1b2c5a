# ------------------------------------------------------------------------------
# reports.tcl   Readers of the flow's route and timing reports
# ------------------------------------------------------------------------------

package require json

proc read_report {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Route violations
# ==============================================================================
# The detailed router's own count, from the metrics of its step.

proc route_violations {path} {
    set text [read_report $path]
    if {[catch {::json::json2dict $text} metrics]} {
        error "$path is not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path holds no $key"
    }
    set count [dict get $metrics $key]
    if {![string is digit -strict $count]} {
        error "$key in $path is '$count'"
    }
    return $count
}

# ==============================================================================
# Timing
# ==============================================================================
# Reads the report of flow/timing.tcl into a dict of its figures. Every line
# must be read and every figure must be there. An untimed endpoint, or none
# timed at all, is an error.

proc timing_figures {path} {
    set figures [dict create]
    set untimed {}
    foreach line [split [string trim [read_report $path]] \n] {
        if {[regexp {^(worst_slack_(?:slow|fast)_ns) (-?\d+\.\d+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^timed_endpoints (\d+)$} $line -> value]} {
            dict set figures timed_endpoints $value
        } elseif {[regexp {^untimed (\S+) (late|early|unchecked)$} $line -> pin side]} {
            lappend untimed "$pin ($side)"
        } else {
            error "$path: cannot read '$line'"
        }
    }
    foreach name {worst_slack_slow_ns worst_slack_fast_ns timed_endpoints} {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    if {[llength $untimed]} {
        error "untimed endpoints: [join $untimed {, }]"
    }
    if {[dict get $figures timed_endpoints] == 0} {
        error "no endpoint is timed"
    }
    return $figures
}
