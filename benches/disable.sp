javboost disable: the ramp (EN rises at 100 ns), EN falls at the 6.3 V crossing, then 2 us
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN high from 100 ns until the crossing (the bench timer's FLAG)
ben ENR 0 v = (time > 100n && v(FLAG) < 0.5) ? {vdd} : 0
.save v(vout) v(en) i(vdd) v(tm)
.control
set num_threads=1
set filetype=binary
stop when v(tm) > 2
tran 100p 5.1u
write disable.raw
.endc
.end
