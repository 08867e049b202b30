// tb_jb_ctrl_reset: power-up (reset) test of jb_ctrl in Icarus
// (iverilog -g2012), on the RTL and on the synthesised netlist with the
// kit's functional cell models, whose latch (udp_dlatch) starts at X.
// From time 0 every input is driven to a defined value (CLK = 0, EN = 0,
// CMP = 0: the comparator is off and its output low while CEN = 0). Each
// output is sampled every 0.5 ns from the end of the first CLK cycle with
// EN = 0, through EN rising, to four cycles later; an output that is X or Z
// at any sample is unknown. A second instance has EN high from time 0 (the
// chip enabling the IP as its supply comes up) and is sampled alike.
// Prints "unknown_outputs = N" (N outputs, of GCLK, DIS and CEN of the two
// instances, found unknown) and finishes; logic/run_bench.sh reads it.
`timescale 1ns / 1ps
module tb_jb_ctrl_reset;
  localparam real T_CLK = 25.0;  // ns, 40 MHz

  logic CLK = 1'b0, EN = 1'b0, CMP = 1'b0;
  wire  GCLK, DIS, CEN;

  jb_ctrl dut (.CLK(CLK), .EN(EN), .CMP(CMP), .GCLK(GCLK), .DIS(DIS), .CEN(CEN));

  // enabled from time 0
  wire GCLK_ON, DIS_ON, CEN_ON;
  jb_ctrl dut_on (.CLK(CLK), .EN(1'b1), .CMP(CMP), .GCLK(GCLK_ON), .DIS(DIS_ON), .CEN(CEN_ON));

  always #(T_CLK / 2) CLK = ~CLK;

  logic   bad_gclk = 1'b0, bad_dis = 1'b0, bad_cen = 1'b0;
  logic   bad_gclk_on = 1'b0, bad_dis_on = 1'b0, bad_cen_on = 1'b0;
  integer samples = 0;

  task automatic sample(input string when);
    samples = samples + 1;
    if ($isunknown(GCLK) && !bad_gclk) begin
      bad_gclk = 1'b1;
      $display("UNKNOWN GCLK %b at %0.1f ns (%s)", GCLK, $realtime, when);
    end
    if ($isunknown(DIS) && !bad_dis) begin
      bad_dis = 1'b1;
      $display("UNKNOWN DIS %b at %0.1f ns (%s)", DIS, $realtime, when);
    end
    if ($isunknown(CEN) && !bad_cen) begin
      bad_cen = 1'b1;
      $display("UNKNOWN CEN %b at %0.1f ns (%s)", CEN, $realtime, when);
    end
    if ($isunknown(GCLK_ON) && !bad_gclk_on) begin
      bad_gclk_on = 1'b1;
      $display("UNKNOWN GCLK %b at %0.1f ns (EN high from time 0)", GCLK_ON, $realtime);
    end
    if ($isunknown(DIS_ON) && !bad_dis_on) begin
      bad_dis_on = 1'b1;
      $display("UNKNOWN DIS %b at %0.1f ns (EN high from time 0)", DIS_ON, $realtime);
    end
    if ($isunknown(CEN_ON) && !bad_cen_on) begin
      bad_cen_on = 1'b1;
      $display("UNKNOWN CEN %b at %0.1f ns (EN high from time 0)", CEN_ON, $realtime);
    end
  endtask

  // watchdog in simulated time: a bench that stops advancing its stimulus
  // ends with an error and prints no figure
  initial begin
    #(2000.0);
    $fatal(1, "watchdog: the bench did not finish");
  end

  initial begin
    // one CLK cycle with EN = 0 (the first rising edge is at 12.5 ns)
    #(T_CLK + 0.5);
    // then EN = 0 for one more cycle, sampled throughout
    repeat (50) begin
      sample("EN low");
      #0.5;
    end
    // EN rises in the low phase of CLK, CMP stays 0: GCLK must run
    @(negedge CLK);
    #1.0;
    EN = 1'b1;
    repeat (200) begin
      #0.5;
      sample("EN high");
    end
    $display("logic: reset test, %0d samples of GCLK %b DIS %b CEN %b at the end",
             samples, GCLK, DIS, CEN);
    $display("unknown_outputs = %0d",
             bad_gclk + bad_dis + bad_cen + bad_gclk_on + bad_dis_on + bad_cen_on);
    $finish;
  end
endmodule
