supply current through resistors, for the measurement tests (writes supply.raw, ascii)
* r1 draws 1.8 V / 1.8 Meg = 1 uA. r2 sees 1.8 V while vclkb is low,
* which with its 1 ns edges is 12.5 ns of every 25 ns, so 0.5 uA on average.
* the mean of -i(vdd) over whole clock periods is 1.5 uA.

vdd vdd 0 1.8
r1 vdd 0 1.8meg
r2 vdd clkb 1.8meg
vclkb clkb 0 pulse(1.8 0 0 1n 1n 11.5n 25n)

.control
set num_threads=1
set filetype=ascii
tran 2.5n 0.6u 0 2.5n
write supply.raw i(vdd)
.endc
.end
