# Synthesis of jb_ctrl onto sky130_fd_sc_hd (typical library), run from the
# project root by `make logic` as: yosys -c logic/synth.tcl
# Output: build/logic/jb_ctrl.json and .v; tools/sv2spice.py then writes the
# transistor-level netlist build/logic/jb_ctrl.spice from the kit's cells.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -lib $lib
read_slang logic/jb_ctrl.sv
hierarchy -check -top jb_ctrl
synth -top jb_ctrl -flatten
abc -liberty $lib
opt_clean -purge
# a port driven straight from another port gets a kit buffer (SPICE has no alias)
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
tee -o build/logic/stat.txt stat -liberty $lib
check -assert
write_json build/logic/jb_ctrl.json
write_verilog -noattr build/logic/jb_ctrl.v
