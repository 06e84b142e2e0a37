# Synthesis of the sequencer to sky130_fd_sc_hd, run as: yosys -c rtl/synth.tcl
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

# Low-power, probe and clock-gate cells are kept out so that abc picks plain logic
set excluded {-dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp*}
yosys dfflibmap -liberty $liberty {*}$excluded
yosys abc -liberty $liberty {*}$excluded
yosys opt_clean -purge

# Constants from a tie cell, and RUN and PG apart through a buffer
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys splitnets -ports

# Cells named after the nets they drive, so that benches can reach a flop by its output
yosys autoname
yosys opt_clean -purge

yosys check -assert
yosys tee -o build/rtl/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/rtl/sequencer.v
