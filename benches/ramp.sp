javboost ramp: EN rises at 100 ns; the run ends 10 ns after VOUT first reaches 6.3 V, or 3 us after enable
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
ven ENR 0 pwl(0 0 100n 0 100.1n {vdd})
.save v(vout) v(en) v(xdut.gclk) i(vdd) v(tm)
.control
set num_threads=1
set filetype=binary
stop when v(tm) > 0.01
tran 100p 3.1u
write ramp.raw
.endc
.end
