javboost load20 bench
.param iload=20u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
ven ENR 0 pwl(0 0 100n 0 100.1n {vdd})
.save v(vout) v(en) v(xdut.gclk) i(vdd) i(vsink) v(tm)
.control
set num_threads=1
set filetype=binary
* 2 us past the 6.3 V crossing, or 5.1 us if VOUT never gets there
stop when v(tm) > 2
tran 100p 5.1u
write load20.raw
.endc
.end
