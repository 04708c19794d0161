# Sequencer synthesis onto sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [lindex $argv 0]

# Keep to plain cells with the usual four supply pins
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkinvlp* -dont_use *_0}

# Read the cell views and the RTL
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Map generic logic
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Tie constants and split buses
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format _
opt_clean -purge

# Report and write
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output
