# ------------------------------------------------------------------------------
# cahrow_ctrl.tcl   Synthesis of the control logic to kit cells
# ------------------------------------------------------------------------------

set top     cahrow_ctrl
set source  rtl/$top.sv
set build   build/synth
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $library/lib/sg13g2_stdcell_typ_1p20V_25C.lib

file mkdir $build

# Read
yosys read_liberty -lib $liberty
yosys read_verilog -sv $source
yosys hierarchy -check -top $top

# Generic synthesis
yosys synth -top $top -flatten

# Register names
yosys rename -wire -suffix _reg t:*DFF*
yosys rename -wire -suffix _latch t:*DLATCH*

# Registers and latches
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty

# Constants and cleanup
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit -mapped

yosys tee -o $build/$top.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $build/$top.v
