# ------------------------------------------------------------------------------
# bits.test   Read-back compare of Q
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc compare {waves {vdd 1.2}} {
    global root cases
    set ::env(SIGNOFF_VDD) $vdd
    return [exec tclsh [file join $root benches bits.tcl] [file join $cases bits_two.expect] [file join $cases $waves] 2>@1]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test bits-1 {every bit of two reads is correct} {
    set text [compare bits_good.txt]
    list [figure $text bits_correct] [figure $text bits_checked]
} {32 32}

test bits-2 {swapped columns q0 and q15 cost two bits a read} {
    figure [compare bits_swapped.txt] bits_correct
} 28

test bits-3 {a supply read twice too high turns both ones wrong} {
    figure [compare bits_good.txt 2.4] bits_correct
} 30

test bits-4 {a level at mid-rail counts as wrong} {
    figure [compare bits_midrail.txt] bits_correct
} 31

test bits-5 {worst margin is the mid-rail bit} {
    figure [compare bits_midrail.txt] read_margin_mv
} 0.0

test bits-6 {a garbled number fails} -body {
    compare bits_garbled.txt
} -returnCodes error -match glob -result {*is not a number*}

test bits-7 {a missing waves file fails} -body {
    compare bits_absent.txt
} -returnCodes error -match glob -result {*cannot read*}

test bits-8 {a strobe outside the run fails} -body {
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join $root benches bits.tcl] [file join $cases bits_late.expect] [file join $cases bits_good.txt] 2>@1
} -returnCodes error -match glob -result {*outside the run*}

test bits-9 {a missing supply fails} -body {
    unset -nocomplain ::env(SIGNOFF_VDD)
    exec tclsh [file join $root benches bits.tcl] [file join $cases bits_two.expect] [file join $cases bits_good.txt] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_VDD*}

cleanupTests
