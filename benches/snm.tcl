# ------------------------------------------------------------------------------
# snm.tcl   Hold static noise margin from butterfly curves
# ------------------------------------------------------------------------------
# The largest square in each lobe follows Seevinck's method. Both curves are
# turned by 45 degrees, and the widest gap between them along the turned axis
# is the diagonal of the square.

namespace eval snm {
    variable minimum_points 10
}

# ==============================================================================
# Curve input
# ==============================================================================

proc snm::is_finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {$text == $text && abs($text) < 1e30}]
}

# Returns {input output} pairs in volts, in the order of the sweep
proc snm::read_curve {path} {
    variable minimum_points
    if {![file readable $path]} {
        error "cannot read curve file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set header_seen 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {!$header_seen && [llength $points] == 0 && ![string is double -strict [lindex $fields 0]]} {
            set header_seen 1
            continue
        }
        if {[llength $fields] != 3} {
            error "$path line $line_number: expected 3 columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_finite $field]} {
                error "$path line $line_number: not a number: $field"
            }
        }
        lassign $fields sweep input output
        lappend points [list $input $output]
    }

    if {[llength $points] < $minimum_points} {
        error "$path holds [llength $points] points, at least $minimum_points needed"
    }
    return $points
}

# ==============================================================================
# Rotation and interpolation
# ==============================================================================

# Turns {x y} into {u v}, with u = (x - y)/sqrt2 and v = (x + y)/sqrt2. On a
# falling transfer curve u moves one way along the whole sweep.
proc snm::rotate {points name} {
    set root [expr {sqrt(2.0)}]
    set rotated {}
    foreach point $points {
        lassign $point x y
        lappend rotated [list [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]]
    }
    if {[lindex $rotated end 0] < [lindex $rotated 0 0]} {
        set rotated [lreverse $rotated]
    }
    set previous ""
    foreach point $rotated {
        set u [lindex $point 0]
        if {$previous ne "" && $u <= $previous} {
            error "$name curve is not a falling transfer curve"
        }
        set previous $u
    }
    return $rotated
}

# Values of a rotated curve at rising u, by linear interpolation
proc snm::sample {curve grid} {
    set values {}
    set index 0
    set last [expr {[llength $curve] - 1}]
    foreach u $grid {
        while {$index < $last - 1 && [lindex $curve [expr {$index + 1}] 0] < $u} {
            incr index
        }
        lassign [lindex $curve $index] u0 v0
        lassign [lindex $curve [expr {$index + 1}]] u1 v1
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

# ==============================================================================
# Lobes
# ==============================================================================

# forced_q holds {q qb} pairs and forced_qb holds {qb q} pairs. Returns the
# side of the largest square in the q = 0 lobe and in the q = 1 lobe, in volts.
# A lobe that does not open comes out negative.
proc snm::lobes {forced_q forced_qb} {
    set swapped {}
    foreach point $forced_qb {
        lassign $point qb q
        lappend swapped [list $q $qb]
    }
    set curve_a [rotate $forced_q "q-driven"]
    set curve_b [rotate $swapped "qb-driven"]

    set u_low  [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set u_high [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    if {$u_low >= $u_high} {
        error "the two curves do not overlap"
    }

    set grid {}
    foreach point [concat $curve_a $curve_b] {
        set u [lindex $point 0]
        if {$u >= $u_low && $u <= $u_high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    # The q-driven curve bounds the q = 0 lobe from above and the q = 1 lobe
    # from below, so the sign of the gap tells the lobes apart.
    set gap_q0 -Inf
    set gap_q1 -Inf
    foreach v_a [sample $curve_a $grid] v_b [sample $curve_b $grid] {
        set gap [expr {$v_a - $v_b}]
        set gap_q0 [expr {max($gap_q0, $gap)}]
        set gap_q1 [expr {max($gap_q1, -$gap)}]
    }
    set root [expr {sqrt(2.0)}]
    return [list [expr {$gap_q0 / $root}] [expr {$gap_q1 / $root}]]
}

# ==============================================================================
# Main
# ==============================================================================

proc snm::main {directory} {
    set forced_q  [read_curve [file join $directory snm_q.txt]]
    set forced_qb [read_curve [file join $directory snm_qb.txt]]
    lassign [lobes $forced_q $forced_qb] lobe_q0 lobe_q1
    set hold [expr {min($lobe_q0, $lobe_q1)}]
    puts [format "hold_mv = %.2f" [expr {1000.0 * $hold}]]
    puts [format "lobe_q0_mv = %.2f" [expr {1000.0 * $lobe_q0}]]
    puts [format "lobe_q1_mv = %.2f" [expr {1000.0 * $lobe_q1}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 0} {
        set directory [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        puts stderr "snm.tcl: no run folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {snm::main $directory} message]} {
        puts stderr "snm.tcl: $message"
        exit 1
    }
}
