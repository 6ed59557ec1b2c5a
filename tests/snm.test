# ------------------------------------------------------------------------------
# snm.test   Largest-square noise margin from butterfly curves
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc margin {folder} {
    global root cases
    return [exec tclsh [file join $root benches snm.tcl] [file join $cases $folder] 2>@1]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# ==============================================================================
# Known answers
# ==============================================================================
# The curves are ideal piecewise-linear inverters on a 1 V supply. Both of
# snm_even switch from 0.4 to 0.6 V, so each square spans the corners
# (0, 0.6) and (0.4, 1.0). The shifted inverter switches from 0.3 to 0.5 V,
# which gives 1.9/6 V for the lobe it bounds from above and 2.5/6 V for the other.

test snm-1 {equal lobes of 400 mV} {
    set text [margin snm_even]
    list [figure $text hold_mv] [figure $text lobe_q0_mv] [figure $text lobe_q1_mv]
} {400.00 400.00 400.00}

test snm-2 {the smaller lobe from the q-driven file} {
    set text [margin snm_low_q0]
    list [figure $text hold_mv] [figure $text lobe_q0_mv] [figure $text lobe_q1_mv]
} {316.67 316.67 416.67}

test snm-3 {the smaller lobe from the qb-driven file} {
    set text [margin snm_low_q1]
    list [figure $text hold_mv] [figure $text lobe_q0_mv] [figure $text lobe_q1_mv]
} {316.67 416.67 316.67}

test snm-4 {the run folder comes from SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases snm_even]
    figure [exec tclsh [file join $root benches snm.tcl] 2>@1] hold_mv
} 400.00

# ==============================================================================
# Bad input
# ==============================================================================

test snm-5 {a missing curve fails} -body {
    margin snm_missing
} -returnCodes error -match glob -result {*cannot read*snm_qb.txt*}

test snm-6 {a garbled number fails} -body {
    margin snm_garbled
} -returnCodes error -match glob -result {*line 10: not a number*}

test snm-7 {a rising curve fails} -body {
    margin snm_rising
} -returnCodes error -match glob -result {*not a falling transfer curve*}

test snm-8 {a failed run prints no figure} -body {
    catch {margin snm_garbled} text
    string match *hold_mv* $text
} -result 0

test snm-9 {no run folder fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh [file join $root benches snm.tcl] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
