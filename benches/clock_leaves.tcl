# ------------------------------------------------------------------------------
# clock_leaves.tcl   Clock-tree leaves at the write latches, for read.sp
# ------------------------------------------------------------------------------
# Usage: tclsh benches/clock_leaves.tcl CTRL.spice CELLS.spice OUTPUT

namespace eval leaves {
    variable top cahrow_ctrl
    variable data_pattern  {^clknet_\d+_\d+__leaf_data_open$}
    variable clock_pattern {^clknet_\d+_\d+__leaf_CLK$}
    variable probe xdut.xblocks.xctrl
}

proc leaves::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SPICE continues a line with a leading +
proc leaves::logical_lines {path} {
    return [split [regsub -all {\n[ \t]*\+} [read_text $path] " "] \n]
}

# ==============================================================================
# Kit cells
# ==============================================================================
# Returns a dict from lower-case cell name to its pins, in upper case.
proc leaves::read_cells {path} {
    set cells [dict create]
    foreach line [logical_lines $path] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        set pins {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins [string toupper $word]
        }
        dict set cells [string tolower $name] $pins
    }
    if {[dict size $cells] == 0} {
        error "$path holds no .subckt"
    }
    return $cells
}

# ==============================================================================
# Routed control netlist
# ==============================================================================
# Returns {ports instances}, each instance as {name cell nets}.
proc leaves::read_control {path} {
    variable top
    set inside 0
    set found 0
    set ports {}
    set instances {}
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $top]} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $first 0] eq "x"} {
            set nets {}
            foreach word [lrange $words 1 end-1] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nets $word
            }
            set cell [lindex $words end]
            if {[string first = $cell] >= 0} {
                # A wire load, which names its cell before its value
                set cell [lindex $nets end]
                set nets [lrange $nets 0 end-1]
            }
            lappend instances [list [lindex $words 0] [string tolower $cell] $nets]
        }
    }
    if {!$found} {
        error "$path holds no subcircuit $top"
    }
    if {$inside} {
        error "$path: subcircuit $top has no .ends"
    }
    return [list $ports $instances]
}

# ==============================================================================
# Leaves
# ==============================================================================
# The net on the enable pin of the latch that drives each D_L port and the
# WR_L port. Returns {data_leaves clock_leaves}, each sorted with no repeat.
proc leaves::find {control cells} {
    variable data_pattern
    variable clock_pattern
    lassign $control ports instances

    set outputs {}
    foreach port $ports {
        if {[regexp -nocase {^(D_L\d+|WR_L)$} $port]} {
            lappend outputs [string toupper $port]
        }
    }
    if {[lsearch -exact $outputs WR_L] < 0} {
        error "the control subcircuit has no port WR_L"
    }
    if {[llength $outputs] < 2} {
        error "the control subcircuit has no port D_L0 to D_L15"
    }

    # Latch of each output, by its Q pin
    set enables [dict create]
    foreach instance $instances {
        lassign $instance name cell nets
        if {![dict exists $cells $cell]} {
            continue
        }
        set pins [dict get $cells $cell]
        set q [lsearch -exact $pins Q]
        if {$q < 0 || $q >= [llength $nets]} {
            continue
        }
        set output [string toupper [lindex $nets $q]]
        if {[lsearch -exact $outputs $output] < 0} {
            continue
        }
        set gate [lsearch -regexp $pins {^GATE(_N)?$}]
        if {$gate < 0} {
            error "$output is driven by $name, a $cell, which is no latch"
        }
        if {[llength $pins] != [llength $nets]} {
            error "$name has [llength $nets] nets, and its cell $cell has [llength $pins] pins"
        }
        if {[dict exists $enables $output]} {
            error "$output is driven by two latches"
        }
        dict set enables $output [list $name [lindex $nets $gate]]
    }

    set data {}
    set clock {}
    foreach output $outputs {
        if {![dict exists $enables $output]} {
            error "no latch drives $output"
        }
        lassign [dict get $enables $output] name net
        if {$output eq "WR_L"} {
            set pattern $clock_pattern
            set tree clk
        } else {
            set pattern $data_pattern
            set tree data_open
        }
        if {![regexp -nocase $pattern $net]} {
            error "the enable of $name is on $net, which is no leaf of the $tree tree"
        }
        if {$output eq "WR_L"} {
            lappend clock $net
        } else {
            lappend data $net
        }
    }
    return [list [lsort -dictionary -unique $data] [lsort -dictionary -unique $clock]]
}

# ==============================================================================
# Include
# ==============================================================================
proc leaves::include {source data clock} {
    variable probe
    set lines [list \
        "* Generated by benches/clock_leaves.tcl from [file tail $source]. Do not edit." \
        "* Clock-tree leaves at the enables of the d_l latches and of the wr_l latch" \
        "" \
        ".control" \
        "set data_leaves = ( [join $data] )" \
        "set clock_leaves = ( [join $clock] )" \
        "foreach leaf \$data_leaves \$clock_leaves" \
        "  save v($probe.{\$leaf})" \
        "end" \
        ".endc"]
    return [join $lines \n]\n
}

proc leaves::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/clock_leaves.tcl CTRL.spice CELLS.spice OUTPUT"
    }
    lassign $arguments source library output
    lassign [find [read_control $source] [read_cells $library]] data clock
    set temporary $output.tmp
    set channel [open $temporary w]
    puts -nonewline $channel [include $source $data $clock]
    close $channel
    file rename -force $temporary $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {leaves::main $::argv} message]} {
        puts stderr "clock_leaves.tcl: $message"
        exit 1
    }
}
