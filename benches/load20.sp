javboost load20: the ramp (EN rises at 100 ns), then 2 us from the 6.3 V crossing at 20u; figures over the whole skip cycles of the last 1.5 us
.param iload=20u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
ven ENR 0 pwl(0 0 100n 0 100.1n {vdd})
.save v(vout) v(en) v(xdut.gclk) i(vdd) i(vsink) v(tm)
.control
set num_threads=1
set filetype=binary
* 2 us after the crossing; if the ramp never crosses, the run ends at 5.1 us
stop when v(tm) > 2
tran 100p 5.1u
write load20.raw
.endc
.end
