# ------------------------------------------------------------------------------
# vectors.tcl   Cycle list to PWL stimulus and expected reads
# ------------------------------------------------------------------------------
# Usage: tclsh benches/vectors.tcl NAME.cycles
# Writes NAME.stim (sources and kit input buffers) beside it, and NAME.expect
# where the list checks a read.
#
# Cycle lines:
#   period NS                clock period, before the first cycle (default 20,
#                            at least 14, the shortest bench clock)
#   powerup NS               RST_N and CE low with CLK low for NS ns from the
#                            start, before the first cycle
#   reset                    RST_N low for the whole cycle, CE low
#   idle [ADDRESS]           CE low
#   write ADDRESS DATA [reset FROM TO [kept]]
#   read ADDRESS [check]     check: the word read is compared at the next edge
# ADDRESS is decimal, DATA hexadecimal. "reset FROM TO" pulls RST_N low from
# FROM to TO ns after the cycle's rising edge, and leaves the written word
# unknown unless "kept" follows, for a reset so late in the write that the
# word must survive it. The first rising edge is at one period, or half a
# period after the power-up, and inputs change at the falling edge ahead of
# their rising edge.

set period  20.0
set least   14.0
set edge    0.1
set powerup {}

proc fail {message} {
    puts stderr "vectors: $message"
    exit 1
}

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# ==============================================================================
# Read the cycle list
# ==============================================================================
if {[llength $argv] != 1} {
    fail "usage: tclsh benches/vectors.tcl NAME.cycles"
}
set source [lindex $argv 0]
if {[catch {open $source} channel]} {
    fail "cannot read $source"
}
set lines [split [read $channel] "\n"]
close $channel

set cycles {}
set number 0
foreach line $lines {
    incr number
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set kind [lindex $words 0]
    if {$kind eq "period"} {
        if {[llength $cycles] > 0 || [info exists period_line]} {
            fail "$source:$number: period must come once, before the first cycle"
        }
        set period_line $number
        set length [lindex $words 1]
        if {[llength $words] != 2 || ![string is double -strict $length]} {
            fail "$source:$number: period NS"
        }
        if {$length < $least} {
            fail "$source:$number: period $length ns is below [format %g $least] ns"
        }
        set period [expr {double($length)}]
        continue
    }
    if {$kind eq "powerup"} {
        if {[llength $cycles] > 0 || $powerup ne ""} {
            fail "$source:$number: powerup must come once, before the first cycle"
        }
        set length [lindex $words 1]
        if {[llength $words] != 2 || ![string is double -strict $length] || $length <= 0} {
            fail "$source:$number: powerup NS"
        }
        set powerup [expr {double($length)}]
        continue
    }
    set address 0
    set data 0
    set check 0
    set pulse {}
    set kept 0
    switch -- $kind {
        reset {
            if {[llength $words] != 1} { fail "$source:$number: reset takes nothing" }
        }
        idle {
            if {[llength $words] > 2} { fail "$source:$number: idle takes one address at most" }
            if {[llength $words] == 2} { set address [lindex $words 1] }
        }
        write {
            if {[llength $words] ni {3 6 7}} { fail "$source:$number: write ADDRESS DATA \[reset FROM TO \[kept\]\]" }
            lassign $words - address data
            if {![regexp {^[0-9A-Fa-f]{1,4}$} $data]} { fail "$source:$number: data $data is not 16-bit hexadecimal" }
            set data [expr {"0x$data"}]
            if {[llength $words] == 7} {
                if {[lindex $words 6] ne "kept"} { fail "$source:$number: unknown word [lindex $words 6]" }
                set kept 1
            }
            if {[llength $words] >= 6} {
                lassign [lrange $words 3 5] word from to
                if {$word ne "reset" || ![string is double -strict $from] || ![string is double -strict $to]
                    || $from < 0 || $to <= $from || $to >= $period} {
                    fail "$source:$number: reset FROM TO must lie inside the cycle"
                }
                set pulse [list $from $to]
            }
        }
        read {
            if {[llength $words] ni {2 3}} { fail "$source:$number: read ADDRESS \[check\]" }
            set address [lindex $words 1]
            if {[llength $words] == 3} {
                if {[lindex $words 2] ne "check"} { fail "$source:$number: unknown word [lindex $words 2]" }
                set check 1
            }
        }
        default {
            fail "$source:$number: unknown cycle '$kind'"
        }
    }
    if {![string is integer -strict $address] || $address < 0 || $address > 15} {
        fail "$source:$number: address $address is not 0 to 15"
    }
    lappend cycles [list $kind $address $data $check $pulse $kept]
}
if {[llength $cycles] == 0} {
    fail "$source holds no cycle"
}

# ==============================================================================
# Levels per cycle and expected reads
# ==============================================================================
set signals {rst_n ce we a0 a1 a2 a3}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend signals d$bit
}
foreach signal $signals {
    set levels($signal) {}
}
array set memory {}
set strobes {}
set previous 0

# Rising edge of each cycle
set first [expr {$powerup eq "" ? $period : $powerup + $period / 2.0}]
proc rising {index} {
    global first period
    return [expr {$first + $index * $period}]
}

set index 0
foreach cycle $cycles {
    lassign $cycle kind address data check pulse kept
    set rising [rising $index]
    set value(rst_n) [expr {$kind ne "reset"}]
    set value(ce) [expr {$kind in {write read}}]
    set value(we) [expr {$kind eq "write"}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set value(a$bit) [expr {($address >> $bit) & 1}]
    }
    # Data pins keep their last level outside writes
    if {$kind eq "write"} {
        set previous $data
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        set value(d$bit) [expr {($previous >> $bit) & 1}]
    }
    foreach signal $signals {
        lappend levels($signal) $value($signal)
    }
    set pulses($index) $pulse

    switch -- $kind {
        reset { }
        write {
            set memory($address) [expr {[llength $pulse] && !$kept ? "unknown" : $data}]
        }
        read {
            if {$check} {
                if {![info exists memory($address)] || $memory($address) eq "unknown"} {
                    fail "cycle $index reads word $address, whose content is not known"
                }
                lappend strobes [list [expr {$rising + $period - 0.1}] $memory($address) $address]
            }
        }
    }
    incr index
}
set count $index
set stop [expr {[rising [expr {$count - 1}]] + $period}]

# ==============================================================================
# Write the stimulus
# ==============================================================================
set stem [file rootname $source]
set banner "* Generated by benches/vectors.tcl from [file tail $source]. Do not edit."

# During the power-up every input is low
proc points {signal} {
    global levels period edge pulses powerup
    set last [expr {$powerup eq "" ? [lindex $levels($signal) 0] : 0}]
    set list [list 0 [level $last]]
    set index 0
    foreach bit $levels($signal) {
        set change [expr {[rising $index] - $period / 2.0}]
        if {$bit != $last} {
            if {[llength $list] > 2 && $change <= [string trimright [lindex $list end-1] n]} {
                fail "$signal changes at $change ns, inside the reset pulse of the cycle before"
            }
            lappend list [format %gn $change] [level $last] [format %gn [expr {$change + $edge}]] [level $bit]
            set last $bit
        }
        if {$signal eq "rst_n" && [llength $pulses($index)]} {
            lassign $pulses($index) from to
            set start [expr {[rising $index] + $from}]
            set end [expr {[rising $index] + $to}]
            lappend list [format %gn $start] [level 1] [format %gn [expr {$start + $edge}]] [level 0]
            lappend list [format %gn $end] [level 0] [format %gn [expr {$end + $edge}]] [level 1]
        }
        incr index
    }
    return $list
}

proc source_line {name node list} {
    set text "v$name ${node}_in 0 pwl("
    set pairs {}
    foreach {time volts} $list {
        lappend pairs "$time $volts"
    }
    set out ""
    set line $text
    foreach pair $pairs {
        if {[string length $line] > 70} {
            append out "$line\n"
            set line "+ "
        }
        append line "$pair "
    }
    append out "[string trimright $line])"
    return $out
}

set channel [open $stem.stim w]
puts $channel $banner
set lead [expr {$powerup eq "" ? "" : " after a [format %g $powerup] ns power-up"}]
puts $channel "* $count cycles of [format %g $period] ns$lead, simulation ends at [format %g $stop] ns"
puts $channel ".param tstop=[format %g $stop]n"
# A list that sets its own period or power-up also hands its timing to the
# control block
if {[info exists period_line] || $powerup ne ""} {
    puts $channel ".csparam tstop=[format %g $stop]n period=[format %g $period]n first=[format %g $first]n"
}
puts $channel ""
puts $channel "* Clock"
set clock [list 0 0]
for {set index 0} {$index < $count} {incr index} {
    set rising [rising $index]
    set falling [expr {$rising + $period / 2.0}]
    lappend clock [format %gn $rising] 0 [format %gn [expr {$rising + $edge}]] [level 1]
    lappend clock [format %gn $falling] [level 1] [format %gn [expr {$falling + $edge}]] 0
}
puts $channel [source_line clk clk $clock]
puts $channel "xbclk clk clk_in vin vss sg13g2_buf_4"
foreach signal $signals {
    puts $channel ""
    puts $channel [source_line $signal $signal [points $signal]]
    puts $channel "xb$signal $signal ${signal}_in vin vss sg13g2_buf_2"
}
close $channel

# Expected words, only where a read is checked
if {[llength $strobes] == 0} {
    file delete $stem.expect
    exit 0
}
set channel [open $stem.expect w]
puts $channel "# Generated by benches/vectors.tcl from [file tail $source]. Do not edit."
puts $channel "# strobe_ns word address"
foreach strobe $strobes {
    lassign $strobe time word address
    puts $channel [format "%.1f %04X %d" $time $word $address]
}
close $channel
