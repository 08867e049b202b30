// jb_model: behavioural model of javboost's analog part around jb_ctrl, for
// the logic bench (logic/tb_jb_ctrl.sv); simulation only, not synthesised.
//
//   pump:        each rising GCLK edge moves VOUT toward the open-circuit
//                output VINF by one burst step, the charge of one pump cycle
//                on the load capacitor:
//                    dV = (VINF - VOUT) / (ROUT * FCLK * CL)
//   load:        ILOAD (10 uA load + 1 uA divider) drains CL continuously:
//                    dVOUT/dt = -ILOAD / CL
//   discharge:   while DIS = 1, jb_output's switch pulls VOUT to ground
//                through RDIS:  dVOUT/dt = -VOUT / (RDIS * CL)
//   comparator:  enabled by CEN (CMP = 0 while CEN = 0); CMP rises once
//                VOUT passes VTRIP_HI and falls once it drops below VTRIP_LO
//                (hysteresis referred to VOUT), after a delay TCMP.
// Values from docs of record (architecture.md, "Budgets"): VINF and ROUT are
// the slow-corner pump budget (7.4 V, 42 kohm at 40 MHz), CL = 20 pF, the
// trips 6.48/6.52 V (40 mV hysteresis at VOUT), comparator delay 15 ns (its
// limit). The loop delay of the clock generator and drivers is not modelled:
// it adds to TCMP and does not change what the logic must do.
`timescale 1ns / 1ps
module jb_model #(
    parameter real VINF     = 7.4,     // V, open-circuit pump output
    parameter real ROUT     = 42.0e3,  // ohm, pump output resistance
    parameter real FCLK     = 40.0e6,  // Hz, pump clock
    parameter real CL       = 20.0e-12,// F, load capacitance
    parameter real ILOAD    = 11.0e-6, // A, load plus divider current
    parameter real RDIS     = 10.0e3,  // ohm, discharge switch
    parameter real VTRIP_HI = 6.52,    // V at VOUT, CMP rises above
    parameter real VTRIP_LO = 6.48,    // V at VOUT, CMP falls below
    parameter real TCMP     = 15.0,    // ns, comparator delay
    parameter real DT       = 0.1      // ns, integration step of the load
) (
    input  logic GCLK,
    input  logic DIS,
    input  logic CEN,
    output logic CMP,
    output real  vout
);
  localparam real NTAU = ROUT * FCLK * CL;  // pump cycles per time constant

  logic decision;  // the comparator's state before its delay

  initial begin
    vout     = 0.0;
    decision = 1'b0;
    CMP      = 1'b0;
  end

  // pump: one burst step per rising GCLK edge
  always @(posedge GCLK) vout = vout + (VINF - vout) / NTAU;

  // load and discharge, integrated at a fixed step
  always begin
    #(DT);
    vout = vout - ILOAD * DT * 1.0e-9 / CL;
    if (DIS === 1'b1) vout = vout - vout * DT * 1.0e-9 / (RDIS * CL);
    if (vout < 0.0) vout = 0.0;
  end

  // comparator with hysteresis, enabled by CEN, delayed by TCMP
  always @(vout or CEN) begin
    if (CEN !== 1'b1) decision = 1'b0;
    else if (vout > VTRIP_HI) decision = 1'b1;
    else if (vout < VTRIP_LO) decision = 1'b0;
  end
  always @(decision) CMP <= #(TCMP) decision;
endmodule
