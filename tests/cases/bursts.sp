gated clock with known burst starts, for the measurement tests (writes bursts.raw)
* gclk passes the 40 MHz clock while gate is high. gate switches in the
* clock's low halves, so every burst holds whole pulses. the bursts begin
* at periods 0, 10, 15, 30, 44, 50, 64 and 75, and a start's rising edge
* crosses 0.9 V at 25 ns * period + 0.5 ns. the burst at period 0 has no
* low stretch before it, so it is not a burst start.

vclk clk 0 pulse(0 1.8 0 1n 1n 11.5n 25n)
* bursts of 4, 3, 2, 6, 1, 5, 2 and 4 pulses
vgate gate 0 pwl(0 1 94n 1 95n 0
+ 244n 0 245n 1 319n 1 320n 0
+ 369n 0 370n 1 419n 1 420n 0
+ 744n 0 745n 1 894n 1 895n 0
+ 1094n 0 1095n 1 1119n 1 1120n 0
+ 1244n 0 1245n 1 1369n 1 1370n 0
+ 1594n 0 1595n 1 1644n 1 1645n 0
+ 1869n 0 1870n 1 1969n 1 1970n 0)
bgclk gclk 0 v = v(clk) * v(gate)

.control
set num_threads=1
tran 2.5n 2u 0 2.5n
write bursts.raw v(gclk)
.endc
.end
