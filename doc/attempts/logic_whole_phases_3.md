# logic-whole-phases, attempt 3: GCLK from the low phases, CKEN set by GCLK, PEN

Tried (design note L8): jb_ctrl rebuilt from kit cells with two new outputs,
CKEN (jb_clkgen's EN) and PEN (jb_pump's EN; CEN = PEN, DIS = !PEN):

- run_clock = !CLK AND (EN OR hold), two NOR gates; CLK reaches nothing else,
  so nothing toggles while EN and hold are low;
- EN sampled at each CLK rise (dfrtn on run_clock), cleared asynchronously
  only while PEN is low, with the high half period to settle before the
  clock gate reads it; the kit's clock gate passes CLK's low phases only;
- CKEN set by GCLK itself through a latch and an OR gate, so the pump starts
  with CKA rising and CKB is never parked high at the start; it falls a
  whole CKB phase after the last GCLK fall;
- hold (a latch) keeps run_clock and PEN up until that phase is over;
- five diode-connected g5v0d10v5 from VDD to the deep n-wells, gated by PEN,
  at the top level; `.ic v(xdut.xctrl.n_hold)=0` in benches/fixture.inc.

Figures (signoff sim, whole IP, extracted pump core; the well-junction models
of design note K9 for the tt runs, not for all ss and ff runs):

| Row | tt | ss | ff | landed design |
|---|---|---|---|---|
| ramp.t_cross_us | 1.4938 | 2.7699 | 1.0701 | 1.481 / 2.737 / 1.059 |
| stress.well_fwd_v | 1.127 | 1.130 | 1.030 | 1.175 / 1.182 / 1.079 |
| stress.device_ratio | 0.850 | 0.850 | 0.832 | 0.818 (ff) |
| powerdown.idd_ua, 125 C | | | 0.198 | 0.128 |

Logic bench (Icarus, RTL and netlist): no failure over 1664 EN pulses and
gaps of 1-31 ns at 52 phases with CMP at 0 and 1; shortest GCLK phase 12.5 ns
high and low; the planted clock-gate fault counted 282 failures. Stock flow:
no violation, hold slack 1.193 / 0.311 ns, setup slack 0.000 ns at every
corner (the hold latch borrows 1.43 ns of its open phase at ss).

Not adopted in this state, for:
- a power-up state of the logic with hold high fires a clock phase with EN
  low; in the benches the `.ic` hides it (well_forward at ff 1.205-1.257 V
  without it), in silicon it needs a power-on reset;
- the reset test had to start from hold forced to 0 and to 1, known outputs
  from two clock periods on, since the wind-down state cannot be cleared
  from EN alone;
- the deep n-well devices were added against the stall that design note K9
  traced to ngspice; without them the tt ramp also runs (1.4941 us), the
  other corners were not run;
- the new ports need the architecture's port lists, a fresh review, and the
  regulate, load20, disable, restart and model benches, none of which ran.

The scheme's jb_ctrl (logic/jb_ctrl.sv of that attempt):

```systemverilog
module jb_ctrl (
    input  logic CLK,   // 40 MHz, free-running
    input  logic EN,    // 1 runs the pump, asynchronous to CLK
    input  logic CMP,   // 1: FB above VREF, stop pumping
    output logic GCLK,  // jb_clkgen clock, whole low phases of CLK
    output logic CKEN,  // jb_clkgen enable
    output logic PEN,   // jb_pump enable (VIN switch, node pull-downs)
    output logic DIS,   // 1 discharges VOUT
    output logic CEN    // comparator enable
);
  logic run_off, run_clock, hold, busy;
  logic en_sync, run_on, gate, clock_on;

  // run clock: the inverse of CLK while enabled or winding down
  // Both gates are NORs, so an EN edge can start a phase of run_clock early
  // or cut one short only while hold is low, when no stage can change on it.
  // CLK reaches nothing else, and nothing toggles while EN and hold are low.
  sky130_fd_sc_hd__nor2_1 u_run_off (
      .A(EN),
      .B(hold),
      .Y(run_off)
  );
  sky130_fd_sc_hd__nor2_1 u_run_gate (
      .A(CLK),
      .B(run_off),
      .Y(run_clock)
  );

  // enables, from the enable pin and the hold latch
  sky130_fd_sc_hd__or2_1 u_pen (
      .A(EN),
      .B(hold),
      .X(PEN)
  );
  assign CEN = PEN;
  assign DIS = ~PEN;

  // synchroniser: EN sampled at each rise of CLK
  // It settles over the high phase of CLK before the clock gate closes. It is
  // cleared asynchronously only while idle (PEN low); while running it falls
  // at the first rise of CLK after EN.
  sky130_fd_sc_hd__dfrtn_1 u_sync (
      .CLK_N  (run_clock),
      .D      (EN),
      .RESET_B(PEN),
      .Q      (en_sync)
  );

  // clock gate: open while CLK is high, GCLK high in the low phase after
  sky130_fd_sc_hd__and2b_1 u_gate (
      .A_N(CMP),
      .B  (en_sync),
      .X  (gate)
  );
  sky130_fd_sc_hd__dlclkp_1 u_icg (
      .CLK (run_clock),
      .GATE(gate),
      .GCLK(GCLK)
  );

  // running state, at each fall of CLK: the first GCLK rise and the end of
  // the last CKB phase
  sky130_fd_sc_hd__dfrtp_1 u_run_on (
      .CLK    (run_clock),
      .D      (en_sync),
      .RESET_B(PEN),
      .Q      (run_on)
  );

  // jb_clkgen enable
  // Set by GCLK itself, so CKEN never rises ahead of the first GCLK edge and
  // the pump starts with CKA rising (jb_clkgen parks CKB high otherwise). It
  // falls with run_on a whole phase after the last GCLK fall.
  sky130_fd_sc_hd__dlrtp_1 u_clock_on (
      .GATE   (GCLK),
      .D      (run_on),
      .RESET_B(run_on),
      .Q      (clock_on)
  );
  sky130_fd_sc_hd__or2_1 u_cken (
      .A(GCLK),
      .B(clock_on),
      .X(CKEN)
  );

  // hold: keeps run_clock and PEN up until the phase after run_on falls
  sky130_fd_sc_hd__or2_1 u_busy (
      .A(en_sync),
      .B(run_on),
      .X(busy)
  );
  sky130_fd_sc_hd__dlxtn_1 u_hold (
      .D     (busy),
      .GATE_N(run_clock),
      .Q     (hold)
  );
endmodule
```
