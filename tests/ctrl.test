# ------------------------------------------------------------------------------
# ctrl.test   Control logic against its reference in Icarus
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set build   [file join $root build tests ctrl]
set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file mkdir $build

# The kit's cell models carry specify blocks that Icarus only warns about.
proc simulate {} {
    global root build library
    set image [file join $build ctrl_tb.vvp]
    exec iverilog -g2012 -o $image \
        [file join $root tests cases ctrl_tb.sv] \
        [file join $root rtl cahrow_ctrl.sv] \
        [file join $library sg13g2_stdcell.v] \
        [file join $library sg13g2_udp.v] 2>@1
    return [exec vvp -n $image]
}

test ctrl-1 {registers and latches follow the reference over 411 cycles} {
    regexp -line {^PASS 411 cycles$} [simulate]
} 1

cleanupTests
