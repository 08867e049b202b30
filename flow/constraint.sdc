# jb_ctrl timing constraints: read by the stock flow (flow/config.mk) and by
# flow/sta.tcl on the routed layout. Units: ns and pF (the kit's Liberty).
#
# Paths of this block:
#   CLK -> and2 (run clock) -> dlclkp CLK -> GCLK  the clock itself (to jb_clkgen);
#                          -> dfrtn CLK_N         the synchroniser's clock
#   EN  -> dfrtn D, and via or2 its RESET_B        asynchronous: false paths
#   EN  -> clkdlybuf4s15 -> or2 -> and2            gates the run clock;
#                                                 asynchronous: false path
#   en_q -> or2 -> and2                            clock-gating check (en_q
#                                                 changes only at a CLK fall)
#   en_q -> and2b <- CMP; and2b -> dlclkp GATE     the kit's clock gate: setup
#                                                 and hold against the rising
#                                                 edge at its CLK pin
#   EN  -> clkinv -> DIS, EN -> buf -> CEN          static controls, timed from EN

current_design jb_ctrl

# 40 MHz, 50% duty, from the bench through a kit buffer.
set period 25.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Every input is driven by a kit buffer (the bench's and the chip's
# sky130_fd_sc_hd__buf_2); every output is loaded by an estimate of its next
# stage: GCLK the input pair of jb_clkgen, DIS jb_output's level shifter,
# CEN the comparator's enable switches (about 10 fF each, with wiring).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The 5% derate on every cell and net delay, at every library corner:
# early paths 5% faster, late paths 5% slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN is asynchronous to CLK. Its input delay (launched on the falling edge)
# times only its paths to DIS and CEN, as a budget. Into the synchroniser it
# is a false path: the flop samples it at each fall of the run clock and has
# a whole CLK low phase to settle before anything reads en_q, and a change
# of EN at any phase is the logic bench's case (logic/tb_jb_ctrl.sv: EN edges,
# pulses and gaps at every phase of CLK), not a timing check.
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports EN]
set_input_delay -clock CLK -clock_fall -min 1.0 [get_ports EN]
set_false_path -from [get_ports EN] -to [get_pins {u_sync/D u_sync/RESET_B}]
set_false_path -from [get_ports EN] -through [get_pins u_en_late/X]

# The dlclkp is the kit's integrated clock gate (Liberty:
# clock_gating_integrated_cell "latch_posedge"): CLK passes through it to GCLK
# as a clock, and its GATE pin is a clock-gating end point, timed by the
# cell's own setup and hold against the rising edge at its CLK pin.
# CMP comes from jb_comparator, asynchronous to CLK: the clock gate's latch
# takes it while CLK is low and holds it while CLK is high, so a late CMP
# moves the stop by one cycle and never cuts a pulse. Its budget against the
# rising edge: at most 5 ns (comparator and wiring) into the gate's setup
# check, at least 1 ns into its hold check.
set_input_delay -clock CLK -max 5.0 [get_ports CMP]
set_input_delay -clock CLK -min 1.0 [get_ports CMP]

# DIS and CEN go to analog blocks with no clocked capture: a budget of 2 ns
# after the rising edge outside, none for hold.
set_output_delay -clock CLK -max 2.0 [get_ports {DIS CEN}]
set_output_delay -clock CLK -min 0.0 [get_ports {DIS CEN}]

# GCLK is CLK itself, gated: it is the clock of jb_clkgen, not data, and
# carries no output delay.
