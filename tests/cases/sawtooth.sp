sawtooth regulation, for the measurement tests (writes sawtooth.raw)
* vout is a 6.4 V to 6.6 V triangle of 400 ns (100 ns up, 300 ns down),
* so 6.5 V mean and 200 mV peak to peak over whole periods. gclk gives a
* burst of 4 clock pulses (25 ns period, 1 ns edges) every 400 ns, the
* first rising edge crossing 0.9 V at 400k + 25.5 ns. rload draws
* 1.8 V / 9k = 200 uA from vdd.

vdd vdd 0 1.8
rload vdd 0 9k

* a pwl, because ngspice's pulse takes a zero width as its default width
vtri vout 0 pwl(0 6.4 25n 6.4 125n 6.6 425n 6.4) r=25n

* the burst as one repeated pwl, so the idle time holds no clock breakpoints
vgclk gclk 0 pwl(0 0 25n 0 26n 1.8 37.5n 1.8 38.5n 0
+ 50n 0 51n 1.8 62.5n 1.8 63.5n 0
+ 75n 0 76n 1.8 87.5n 1.8 88.5n 0
+ 100n 0 101n 1.8 112.5n 1.8 113.5n 0 400n 0) r=0

.control
set num_threads=1
tran 5n 1.6u 0 5n
write sawtooth.raw v(vout) v(gclk) i(vdd)
.endc
.end
