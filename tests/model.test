# ------------------------------------------------------------------------------
# model.test   Model access and the model bench's netlist reading
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build tests model]
file mkdir $build
source [file join $root benches model.tcl]

# ==============================================================================
# Known answers of the model
# ==============================================================================
# VDD 1 V, trip 0.5 V, read 20 uA, leakage 10 uA (half the read current),
# keeper 2 uA, so the net current is 28 uA. The replica RBL of 30 fF trips
# 0.5357 ns after RWL, and with 0.1 + 0.2 + 0.1 ns before and 0.4 ns after
# it Q falls 1.3357 ns after RWL. Leakage taken against the read (8 uA)
# would give 2.675 ns, and the data RBL's 15 fF 1.0679 ns.

proc parameters {args} {
    return [dict merge [dict create \
        VDD_V       1.0 \
        C_REP_F     30e-15 \
        C_RBL_F     15e-15 \
        V_TRIP_V    0.5 \
        I_READ_A    20e-6 \
        I_LEAK_A    10e-6 \
        I_KEEPER_A  2e-6 \
        T_CLK_RWL_S 0.5e-9 \
        T_WL_S      0.1e-9 \
        T_SENSE_S   0.2e-9 \
        T_LE_S      0.1e-9 \
        T_OUT_S     0.4e-9] $args]
}

# Rising and falling access in ns. The model's delays are rounded to the
# picosecond one by one, so each answer is taken within 2 ps.
proc access {name expected args} {
    global build
    set folder [file join $build $name]
    file mkdir $folder
    set times [model::access $folder [parameters {*}$args]]
    if {[dict keys $times] ne [dict keys $expected]} {
        return "got $times, expected $expected"
    }
    dict for {key wanted} $expected {
        if {abs([dict get $times $key] - $wanted) > 0.002} {
            return "got $times, expected $expected"
        }
    }
    return ok
}

test model-1 {both edges follow the replica, whose RBL is the larger} {
    access replica {rise 1.3357 fall 1.3357}
} ok

test model-2 {a data RBL larger than the replica's delays only the rising Q} {
    # 60 fF trips 1.0714 ns after RWL, and SO passes the open latch 0.4 ns later
    access data_late {rise 1.7714 fall 1.3357} C_RBL_F 60e-15
} ok

test model-3 {another replica load and leakage} {
    # 40 fF with leakage 2 uA: 20 uA net, 1 ns to the trip
    access small_leak {rise 1.8 fall 1.8} C_REP_F 40e-15 I_LEAK_A 2e-6
} ok

# ==============================================================================
# A read that never completes
# ==============================================================================
# The bench clock is 20 ns and RWL rises 0.5 ns after the falling edge, so
# the read's phase ends 9.5 ns after RWL.

test model-4 {a keeper stronger than the read leaves Q unknown at the end of the phase} {
    access keeper_strong {unfinished 9.5} I_KEEPER_A 40e-6
} ok

test model-4.1 {a keeper equal to the read and leakage currents never trips the replica} {
    access keeper_equal {unfinished 9.5} I_KEEPER_A 30e-6
} ok

test model-4.2 {a read slower than its phase is unfinished too} {
    # 0.1 uA net current takes 150 ns to the trip
    access keeper_near {unfinished 9.5} I_KEEPER_A 29.9e-6
} ok

test model-4.3 {the error of a finished read takes the later edge, in both orders} {
    lmap model {{rise 4.4 fall 4.0} {rise 4.0 fall 4.4} {rise 3.9 fall 3.8}} {
        format %.3f [dict get [model::error_pct 4.2 $model] error_pct]
    }
} {4.762 4.762 7.143}

test model-4.4 {an unfinished read gives the error of its phase as a lower bound} {
    set error [model::error_pct 4.2 {unfinished 9.5}]
    list [format %.2f [dict get $error error_pct]] [dict get $error bound]
} {126.19 1}

test model-4.5 {an unfinished read with a phase shorter than the transistor access fails} -body {
    model::error_pct 4.2 {unfinished 3.0}
} -returnCodes error -match glob -result {*has no bound*}

test model-4.6 {a transistor access that is not positive fails} -body {
    model::error_pct 0 {rise 4.0 fall 4.4}
} -returnCodes error -match glob -result {*transistor access is 0*}

# ==============================================================================
# Wire capacitance
# ==============================================================================
# Each case holds a data RBL and the replica RBL with unequal capacitance.
# rbl_small: replica 25 fF (10 + 15 with a coupling capacitor to rbl1),
# rbl0 13 fF (10 + 3), rbl1 15 fF. rbl_large: replica 8 fF, rbl0 20 fF
# (12 + 8 to RWL0), rbl1 11 fF.

proc wire {file net} {
    global cases
    set subckt [netlist::load [file join $cases $file] cahrow_core]
    format %.2f [expr {1e15 * [netlist::capacitance $subckt $net]}]
}

test model-5 {replica larger than the data RBL} {
    list [wire model_rbl_small.spice rbl_rep] [wire model_rbl_small.spice rbl0]
} {25.00 13.00}

test model-6 {replica smaller than the data RBL} {
    list [wire model_rbl_large.spice rbl_rep] [wire model_rbl_large.spice rbl0]
} {8.00 20.00}

test model-7 {the slowest data RBL, in both orders} {
    set small [netlist::load [file join $cases model_rbl_small.spice] cahrow_core]
    set large [netlist::load [file join $cases model_rbl_large.spice] cahrow_core]
    lmap pick [list [netlist::largest $small {rbl0 rbl1}] [netlist::largest $large {rbl0 rbl1}]] {
        format "%s %.2f" [lindex $pick 0] [expr {1e15 * [lindex $pick 1]}]
    }
} {{rbl1 15.00} {rbl0 20.00}}

test model-8 {a missing netlist fails} -body {
    wire model_rbl_none.spice rbl_rep
} -returnCodes error -match glob -result {*cannot read netlist*}

test model-9 {a garbled capacitor value fails} -body {
    wire model_rbl_garbled.spice rbl_rep
} -returnCodes error -match glob -result {*line 6: not a number: 1.5x-14*}

test model-10 {a net with no capacitor fails} -body {
    wire model_rbl_small.spice rbl_none
} -returnCodes error -match glob -result {*no capacitor on net rbl_none*}

test model-11 {a netlist without the core fails} -body {
    global cases
    netlist::load [file join $cases model_rbl_garbled.spice] cahrow_other
} -returnCodes error -match glob -result {*holds no subcircuit cahrow_other*}

# ==============================================================================
# Blocks
# ==============================================================================

test model-12 {the replica block keeps its own devices and grounds outside wires} {
    set subckt [netlist::load [file join $cases model_rbl_small.spice] cahrow_core]
    set block [netlist::block $subckt replica {rbl_rep RWL0 RSO VDD VSS} rbl_rep {} 1]
    lrange [split [dict get $block text] \n] 0 end
} {{.subckt replica rbl_rep RWL0 RSO VDD VSS} {X2 rbl_rep RWL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u} {X3 rbl_rep RSO VDD VDD sg13_lv_pmos w=0.15u l=2u} {Cw2 rbl_rep VSS 10f} {Cw3 rbl_rep VSS 1.5e-14} {.ends replica}}

test model-13 {a block that reaches a net outside its ports fails} -body {
    set subckt [netlist::load [file join $cases model_rbl_small.spice] cahrow_core]
    netlist::block $subckt replica {rbl_rep RWL0 VDD VSS} rbl_rep {} 1
} -returnCodes error -match glob -result {*reaches net RSO*}

# ==============================================================================
# Figures from the decks
# ==============================================================================

proc log_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test model-14 {figures echoed by a deck} {
    model::log_figures model_sense.sp [log_case model_log_good.txt] {at_trip_s at_le_s}
} {at_trip_s 3.43601E-09 at_le_s 5.02542E-09}

test model-15 {a failed measure fails the deck} -body {
    model::log_figures model_sense.sp [log_case model_log_failed.txt] {at_trip_s}
} -returnCodes error -match glob -result {*Error: measure  at_q *}

test model-16 {an operating point taken from a transient fails the deck} -body {
    model::log_figures model_sense.sp [log_case model_log_transient_op.txt] {at_trip_s}
} -returnCodes error -match glob -result {*Transient op*}

test model-17 {a missing figure fails the deck} -body {
    model::log_figures model_sense.sp [log_case model_log_good.txt] {at_rso_s}
} -returnCodes error -match glob -result {*printed no at_rso_s*}

test model-18 {a garbled figure fails the deck} -body {
    model::log_figures model_sense.sp [log_case model_log_good.txt] {at_q_rise_s}
} -returnCodes error -match glob -result {*at_q_rise_s = 5.6O382E-09*}

# ==============================================================================
# Delays and access from edge times
# ==============================================================================
# Trip at 3.4 ns, RSO at 4.5 ns, LE at 5.0 ns. The later Q sets the output
# delay and the access, whichever edge it is.

proc rounded {values} {
    set result {}
    dict for {name value} $values {
        lappend result $name [format %.3f [expr {$value > 1e-6 ? $value : 1e9 * $value}]]
    }
    return $result
}

test model-19 {the falling Q is the later} {
    rounded [model::block_delays {at_trip_s 3.4e-9 at_rso_s 4.5e-9 at_le_s 5.0e-9 at_q_fall_s 5.7e-9 at_q_rise_s 5.6e-9}]
} {t_sense 1.100 t_le 0.500 t_out 0.700}

test model-20 {the rising Q is the later} {
    rounded [model::block_delays {at_trip_s 3.4e-9 at_rso_s 4.5e-9 at_le_s 5.0e-9 at_q_fall_s 5.6e-9 at_q_rise_s 5.8e-9}]
} {t_sense 1.100 t_le 0.500 t_out 0.800}

test model-21 {a sense output ahead of the trip gives a negative sense delay} {
    rounded [model::block_delays {at_trip_s 4.6e-9 at_rso_s 4.5e-9 at_le_s 5.0e-9 at_q_fall_s 5.7e-9 at_q_rise_s 5.6e-9}]
} {t_sense -0.100 t_le 0.500 t_out 0.700}

test model-22 {LE ahead of RSO fails} -body {
    model::block_delays {at_trip_s 3.4e-9 at_rso_s 5.1e-9 at_le_s 5.0e-9 at_q_fall_s 5.7e-9 at_q_rise_s 5.6e-9}
} -returnCodes error -match glob -result {*LE after RSO*}

test model-23 {an edge left at its failing value fails} -body {
    model::block_delays {at_trip_s 3.4e-9 at_rso_s 4.5e-9 at_le_s 5.0e-9 at_q_fall_s -1 at_q_rise_s 5.6e-9}
} -returnCodes error -match glob -result {*at_q_fall_s is -1*}

test model-24 {transistor access on a falling Q} {
    rounded [model::read_access {at_rwl_s 3.9e-9 at_q_fall_s 8.1e-9 at_q_rise_s 8.0e-9}]
} {rise 4.100 fall 4.200 access 4.200}

test model-25 {transistor access on a rising Q} {
    rounded [model::read_access {at_rwl_s 3.9e-9 at_q_fall_s 8.0e-9 at_q_rise_s 8.3e-9}]
} {rise 4.400 fall 4.100 access 4.400}

test model-26 {a Q that never moved fails the access} -body {
    model::read_access {at_rwl_s 3.9e-9 at_q_fall_s 8.0e-9 at_q_rise_s -1}
} -returnCodes error -match glob -result {*at_q_rise_s is -1*}

cleanupTests
