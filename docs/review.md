# javboost review table

The design review of the plan (../shared/design-review.md of the project's
steering files) found R1-R9; the second review (issue 4) added two cases.
Each row names the finding, what guards it here, and its status with the run
that made the figure. "Block bench" runs are `tools/blockrun DECK CORNER` on
the schematic netlists; "signoff" runs are `signoff sim
signoff/javboost.toml BENCH --corner C` on the whole IP, schematic.

| # | Finding | Guard | Status |
|---|---|---|---|
| R1 | MS5 has no gate drive | benches/blocks/pump_steady.sp prints each switch's gate drive while it transfers (vgs_ms1..5); rows ramp_3us, vout_20u_slow | STATUS_R1 |
| R2 | Output diode has no legal body tie | jb_output: isolated p-well switched to min(N5, VOUT); stress bench (Vbs and forward bias of every device); rows rating_ff, ramp_3us | STATUS_R2 |
| R3 | Ramp budget left out four terms | C per stage 3.3 pF; row ramp_3us at ss; model_ramp_agree (model not built) | STATUS_R3 |
| R4 | Divider speed-up sized against the comparator | capacitive divider on both arms; benches/blocks/divider.sp prints lag_ns on a 5 V/us ramp and ratio_flat_pct at 40 MHz; rows ripple, main_all | STATUS_R4 |
| R5 | Equal clock phases turn switches on backwards | ratioed pairs; dead time 0.2-1 ns (benches/blocks/clkgen.sp); park with CKA != CKB; pump_steady prints rev_pct_1..5 | STATUS_R5 |
| R6 | Forward well junctions, power-down path | well selectors, start-up diodes, EN input switch, kit junction diodes at drawn area in javboost.sp; stress bench prints well_fwd_v and counts it in rating_ratio; row powerdown_125c | STATUS_R6 |
| R7 | Power-down figure counted the bench's clock buffer | benches/fixture.inc: clock and enable buffers on their own supply VBUF; the figure is i(vdd) alone | STATUS_R7 |
| R8 | Discharge level shifter had no rail | jb_output: thick-oxide inverters on VDD drive the discharge switch; rows disable_2us, rating_ff | STATUS_R8 |
| R9 | C4 passes the MIM rating, series pairs float | C4, C5, C6 and the divider's upper capacitor are series pairs with a DC path at each midpoint; stress bench; row rating_ff | STATUS_R9 |
| 2.1 | N6 keeps its charge after disable; quick restart overstresses MS5/MP5 | N6 pulled down with the other nodes while EN is low (jb_pump); the stress bench runs regulation, 1 us of disable and a re-enable | STATUS_21 |
| 2.2 | Well selectors' dead band forwards junctions at start | stress bench counts well forward bias / 0.3 V in rating_ratio | STATUS_22 |
