# ------------------------------------------------------------------------------
# bits.tcl   Read-back compare of Q against expected words
# ------------------------------------------------------------------------------
# Usage: tclsh benches/bits.tcl NAME.expect [WAVES]
# WAVES is the wrdata file of v(q0) .. v(q15) with one time column and a header
# (default $SIGNOFF_DIR/q.txt). The supply comes from SIGNOFF_VDD. A bit is
# correct when it lies on the right side of the middle third of the supply, so
# a level stuck near mid-rail counts as wrong.

proc fail {message} {
    puts stderr "bits: $message"
    exit 1
}

proc number {word what} {
    if {![string is double -strict $word]} {
        fail "$what: '$word' is not a number"
    }
    return $word
}

# ==============================================================================
# Inputs
# ==============================================================================
if {[llength $argv] ni {1 2}} {
    fail "usage: tclsh benches/bits.tcl NAME.expect \[WAVES\]"
}
set expect [lindex $argv 0]
if {[llength $argv] == 2} {
    set waves [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set waves [file join $env(SIGNOFF_DIR) q.txt]
} else {
    fail "no waves file given and SIGNOFF_DIR is not set"
}
if {![info exists env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set vdd [number $env(SIGNOFF_VDD) SIGNOFF_VDD]
if {$vdd <= 0} {
    fail "supply $vdd is not positive"
}

set strobes {}
if {[catch {open $expect} channel]} {
    fail "cannot read $expect"
}
foreach line [split [read $channel] "\n"] {
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} {
        continue
    }
    if {![regexp {^(\S+)\s+([0-9A-Fa-f]{4})\s+(\d+)$} $line -> time word address]} {
        fail "$expect: cannot read '$line'"
    }
    lappend strobes [list [expr {[number $time $expect] * 1e-9}] [expr {"0x$word"}]]
}
close $channel
if {[llength $strobes] == 0} {
    fail "$expect holds no strobe"
}

if {[catch {open $waves} channel]} {
    fail "cannot read $waves"
}
set rows [split [string trim [read $channel]] "\n"]
close $channel
set header [regexp -all -inline {\S+} [lindex $rows 0]]
for {set bit 0} {$bit < 16} {incr bit} {
    set column [lsearch -exact [string tolower $header] "v(q$bit)"]
    if {$column < 0} {
        set column [lsearch -exact [string tolower $header] "q$bit"]
    }
    if {$column < 1} {
        fail "$waves: no column for q$bit in its header"
    }
    set columns($bit) $column
}
set times {}
set samples {}
foreach row [lrange $rows 1 end] {
    set values [regexp -all -inline {\S+} $row]
    if {[llength $values] != [llength $header]} {
        fail "$waves: a row has [llength $values] values for [llength $header] columns"
    }
    foreach value $values {
        number $value $waves
    }
    lappend times [lindex $values 0]
    lappend samples $values
}
if {[llength $times] < 2} {
    fail "$waves holds fewer than two samples"
}

# ==============================================================================
# Compare
# ==============================================================================
proc sample {time} {
    global times samples waves
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        fail "$waves: strobe at [expr {$time * 1e9}] ns lies outside the run"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set span [expr {[lindex $times $high] - $start}]
    set share [expr {$span > 0 ? ($time - $start) / $span : 0.0}]
    set result {}
    foreach before [lindex $samples $low] after [lindex $samples $high] {
        lappend result [expr {$before + $share * ($after - $before)}]
    }
    return $result
}

set correct 0
set checked 0
set worst $vdd
foreach strobe $strobes {
    lassign $strobe time word
    set values [sample $time]
    for {set bit 0} {$bit < 16} {incr bit} {
        set volts [lindex $values $columns($bit)]
        set wanted [expr {($word >> $bit) & 1}]
        set margin [expr {$wanted ? $volts - $vdd / 2.0 : $vdd / 2.0 - $volts}]
        if {$margin > $vdd / 6.0} {
            incr correct
        }
        if {$margin < $worst} {
            set worst $margin
        }
        incr checked
    }
}

puts "bits_correct = $correct"
puts "bits_checked = $checked"
puts [format "read_margin_mv = %.1f" [expr {$worst * 1000.0}]]
