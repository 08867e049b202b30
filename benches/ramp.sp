javboost ramp bench
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
ven ENR 0 pwl(0 0 100n 0 100.1n {vdd})
.save v(vout) v(en) v(xdut.gclk) i(vdd) v(tm)
.control
set num_threads=1
set filetype=binary
* 10 ns past the 6.3 V crossing, or 3 us after enable
stop when v(tm) > 0.01
tran 100p 3.1u
write ramp.raw
.endc
.end
