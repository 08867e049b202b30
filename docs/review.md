# javboost review table

The design review of the plan (../shared/design-review.md of the project's
steering files) found R1-R9; the second review (issue 4) added two cases.
Each row names the finding, what guards it here, and its status with the run
that made the figure. "Block bench" runs are `tools/blockrun DECK CORNER` on
the schematic netlists; "signoff" runs are `signoff sim
signoff/javboost.toml BENCH --corner C` on the whole IP, schematic.

| # | Finding | Guard | Status |
|---|---|---|---|
| R1 | MS5 has no gate drive | benches/blocks/pump_steady.sp prints each switch's gate drive while it transfers (vgs_ms1..5); rows ramp_3us, vout_20u_slow | held: MS5 sees 1.34 V of gate drive at ss against 2.35-2.48 V for MS1-MS4 (pump_ramp.sp, ss), enough: ramp at ss 2.46 us, 20 uA at ss 6.466 V (-40 C) and 6.459 V (125 C) (the whole sign-off run of .ci/run (schematic)) |
| R2 | Output diode has no legal body tie | jb_output: isolated p-well switched to min(N5, VOUT); stress bench (Vbs and forward bias of every device); rows rating_ff, ramp_3us | body in an isolated p-well over a deep n-well at VOUT, pulled toward N5 only (design note O3): no forward bias on PWO after the first 100 ns of pumping; ramp met at every corner; rating_ff open for the pump's wells (W1) |
| R3 | Ramp budget left out four terms | C per stage 3.3 pF; row ramp_3us at ss; model_ramp_agree (model not built) | 3.6 pF stages; ramp at ss 2.46 us: the row (3 us) is met, the plan's 2.2 us schematic budget is missed by 0.26 us (the wide n-well selectors cost 0.15 us, design note W1) (the whole sign-off run of .ci/run (schematic)); model_ramp_agree not built (pending) |
| R4 | Divider speed-up sized against the comparator | capacitive divider on both arms; benches/blocks/divider.sp prints lag_ns on a 5 V/us ramp and ratio_flat_pct at 40 MHz; rows ripple, main_all | divider at 53/12 units: tap lag on a 5 V/us ramp -9.4 ns at tt, -9.5 ns at ff and -10.2 ns at ss (the tap leads; 0.2 ns past the 10 ns budget at ss), ratio 4.3 % high at 40 MHz (not flat: the cost of the small lag, design note D1) (divider.sp, tt/ss/ff); ripple 76-145 mV and mean 6.47-6.50 V met at every corner (the whole sign-off run of .ci/run (schematic)) |
| R5 | Equal clock phases turn switches on backwards | ratioed pairs; dead time 0.2-1 ns (benches/blocks/clkgen.sp); park with CKA != CKB; pump_steady prints rev_pct_1..5 | dead time 0.37-0.67 ns, park with CKA != CKB (clkgen.sp, tt/ss/ff); reverse charge 5.6-20.7 % of forward against 5 % (pump_ramp.sp, all corners): open, design note A5; ramp and ripple rows met |
| R6 | Forward well junctions, power-down path | well selectors, start-up diodes, EN input switch, kit junction diodes at drawn area in javboost.sp; stress bench prints well_fwd_v and counts it in rating_ratio; row powerdown_125c | power-down 0.017-0.120 uA at 125 C with the junction diodes in (met); well forward bias 1.11 V at ff in the stress bench: open, design note W1, row rating_ff pending |
| R7 | Power-down figure counted the bench's clock buffer | benches/fixture.inc: clock and enable buffers on their own supply VBUF; the figure is i(vdd) alone | done: benches/fixture.inc; power-down 0.120 uA at ff 125 C (the whole sign-off run of .ci/run (schematic)) |
| R8 | Discharge level shifter had no rail | jb_output: thick-oxide inverters on VDD drive the discharge switch; rows disable_2us, rating_ff | done: disable 0.16-0.24 us at every corner; the discharge switch at 0.63 of its rating over the stress run (the whole sign-off run of .ci/run (schematic)) |
| R9 | C4 passes the MIM rating, series pairs float | C4, C5, C6 and the divider's upper capacitor are series pairs with a DC path at each midpoint; stress bench; row rating_ff | held: worst MIM 4.1 V (C3, single; 0.82 of 5.0 V), series pairs C4 2.6 V, C5 3.1 V, C6 3.4 V per MIM (stress bench, ff, the whole sign-off run of .ci/run (schematic)); the ss -40 C crossing run is not done |
| 2.1 | N6 keeps its charge after disable; quick restart overstresses MS5/MP5 | N6 pulled down with the other nodes while EN is low (jb_pump); the stress bench runs regulation, 1 us of disable and a re-enable | fixed: MS5, MP5 and MN5 stay at 0.45, 0.49 and 0.66 of their voltage ratings over regulation, disable and the restart 1 us later (stress bench, ff); their body junctions are part of W1 |
| 2.2 | Well selectors' dead band forwards junctions at start | stress bench counts well forward bias / 0.3 V in rating_ratio | open, listed: forward bias up to 1.11 V at ff counts in rating_ratio (3.71) and is row well_forward; design note W1 |
| L1 | An EN edge while CLK is high cuts a short GCLK phase (the EN gate is an AND ahead of the clock gate) | logic/tb_jb_ctrl.sv reports such phases as information (51 of 104 EN edges in its sweep) | open: jb_clkgen sees one short pulse at enable or disable; not yet shown harmful or fixed |
