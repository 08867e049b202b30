javboost disable bench
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN high from 100 ns until the 6.3 V crossing
ben ENR 0 v = (time > 100n && v(FLAG) < 0.5) ? {vdd} : 0
.save v(vout) v(en) i(vdd) v(tm)
.control
set num_threads=1
set filetype=binary
* 2 us past the crossing, or 5.1 us if VOUT never gets there
stop when v(tm) > 2
tran 100p 5.1u
write disable.raw
.endc
.end
