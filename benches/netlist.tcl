# ------------------------------------------------------------------------------
# netlist.tcl   Wire capacitance and blocks from the extracted core
# ------------------------------------------------------------------------------

namespace eval netlist {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ==============================================================================
# Reading
# ==============================================================================

# SPICE value with an optional scale suffix, as in 2.5e-17 or 25f
proc netlist::number {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Returns a dict of the subcircuit NAME in PATH: ports, devices and
# capacitors. A device is {name nets line}, a capacitor {name a b farads
# value}, with the value as written.
# Net names are kept as written; comparisons ignore case.
proc netlist::load {path name} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Continuation lines joined to the line above
    set lines {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    set capacitors {}
    foreach line $lines number $numbers {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
                set inside 1
                set found 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        switch -- [string index $first 0] {
            c {
                if {[llength $fields] != 4} {
                    error "$path line $number: a capacitor needs two nets and a value: $line"
                }
                if {[catch {number [lindex $fields 3]} farads]} {
                    error "$path line $number: $farads"
                }
                if {$farads < 0} {
                    error "$path line $number: negative capacitance: $line"
                }
                lappend capacitors [list {*}[lrange $fields 0 2] $farads [lindex $fields 3]]
            }
            x {
                # Nets run up to the model name, the last word before the parameters
                set last [lsearch -glob [lrange $fields 1 end] *=*]
                if {$last < 0} {
                    set last [expr {[llength $fields] - 1}]
                }
                set nets [lrange $fields 1 [expr {$last - 1}]]
                if {[llength $nets] < 2} {
                    error "$path line $number: a device needs at least two nets: $line"
                }
                lappend devices [list [lindex $fields 0] $nets $line]
            }
            default {
                error "$path line $number: unexpected line in $name: $line"
            }
        }
    }
    if {!$found} {
        error "$path holds no subcircuit $name"
    }
    if {$inside} {
        error "$path: subcircuit $name has no .ends"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

proc netlist::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [::read $channel]
    close $channel
    return $text
}

# Pins of every subcircuit in PATH, a dict from lower-case name to its pins
# in upper case, up to the first parameter
proc netlist::cell_pins {path} {
    set text [regsub -all {\n[ \t]*\+} [read_text $path] " "]
    set cells [dict create]
    foreach line [split $text \n] {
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
# Wire capacitance
# ==============================================================================

# Sum of the capacitors on NET, each coupling capacitor taken as if its far
# net were held still
proc netlist::capacitance {subckt net} {
    set total 0.0
    set count 0
    foreach capacitor [dict get $subckt capacitors] {
        lassign $capacitor name a b farads
        if {[string equal -nocase $a $b]} {
            continue
        }
        if {[string equal -nocase $a $net] || [string equal -nocase $b $net]} {
            set total [expr {$total + $farads}]
            incr count
        }
    }
    if {$count == 0} {
        error "no capacitor on net $net"
    }
    return $total
}

# The largest wire capacitance of NETS, as {net farads}
proc netlist::largest {subckt nets} {
    set best {}
    foreach net $nets {
        set farads [capacitance $subckt $net]
        if {$best eq "" || $farads > [lindex $best 1]} {
            set best [list $net $farads]
        }
    }
    if {$best eq ""} {
        error "no net given"
    }
    return $best
}

# ==============================================================================
# Blocks
# ==============================================================================

# Devices reached from the START nets without passing through a port of the
# subcircuit or a STOP net. Returns {devices nets}: the devices in netlist
# order and the nets inside the block, all in lower case.
proc netlist::reach {subckt start stop} {
    set outside {}
    foreach net [concat [dict get $subckt ports] $stop] {
        dict set outside [string tolower $net] 1
    }
    set inside {}
    set queue {}
    foreach net $start {
        set net [string tolower $net]
        dict set inside $net 1
        lappend queue $net
    }

    # Devices of every net
    set on {}
    set index 0
    foreach device [dict get $subckt devices] {
        foreach net [lindex $device 1] {
            dict lappend on [string tolower $net] $index
        }
        incr index
    }

    set taken {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {![dict exists $on $net]} {
            continue
        }
        foreach index [dict get $on $net] {
            if {[dict exists $taken $index]} {
                continue
            }
            dict set taken $index 1
            foreach other [lindex [dict get $subckt devices] $index 1] {
                set other [string tolower $other]
                if {![dict exists $inside $other] && ![dict exists $outside $other]} {
                    dict set inside $other 1
                    lappend queue $other
                }
            }
        }
    }
    foreach net [dict keys $inside] {
        if {![dict exists $on $net]} {
            error "net $net is on no device"
        }
    }
    return [list [lsort -integer [dict keys $taken]] [dict keys $inside]]
}

# Subcircuit NAME with the given PORTS of the devices reached from START.
# Every net that the block shares with the rest of the core must be one of
# the ports, and the START nets may be. With wires, the capacitors on its
# inside nets and on the LOADED ports come along, and a capacitor to a net
# outside the block is tied to GROUND, which must then be a port as well.
proc netlist::block {subckt name ports start stop wires {loaded {}} {ground VSS}} {
    lassign [reach $subckt $start $stop] taken inside
    set devices [dict get $subckt devices]
    set known {}
    foreach net $ports {
        dict set known [string tolower $net] port
    }
    foreach net $inside {
        dict set known $net inside
    }
    foreach net $loaded {
        if {[lsearch -exact -nocase $ports $net] < 0} {
            error "block $name: loaded net $net is none of its ports"
        }
        dict set known [string tolower $net] inside
    }

    set lines {}
    foreach index $taken {
        lassign [lindex $devices $index] device nets line
        foreach net $nets {
            if {![dict exists $known [string tolower $net]]} {
                error "block $name reaches net $net, which is none of its ports"
            }
        }
        lappend lines $line
    }

    if {$wires} {
        set tied 0
        foreach capacitor [dict get $subckt capacitors] {
            lassign $capacitor capacitor a b farads value
            set where_a [expr {[dict exists $known [string tolower $a]] ? [dict get $known [string tolower $a]] : ""}]
            set where_b [expr {[dict exists $known [string tolower $b]] ? [dict get $known [string tolower $b]] : ""}]
            if {$where_a ne "inside" && $where_b ne "inside"} {
                continue
            }
            if {$where_a eq ""} {
                set a $ground
                incr tied
            }
            if {$where_b eq ""} {
                set b $ground
                incr tied
            }
            lappend lines "$capacitor $a $b $value"
        }
        if {$tied > 0 && [lsearch -exact -nocase $ports $ground] < 0} {
            error "block $name ties capacitors to $ground, which is none of its ports"
        }
    }

    set text [list ".subckt $name [join $ports]"]
    lappend text {*}$lines ".ends $name"
    return [dict create text [join $text \n] devices [llength $taken]]
}
