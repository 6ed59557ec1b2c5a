# ------------------------------------------------------------------------------
# spice.tcl   Gate-level Verilog to a SPICE subcircuit of kit cells
# ------------------------------------------------------------------------------
# Usage: tclsh spice.tcl ?-source FILE? NETLIST.v CELLS.spice OUTPUT.spice

set supplies {VDD VSS}
set reserved {VDD VSS GND 0}

proc fail {message} {
    puts stderr "spice.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Kit cells
# ==============================================================================
# Returns a dict from lower-case cell name to its port list.

proc read_cells {path} {
    set text [regsub -all {\n\s*\+} [read_text $path] " "]
    set cells [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        set pins {}
        foreach word $rest {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        dict set cells [string tolower $name] $pins
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt in $path"
    }
    return $cells
}

# ==============================================================================
# Verilog tokens
# ==============================================================================

proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^\\(\S+)} $rest match name]} {
            lappend tokens [list id $name]
            incr position [string length $match]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest name]} {
            lappend tokens [list id $name]
            incr position [string length $name]
        } elseif {[regexp {^(\d+)'([bhdBHD])([0-9a-fA-FxXzZ_]+)} $rest match width base digits]} {
            lappend tokens [list const [constant_bits $width $base $digits]]
            incr position [string length $match]
        } elseif {[regexp {^\d+} $rest number]} {
            lappend tokens [list number $number]
            incr position [string length $number]
        } elseif {[regexp {^[()\[\]:;,.{}=]} $rest symbol]} {
            lappend tokens [list symbol $symbol]
            incr position
        } else {
            fail "unexpected text in netlist: [string range $rest 0 30]"
        }
    }
    return $tokens
}

# Bits of a sized constant, most significant first
proc constant_bits {width base digits} {
    set digits [string tolower [string map {_ {}} $digits]]
    if {[regexp {[xz]} $digits]} {
        fail "undefined constant $width'$base$digits"
    }
    switch -- [string tolower $base] {
        b {set value [expr "0b$digits"]}
        h {set value [expr "0x$digits"]}
        d {scan $digits %lld value}
    }
    set bits {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($value >> $bit) & 1 ? "1'b1" : "1'b0"}]
    }
    return $bits
}

# ==============================================================================
# Parser
# ==============================================================================
# The parser keeps its place in ::tokens and ::index.

proc peek {} {
    return [lindex $::tokens $::index]
}

proc next {} {
    set token [lindex $::tokens $::index]
    if {$token eq ""} {
        fail "unexpected end of netlist"
    }
    incr ::index
    return $token
}

proc expect {kind {value ""}} {
    lassign [next] got text
    if {$got ne $kind || ($value ne "" && $text ne $value)} {
        fail "expected [string trim "$kind $value"], found '$text'"
    }
    return $text
}

proc accept {symbol} {
    if {[peek] eq [list symbol $symbol]} {
        incr ::index
        return 1
    }
    return 0
}

proc range_bits {} {
    if {![accept {[}]} {
        return {}
    }
    set msb [expect number]
    expect symbol :
    set lsb [expect number]
    expect symbol \]
    return [list $msb $lsb]
}

proc indices {msb lsb} {
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set result {}
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend result $bit
    }
    return $result
}

# Returns the bits of an expression, most significant first
proc expression {} {
    lassign [next] kind text
    switch -- $kind {
        const {
            return $text
        }
        id {
            return [selection $text]
        }
        symbol {
            if {$text ne "\{"} {
                fail "unexpected '$text' in expression"
            }
            set bits {}
            while 1 {
                lappend bits {*}[expression]
                if {[accept "\}"]} {
                    return $bits
                }
                expect symbol ,
            }
        }
    }
    fail "unexpected '$text' in expression"
}

proc selection {name} {
    if {![dict exists $::nets $name]} {
        fail "undeclared net $name"
    }
    set range [dict get $::nets $name]
    if {![accept {[}]} {
        if {$range eq ""} {
            return [list $name]
        }
        return [lmap bit [indices {*}$range] {string cat $name \[ $bit \]}]
    }
    set msb [expect number]
    set lsb $msb
    if {[accept :]} {
        set lsb [expect number]
    }
    expect symbol \]
    if {$range eq ""} {
        fail "bit select on scalar net $name"
    }
    lassign $range high low
    set top [expr {max($high, $low)}]
    set bottom [expr {min($high, $low)}]
    foreach bit [list $msb $lsb] {
        if {$bit > $top || $bit < $bottom} {
            fail "bit $bit outside $name\[$high:$low\]"
        }
    }
    return [lmap bit [indices $msb $lsb] {string cat $name \[ $bit \]}]
}

proc declaration {direction} {
    set range [range_bits]
    while 1 {
        set name [expect id]
        dict set ::nets $name $range
        if {$direction ne "wire"} {
            dict set ::directions $name $direction
        }
        if {[accept ";"]} {
            return
        }
        expect symbol ,
    }
}

proc instance {cell} {
    set name [expect id]
    if {[peek] eq {symbol #}} {
        fail "parameters on instance $name"
    }
    expect symbol (
    set pins [dict create]
    if {![accept )]} {
        while 1 {
            expect symbol .
            set pin [expect id]
            expect symbol (
            set bits {}
            if {![accept )]} {
                set bits [expression]
                expect symbol )
                if {[llength $bits] != 1} {
                    fail "pin $pin of $name takes [llength $bits] bits"
                }
                set bits [lindex $bits 0]
            }
            if {[dict exists $pins $pin]} {
                fail "pin $pin of $name connected twice"
            }
            dict set pins $pin $bits
            if {[accept )]} {
                break
            }
            expect symbol ,
        }
    }
    expect symbol ";"
    lappend ::instances [list $name $cell $pins]
}

proc parse {text} {
    set ::tokens [tokenize $text]
    set ::index 0
    set ::nets [dict create]
    set ::directions [dict create]
    set ::ports {}
    set ::assigns {}
    set ::instances {}

    expect id module
    set module [expect id]
    expect symbol (
    if {![accept )]} {
        while 1 {
            lappend ::ports [expect id]
            if {[accept )]} {
                break
            }
            expect symbol ,
        }
    }
    expect symbol ";"

    while 1 {
        lassign [next] kind word
        if {$kind ne "id"} {
            fail "unexpected '$word' in module $module"
        }
        switch -- $word {
            input - output - inout - wire {
                declaration $word
            }
            assign {
                set left [expression]
                expect symbol =
                set right [expression]
                expect symbol ";"
                if {[llength $left] != [llength $right]} {
                    fail "assign of [llength $right] bits to [llength $left]"
                }
                foreach to $left from $right {
                    lappend ::assigns $to $from
                }
            }
            endmodule {
                break
            }
            default {
                instance $word
            }
        }
    }
    if {[peek] ne ""} {
        fail "more than one module in the netlist"
    }
    foreach port $::ports {
        if {![dict exists $::directions $port]} {
            fail "port $port has no direction"
        }
    }
    return $module
}

# ==============================================================================
# Net names
# ==============================================================================

proc spice_name {name} {
    regsub -all {\[(\d+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Ports in declaration order
# Each bus runs from its lowest bit up and each bit becomes a port of its own
# in upper case (a_q[2] is A_Q2), as the macro's netlists expect.
proc port_bits {} {
    set bits {}
    foreach port $::ports {
        set range [dict get $::nets $port]
        if {$range eq ""} {
            lappend bits $port
            continue
        }
        lassign $range high low
        foreach bit [indices [expr {min($high, $low)}] [expr {max($high, $low)}]] {
            lappend bits "$port\[$bit\]"
        }
    }
    return $bits
}

proc root {bit} {
    while {[dict exists $::alias $bit]} {
        set bit [dict get $::alias $bit]
    }
    return $bit
}

# Assigns merge nets. A port or a constant wins over an internal net, and
# two ports or a port and a constant cannot share a net in a subcircuit.
proc merge_assigns {port_set} {
    set ::alias [dict create]
    foreach {to from} $::assigns {
        set to [root $to]
        set from [root $from]
        if {$to eq $from} {
            continue
        }
        set fixed_to [expr {[dict exists $port_set $to] || [string match "1'b?" $to]}]
        set fixed_from [expr {[dict exists $port_set $from] || [string match "1'b?" $from]}]
        if {$fixed_to && $fixed_from} {
            fail "assign joins $to and $from"
        }
        if {$fixed_to} {
            dict set ::alias $from $to
        } else {
            dict set ::alias $to $from
        }
    }
}

proc claim {spice original} {
    set key [string toupper $spice]
    if {[dict exists $::claimed $key] && [dict get $::claimed $key] ne $original} {
        fail "$original and [dict get $::claimed $key] both map to $spice"
    }
    dict set ::claimed $key $original
}

proc net {bit} {
    set bit [root $bit]
    switch -- $bit {
        1'b1 {return VDD}
        1'b0 {return VSS}
    }
    if {[dict exists $::port_names $bit]} {
        return [dict get $::port_names $bit]
    }
    set spice [spice_name $bit]
    if {[string toupper $spice] in $::reserved} {
        fail "net $bit maps to the reserved name $spice"
    }
    claim $spice $bit
    return $spice
}

# ==============================================================================
# Output
# ==============================================================================

proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 80} {
            lappend lines $line
            set line "+"
        }
        set line [string trimleft "$line $word"]
    }
    lappend lines $line
    return [join $lines \n]
}

proc instance_line {name cell pins cells} {
    set kit [string tolower $cell]
    if {![dict exists $cells $kit]} {
        fail "cell $cell of $name is not in the kit"
    }
    set order [dict get $cells $kit]
    set connections [dict create]
    dict for {pin bits} $pins {
        set match [lsearch -exact -nocase $order $pin]
        if {$match < 0} {
            fail "pin $pin of $name is not a pin of $cell"
        }
        if {[string toupper $pin] in $::supplies} {
            fail "supply pin $pin of $name is connected in the netlist"
        }
        dict set connections [string toupper $pin] $bits
    }

    set spice "x[spice_name $name]"
    claim $spice "instance $name"
    set words [list $spice]
    foreach pin $order {
        set key [string toupper $pin]
        if {$key in $::supplies} {
            lappend words $key
        } elseif {![dict exists $connections $key]} {
            fail "pin $pin of $name is not connected"
        } elseif {[dict get $connections $key] eq ""} {
            set open "nc_[string range $spice 1 end]_$pin"
            claim $open "open pin $pin of $name"
            lappend words $open
        } else {
            lappend words [net [dict get $connections $key]]
        }
    }
    lappend words $cell
    return [wrap $words]
}

proc main {argv} {
    set source ""
    if {[lindex $argv 0] eq "-source"} {
        set source [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        fail "usage: tclsh spice.tcl ?-source FILE? NETLIST.v CELLS.spice OUTPUT.spice"
    }
    lassign $argv netlist library output
    if {$source eq ""} {
        set source $netlist
    }

    set cells [read_cells $library]
    set module [parse [read_text $netlist]]

    # Ports
    set ::claimed [dict create]
    set ::port_names [dict create]
    set port_set [dict create]
    set header [list .subckt $module]
    foreach bit [port_bits] {
        set spice [string toupper [spice_name $bit]]
        if {$spice in $::reserved} {
            fail "port $bit maps to the reserved name $spice"
        }
        claim $spice $bit
        dict set ::port_names $bit $spice
        dict set port_set $bit 1
        lappend header $spice
    }
    lappend header {*}$::supplies
    merge_assigns $port_set

    # Instances
    set body {}
    foreach item $::instances {
        lappend body [instance_line {*}$item $cells]
    }
    if {[llength $body] == 0} {
        fail "module $module has no instances"
    }

    set rule "* [string repeat - 78]"
    set text [join [list \
        $rule \
        "* [file tail $output]   Generated from $source by Yosys and synth/spice.tcl" \
        $rule \
        "" \
        [wrap $header] \
        {*}$body \
        ".ends $module"] \n]

    set partial $output.partial
    if {[catch {
        set channel [open $partial w]
        puts $channel $text
        close $channel
        file rename -force $partial $output
    } message]} {
        file delete $partial
        fail "cannot write $output: $message"
    }
}

main $argv
