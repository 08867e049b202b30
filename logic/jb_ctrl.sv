// jb_ctrl: javboost's control logic.
//   GCLK = CLK's high phases, whole (design review L1). EN is sampled at each
//          fall of the run clock, run_clock = CLK AND (EN OR en_q), into en_q;
//          the kit's latch-based clock gate takes en_q AND !CMP while its
//          clock is low. GCLK starts at the first CLK rise a whole low phase
//          after EN was sampled high, and a high phase in progress when EN
//          falls runs to its end. en_q is cleared while EN and the run clock
//          are both low, so nothing toggles while EN is 0 and no power-up
//          state outlives EN = 0.
//   DIS  = !EN: discharge VOUT while disabled (jb_output's level shifter).
//   CEN  =  EN: the comparator runs only while enabled.
// Synthesised by Yosys onto sky130_fd_sc_hd (logic/synth.tcl); simulated in the
// benches as the kit's transistor netlists (tools/sv2spice.py).
module jb_ctrl (
    input  logic CLK,   // 40 MHz from the bench, VDD logic
    input  logic EN,    // 1 runs the pump, asynchronous to CLK
    input  logic CMP,   // 1: FB above VREF, stop pumping
    output logic GCLK,  // gated clock into jb_clkgen
    output logic DIS,   // 1 discharges VOUT
    output logic CEN    // comparator enable
);
  logic en_late, run, run_clock, clear_b, en_q, gate;

  // run clock: CLK while EN or en_q is high. Kit cells, not expressions, so
  // that each gate stays monotonic in its moving input and makes no glitch.
  // EN reaches the gate through a delay cell (about 0.4 ns; the kit's
  // dlygate4sd3 has an L 0.5 um hvt PMOS that fails the model's parameter
  // check at ss -40 C): when an EN pulse ends in a high phase, the run
  // clock's fall then comes well after D has fallen.
  sky130_fd_sc_hd__clkdlybuf4s15_1 u_en_late (
      .A(EN),
      .X(en_late)
  );
  sky130_fd_sc_hd__or2_1 u_run (
      .A(en_late),
      .B(en_q),
      .X(run)
  );
  sky130_fd_sc_hd__and2_1 u_run_clock (
      .A(CLK),
      .B(run),
      .X(run_clock)
  );

  // EN sampled at each fall of the run clock: en_q has a whole CLK low phase
  // to settle before the and2 and the clock gate read it at the next rise.
  // Cleared while EN and the run clock are both low: at once when EN falls
  // in a low phase, at the end of the phase when it falls in a high one.
  sky130_fd_sc_hd__or2_1 u_clear (
      .A(EN),
      .B(run_clock),
      .X(clear_b)
  );
  sky130_fd_sc_hd__dfrtn_1 u_sync (
      .CLK_N  (run_clock),
      .D      (EN),
      .RESET_B(clear_b),
      .Q      (en_q)
  );

  sky130_fd_sc_hd__and2b_1 u_gate (
      .A_N(CMP),
      .B  (en_q),
      .X  (gate)
  );

  // The kit's integrated clock gate: GATE is latched while its clock is low.
  sky130_fd_sc_hd__dlclkp_1 u_icg (
      .CLK (run_clock),
      .GATE(gate),
      .GCLK(GCLK)
  );

  assign DIS = ~EN;
  assign CEN = EN;
endmodule
