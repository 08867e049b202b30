// tb_jb_ctrl: self-checking bench of jb_ctrl around the analog model
// (logic/jb_model.sv), in Icarus (iverilog -g2012). The same bench runs on
// the RTL (logic/jb_ctrl.sv) and on the synthesised netlist
// (build/logic/jb_ctrl.v), each with the kit's functional cell models;
// logic/run_bench.sh compiles and runs both.
//
// Checks, each failure counted once where it happens:
//   en_off    GCLK makes no edge while EN = 0 later than one CLK period
//             after EN fell (the stop ends the high phase in progress)
//   runt      no GCLK high or low phase shorter than half a CLK period, with
//             CMP and EN changing at every phase of CLK, EN pulses and gaps
//             of 0.3-30 ns among them; a phase that begins and ends while
//             EN is 0 is counted apart, as masked: jb_clkgen takes the same
//             EN in its input gates, so it does not reach CKA or CKB
//   idle      none of jb_ctrl's internal nets (run, run_clock, clear_b,
//             en_q, gate) toggles while EN = 0 later than one CLK period
//             after EN fell: nothing runs on CLK while disabled (R16)
//   start     no GCLK rise less than half a CLK period after EN rose, where
//             GCLK had stood low for over a period: the first phase after an
//             enable is whole (design review L1)
//   dis_cen   DIS == !EN and CEN == EN at all times (after each change)
//   stop      GCLK is low one CLK period after CMP rises, and rises no more
//             while CMP stays 1
//   resume    GCLK rises within one CLK period of CMP falling (EN = 1)
//   unknown   no output X or Z once the first CLK cycle is over (one
//             failure for each spell of an unknown output)
//   ramp      the modelled VOUT reaches the upper trip within 3 us of EN
//   settle    in regulation VOUT stays within the trips, widened by one
//             burst step above and by the load's droop over the comparator
//             delay and one CLK period below
// Prints "failures = N" and finishes; run_bench.sh reads it.
`timescale 1ns / 1ps
module tb_jb_ctrl;
  // ---- clock and analog model parameters --------------------------------
  localparam real T_CLK = 25.0;  // ns, 40 MHz
  localparam real TOL   = 0.1;   // ns, allowed skew of a phase (cell rise/fall)
  localparam real VINF = 7.4, ROUT = 42.0e3, CL = 20.0e-12, ILOAD = 11.0e-6;
  localparam real VTRIP_HI = 6.52, VTRIP_LO = 6.48, TCMP = 15.0;
  localparam real NTAU = ROUT * 40.0e6 * CL;
  // the largest burst step in regulation (at the lower trip) and the droop
  // of VOUT while the loop turns round (comparator delay and one period,
  // plus 1 ns for the model's integration step)
  localparam real STEP_MAX = (VINF - VTRIP_LO) / NTAU;
  localparam real DROOP = ILOAD / CL * (TCMP + T_CLK + 1.0) * 1.0e-9;

  // ---- the block and its surroundings -----------------------------------
  logic CLK = 1'b0, EN = 1'b0;
  logic open_loop = 1'b0, cmp_force = 1'b0;
  wire  GCLK, DIS, CEN, cmp_model;
  real  vout;
  wire  CMP = open_loop ? cmp_force : cmp_model;

  jb_ctrl dut (.CLK(CLK), .EN(EN), .CMP(CMP), .GCLK(GCLK), .DIS(DIS), .CEN(CEN));

  jb_model #(.VINF(VINF), .ROUT(ROUT), .CL(CL), .ILOAD(ILOAD),
             .VTRIP_HI(VTRIP_HI), .VTRIP_LO(VTRIP_LO), .TCMP(TCMP))
      model (.GCLK(GCLK), .DIS(DIS), .CEN(CEN), .CMP(cmp_model), .vout(vout));

  always #(T_CLK / 2) CLK = ~CLK;

  // ---- failure book-keeping ---------------------------------------------
  integer failures = 0, en_stop = 0, masked = 0, gclk_rises = 0, cmp_rises = 0;
  task automatic fail(input string check, input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL %s at %0.3f ns: %s", check, $realtime, what);
  endtask

  // ---- en_off: no GCLK toggle while EN = 0 --------------------------------
  realtime t_en = 0.0;  // time of the last EN edge
  realtime t_en_rise = -1.0e9, t_en_fall = -1.0e9;
  realtime t_gclk = 0.0;  // time of the last GCLK edge
  logic    gclk_q = 1'b0;
  always @(EN) begin
    t_en = $realtime;
    if (EN === 1'b1) t_en_rise = $realtime;
    if (EN === 1'b0) t_en_fall = $realtime;
  end
  always @(GCLK) begin
    // a toggle is 0 -> 1 or 1 -> 0
    if ((GCLK === 1'b0 || GCLK === 1'b1) && (gclk_q === 1'b0 || gclk_q === 1'b1)
        && GCLK !== gclk_q && EN === 1'b0 && $realtime - t_en_fall > T_CLK + TOL)
      fail("en_off", "GCLK toggled with EN = 0 over a period after EN fell");
    gclk_q = GCLK;
  end

  // ---- idle: no internal net toggles while disabled ------------------------
  // hierarchical names of the RTL's nets, kept by Yosys in the netlist view
  always @(dut.run or dut.run_clock or dut.clear_b or dut.en_q or dut.gate)
    if (EN === 1'b0 && $realtime - t_en_fall > T_CLK + TOL && $realtime > T_CLK)
      fail("idle", $sformatf("run %b run_clock %b clear_b %b en_q %b gate %b with EN = 0",
                             dut.run, dut.run_clock, dut.clear_b, dut.en_q, dut.gate));

  // ---- runt: each GCLK phase at least half a CLK period ---------------------
  logic    gclk_seen = 1'b0;
  always @(posedge GCLK or negedge GCLK) begin
    if (gclk_seen && $realtime - t_gclk < T_CLK / 2 - TOL) begin
      if (EN === 1'b0 && t_en_fall <= t_gclk) masked = masked + 1;
      else fail("runt", $sformatf("GCLK %s phase of %0.3f ns",
                                  GCLK ? "low" : "high", $realtime - t_gclk));
    end
    // a high phase that ends with EN low: the stop, counted
    if (GCLK === 1'b0 && EN === 1'b0) en_stop = en_stop + 1;
    gclk_seen = 1'b1;
    if (GCLK === 1'b1) begin
      gclk_rises = gclk_rises + 1;
      // a start: the first rise after GCLK stood low for over a period
      if ($realtime - t_gclk > T_CLK + TOL && $realtime - t_en_rise < T_CLK / 2 - TOL)
        fail("start", $sformatf("GCLK rose %0.3f ns after EN", $realtime - t_en_rise));
    end
    t_gclk = $realtime;
  end

  // ---- dis_cen: DIS == !EN, CEN == EN -------------------------------------
  always @(EN or DIS or CEN) begin
    #0.001;  // after the zero-delay cells have settled
    if (DIS !== ~EN || CEN !== EN)
      fail("dis_cen", $sformatf("EN %b DIS %b CEN %b", EN, DIS, CEN));
  end

  // ---- stop and resume around CMP edges -------------------------------------
  realtime t_cmp = 0.0;  // time of the last CMP edge
  always @(CMP) t_cmp = $realtime;
  // each CMP edge is judged in its own thread, so edges closer than a CLK
  // period are all judged
  task automatic stop_after(input realtime t0);
    #(T_CLK);
    if (EN === 1'b1 && t_en < t0 && t_cmp == t0 && GCLK !== 1'b0)
      fail("stop", "GCLK not low one CLK period after CMP rose");
  endtask
  task automatic resume_after(input realtime t0, input integer rises);
    #(T_CLK + TOL);
    if (EN === 1'b1 && t_en < t0 && t_cmp == t0 && gclk_rises == rises)
      fail("resume", "GCLK did not rise within one CLK period of CMP falling");
  endtask
  always @(posedge CMP) begin
    cmp_rises = cmp_rises + 1;
    fork
      stop_after($realtime);
    join_none
  end
  always @(negedge CMP)
    fork
      resume_after($realtime, gclk_rises);
    join_none
  always @(posedge GCLK)
    if (CMP === 1'b1 && EN === 1'b1 && t_en < t_cmp && $realtime >= t_cmp + T_CLK)
      fail("stop", "GCLK rose with CMP held at 1 for a CLK period");

  // ---- unknown: outputs 0 or 1 after the first CLK cycle ---------------------
  // sampled at every CLK edge and output change; one failure for each spell
  // of an unknown output
  logic x_now = 1'b0;
  always @(CLK or GCLK or DIS or CEN)
    if ($realtime > T_CLK) begin
      // one call per output: Icarus 13 gave $isunknown({GCLK, DIS, CEN}) = 1
      // for the known value 3'b010 here
      if ($isunknown(GCLK) || $isunknown(DIS) || $isunknown(CEN)) begin
        if (!x_now) fail("unknown", $sformatf("GCLK %b DIS %b CEN %b", GCLK, DIS, CEN));
        x_now = 1'b1;
      end else x_now = 1'b0;
    end

  // watchdog in simulated time: a bench that stops advancing its stimulus
  // ends with an error and prints no figure
  initial begin
    #(100000.0);
    $fatal(1, "watchdog: the bench did not finish");
  end

  // ---- stimulus ------------------------------------------------------------
  // phases after a rising CLK edge at which CMP (or EN) changes: every 0.5 ns
  // across the period, and just either side of each CLK edge
  localparam integer NPH = 52;
  real phase[NPH];
  initial begin
    for (int k = 0; k < 50; k++) phase[k] = 0.01 + 0.5 * k;
    phase[50] = 12.49;
    phase[51] = 24.99;
  end

  real pulse_ns[5] = '{0.3, 1.0, 5.0, 13.0, 30.0};

  task automatic at_phase(input real ph);
    @(posedge CLK);
    #(ph);
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge CLK);
  endtask

  // EN set to level for width ns at every fourth phase, then back for three
  // cycles: pulses from a disabled state (level 1) or gaps in a running one
  task automatic en_glitches(input logic level, input real width);
    for (int i = 0; i < NPH; i += 4) begin
      at_phase(phase[i]);
      EN = level;
      #(width);
      EN = ~level;
      cycles(3);
    end
  endtask

  // closed loop, called as EN rises: the ramp to the first trip (within
  // 3 us), then regulation judged over 3 us from 1 us after that trip
  task automatic regulate();
    realtime t_on, t_hi;
    real     vmin, vmax;
    integer  skips;
    t_on = $realtime;
    t_hi = -1.0;
    while (t_hi < 0.0 && $realtime < t_on + 3000.0) begin
      #0.1;
      if (CMP === 1'b1) t_hi = $realtime;
    end
    if (t_hi < 0.0) begin
      fail("ramp", $sformatf("VOUT %0.3f V, no trip within 3 us of EN", vout));
      return;
    end
    #(1000.0);
    vmin = vout;
    vmax = vout;
    skips = cmp_rises;
    repeat (30000) begin
      #0.1;
      if (vout < vmin) vmin = vout;
      if (vout > vmax) vmax = vout;
    end
    skips = cmp_rises - skips;
    $display("logic: trip %0.1f ns after EN; in regulation VOUT %0.4f..%0.4f V, %0d skip cycles in 3 us",
             t_hi - t_on, vmin, vmax, skips);
    if (vmax > VTRIP_HI + STEP_MAX || vmin < VTRIP_LO - DROOP || skips < 3)
      fail("settle", $sformatf("VOUT %0.4f..%0.4f V, band %0.4f..%0.4f V, %0d skips",
                               vmin, vmax, VTRIP_LO - DROOP, VTRIP_HI + STEP_MAX, skips));
  endtask

  initial begin
    // power-up: EN = 0 for ten cycles, CMP from the (disabled) model
    cycles(10);

    // closed loop: enable in the low phase, ramp, regulate, disable
    at_phase(15.0);
    EN = 1'b1;
    regulate();
    at_phase(18.0);
    EN = 1'b0;
    cycles(80);  // 2 us: VOUT discharges, no GCLK

    // open loop: CMP rises and falls at every phase of CLK, held 2 cycles
    open_loop = 1'b1;
    cmp_force = 1'b0;
    at_phase(15.0);
    EN = 1'b1;
    cycles(3);
    for (int i = 0; i < NPH; i++) begin
      at_phase(phase[i]);
      cmp_force = 1'b1;
      cycles(2);
      at_phase(phase[(i + 17) % NPH]);
      cmp_force = 1'b0;
      cycles(2);
    end

    // comparator chatter: 2 ns CMP pulses at every phase
    for (int i = 0; i < NPH; i++) begin
      at_phase(phase[i]);
      cmp_force = 1'b1;
      #2.0;
      cmp_force = 1'b0;
      cycles(1);
    end

    // CMP changes while EN = 0: GCLK stays still
    at_phase(18.0);
    EN = 1'b0;
    for (int i = 0; i < NPH; i += 4) begin
      at_phase(phase[i]);
      cmp_force = ~cmp_force;
    end
    cmp_force = 1'b0;
    cycles(2);

    // EN edges at every phase with CMP = 0
    for (int i = 0; i < NPH; i++) begin
      at_phase(phase[i]);
      EN = 1'b1;
      cycles(2);
      at_phase(phase[(i + 29) % NPH]);
      EN = 1'b0;
      cycles(2);
    end

    // EN pulses, then EN gaps in a running clock, of 0.3-30 ns at every
    // fourth phase, CMP = 0
    for (int w = 0; w < 5; w++) begin
      en_glitches(1'b1, pulse_ns[w]);
      EN = 1'b1;
      cycles(3);
      en_glitches(1'b0, pulse_ns[w]);
      at_phase(18.0);
      EN = 1'b0;
      cycles(2);
    end

    // closed loop once more from a discharged output
    open_loop = 1'b0;
    cycles(80);
    at_phase(5.0);
    EN = 1'b1;
    regulate();
    at_phase(18.0);
    EN = 1'b0;
    cycles(4);

    $display("logic: %0d GCLK pulses, %0d CMP rises, %0d high phases ended with EN low (the stop), %0d short phases with EN low throughout (masked)",
             gclk_rises, cmp_rises, en_stop, masked);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
