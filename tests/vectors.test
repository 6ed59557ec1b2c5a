# ------------------------------------------------------------------------------
# vectors.test   Cycle list to stimulus
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [makeDirectory vectors_work]

proc generate {name} {
    global root cases work
    file copy -force [file join $cases $name.cycles] [file join $work $name.cycles]
    exec tclsh [file join $root benches vectors.tcl] [file join $work $name.cycles] 2>@1
    return [file join $work $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test vectors-1 {the read back is strobed just before the next rising edge} {
    set stem [generate vectors_small]
    lrange [split [string trim [slurp $stem.expect]] "\n"] 2 end
} {{79.9 00F1 3}}

test vectors-2 {the clock rises at each period and falls half a period later} {
    set text [slurp [generate vectors_small].stim]
    regexp {vclk clk_in 0 pwl\(0 0 20n 0 20.1n \{vdd\} 30n \{vdd\} 30.1n 0 40n 0 40.1n \{vdd\}} $text
} 1

test vectors-3 {data bit 0 moves at the falling edge ahead of each write edge} {
    set text [slurp [generate vectors_small].stim]
    regexp {vd0 d0_in 0 pwl\(0 0 30n 0 30.1n \{vdd\} 70n \{vdd\} 70.1n 0\)} [string map {"\n+ " ""} $text]
} 1

test vectors-4 {a reset pulse in a write pulls RST_N low inside the cycle} {
    set text [string map {"\n+ " ""} [slurp [generate vectors_small].stim]]
    regexp {vrst_n rst_n_in 0 pwl\(0 0 30n 0 30.1n \{vdd\} 92n \{vdd\} 92.1n 0 96n 0 96.1n \{vdd\}\)} $text
} 1

test vectors-5 {address 16 fails} -body {
    generate vectors_address
} -returnCodes error -match glob -result {*address 16*}

test vectors-6 {bad hexadecimal data fails} -body {
    generate vectors_data
} -returnCodes error -match glob -result {*not 16-bit hexadecimal*}

test vectors-7 {a checked read of an unwritten word fails} -body {
    generate vectors_unknown
} -returnCodes error -match glob -result {*not known*}

test vectors-8 {a missing cycle list fails} -body {
    exec tclsh [file join $root benches vectors.tcl] [file join $work absent.cycles] 2>@1
} -returnCodes error -match glob -result {*cannot read*}

test vectors-9 {a period line sets the clock period} {
    set text [string map {"\n+ " ""} [slurp [generate vectors_kept].stim]]
    regexp {vclk clk_in 0 pwl\(0 0 16n 0 16.1n \{vdd\} 24n \{vdd\} 24.1n 0 32n 0 32.1n \{vdd\}} $text
} 1

test vectors-10 {a list with a period hands it, the first edge and the stop time to the control block} {
    set text [slurp [generate vectors_kept].stim]
    list [regexp -line {^\.param tstop=64n$} $text] [regexp -line {^\.csparam tstop=64n period=16n first=16n$} $text]
} {1 1}

test vectors-11 {a list without a period keeps 20 ns and writes no .csparam} {
    set text [slurp [generate vectors_small].stim]
    list [regexp -line {^\.param tstop=120n$} $text] [string match *.csparam* $text]
} {1 0}

test vectors-12 {a kept write pulses RST_N late in its cycle and its word is checked} {
    set stem [generate vectors_kept]
    set text [string map {"\n+ " ""} [slurp $stem.stim]]
    list [regexp {vrst_n rst_n_in 0 pwl\(0 0 24n 0 24.1n \{vdd\} 46n \{vdd\} 46.1n 0 47n 0 47.1n \{vdd\}\)} $text] \
        [lrange [split [string trim [slurp $stem.expect]] "\n"] 2 end]
} {1 {{63.9 00F1 3}}}

test vectors-13 {a reset write without kept leaves its word unknown} -body {
    generate vectors_lost
} -returnCodes error -match glob -result {*not known*}

test vectors-14 {a misspelt kept fails} -body {
    generate vectors_keep
} -returnCodes error -match glob -result {*unknown word keep*}

test vectors-15 {a period below 14 ns fails} -body {
    generate vectors_short
} -returnCodes error -match glob -result {*below 14 ns*}

test vectors-16 {a period after the first cycle fails} -body {
    generate vectors_late
} -returnCodes error -match glob -result {*before the first cycle*}

test vectors-17 {a power-up holds every input low and puts the first edge half a period after it} {
    set stem [generate vectors_powerup]
    set text [string map {"\n+ " ""} [slurp $stem.stim]]
    list [regexp {vclk clk_in 0 pwl\(0 0 15n 0 15.1n \{vdd\} 22n \{vdd\} 22.1n 0 29n 0 29.1n \{vdd\}} $text] \
        [regexp {vrst_n rst_n_in 0 pwl\(0 0 8n 0 8.1n \{vdd\}\)} $text] \
        [regexp {va0 a0_in 0 pwl\(0 0 8n 0 8.1n \{vdd\}\)} $text] \
        [regexp -line {^\.csparam tstop=43n period=14n first=15n$} $text] \
        [lrange [split [string trim [slurp $stem.expect]] "\n"] 2 end]
} {1 1 1 1 {{42.9 0005 1}}}

test vectors-18 {a second power-up fails} -body {
    generate vectors_powerup_twice
} -returnCodes error -match glob -result {*powerup must come once*}

test vectors-19 {a power-up of no length fails} -body {
    generate vectors_powerup_zero
} -returnCodes error -match glob -result {*powerup NS*}

test vectors-20 {a reset pulse that runs past the next change of RST_N fails} -body {
    generate vectors_overlap
} -returnCodes error -match glob -result {*inside the reset pulse*}

cleanupTests
