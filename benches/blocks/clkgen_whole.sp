* clkgen_whole: jb_clkgen behind jb_ctrl, at the EN events of clkgen_events.inc
* jb_ctrl is the synthesised netlist on the kit's cells (build/logic/
* jb_ctrl.spice, `make logic`), CMP low; jb_clkgen takes EN itself, as in
* the IP, and parks on it at the stop whatever GCLK does.
.include $ROOT/benches/blocks/clkgen_events.inc

* the control logic, CMP low
Vcmp cmp 0 0
Xctrl vdd 0 clk en cmp gclk dis cen jb_ctrl
.end
