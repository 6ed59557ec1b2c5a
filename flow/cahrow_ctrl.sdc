# ------------------------------------------------------------------------------
# cahrow_ctrl.sdc   Constraints of the control logic in the macro
# ------------------------------------------------------------------------------

# ==============================================================================
# Clock
# ==============================================================================
# 14 ns is the shortest bench clock
set period 14.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# The tree is timed as built once it exists (flow/post_cts.tcl).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drivers and loads
# ==============================================================================
set inputs  [list [get_ports RST_N] [get_ports CE] [get_ports WE] \
                 [get_ports {A[*]}] [get_ports {D[*]}]]
set decoded [list [get_ports {a_q[*]}] [get_ports rd_q] [get_ports wr_q]]
set latched [list [get_ports wr_l] [get_ports {d_l[*]}]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# wr_l enables all sixteen write drivers and the write word-line gate.
set_load 0.010 $decoded
set_load 0.005 [get_ports {d_l[*]}]
set_load 0.040 [get_ports wr_l]

# ==============================================================================
# Inputs
# ==============================================================================
# Every input, RST_N too, comes from a chip register on the rising edge and
# settles 5 ns ahead of the next one, as in the testbenches. The chip's tree
# meets this block's registers at their mean clock arrival, so the delays
# count from there once the tree is built. The release of RST_N is
# synchronous, so its recovery and removal are timed.
source /opt/signoff/sdc.tcl
set chip [at_mean_arrival CLK]

set_input_delay {*}$chip -max 9.0 $inputs
set_input_delay {*}$chip -min 0.1 $inputs

# ==============================================================================
# Outputs
# ==============================================================================
# The periphery takes CLK at the pin, so output delays count from the pin.
# a_q, rd_q and wr_q are decoded and gated with CLK low, so they must settle
# ahead of the falling edge. They must also hold until the word-line enables
# have turned off after the rising edge, three gates of the phase block.
set_output_delay -clock CLK -clock_fall -max 1.5 $decoded
set_output_delay -clock CLK -min -0.1 -add_delay $decoded

# wr_l and d_l open at the falling edge and drive the write bitlines, which
# must be settled well before the word line falls at the rising edge.
set_output_delay -clock CLK -max 4.0 $latched
set_output_delay -clock CLK -min 0.0 $latched
