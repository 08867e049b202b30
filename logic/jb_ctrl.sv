// jb_ctrl: javboost's control logic.
//   GCLK = CLK gated first by EN (an AND: nothing past this gate toggles while
//          EN is 0, so the power-down figure carries no clock power), then by
//          !CMP through the kit's latch-based clock gate, which only opens or
//          closes while its clock input is low, so no runt pulse reaches
//          jb_clkgen when the comparator trips mid-cycle.
//   DIS  = !EN: discharge VOUT while disabled (jb_output's level shifter).
//   CEN  =  EN: the comparator runs only while enabled.
// Synthesised by Yosys onto sky130_fd_sc_hd (logic/synth.tcl); simulated in the
// benches as the kit's transistor netlists (tools/sv2spice.py).
module jb_ctrl (
    input  logic CLK,   // 40 MHz from the bench, VDD logic
    input  logic EN,    // 1 runs the pump
    input  logic CMP,   // 1: FB above VREF, stop pumping
    output logic GCLK,  // gated clock into jb_clkgen
    output logic DIS,   // 1 discharges VOUT
    output logic CEN    // comparator enable
);
  logic clk_en;

  assign clk_en = CLK & EN;

  // The kit's integrated clock gate: GATE is latched while CLK is low.
  sky130_fd_sc_hd__dlclkp_1 u_icg (
      .CLK (clk_en),
      .GATE(~CMP),
      .GCLK(GCLK)
  );

  assign DIS = ~EN;
  assign CEN = EN;
endmodule
