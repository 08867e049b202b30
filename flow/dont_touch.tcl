# Hook of the stock flow (POST_SYNTH_TCL, flow/config.mk): keeps jb_ctrl's
# delay cell on EN, which the flow's remove_buffers would otherwise take out,
# so that the routed block is the netlist the benches simulate.
set_dont_touch [get_cells u_en_late]
