javboost restart bench
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN high from 100 ns, low from 0.5 us to 1.5 us after the first crossing
ben ENR 0 v = (time > 100n && (v(TM) < 0.5 || v(TM) > 1.5)) ? {vdd} : 0
* second crossing, which ends the run
bflag2 0 FLAG2 i = (v(TM) > 1.5 && v(VOUT) > 6.3 && v(FLAG2) < 1) ? 1m : 0
cflag2 FLAG2 0 1p
rflag2 FLAG2 0 1g
.save v(vout) v(en) i(vdd) v(tm) v(flag2)
.control
set num_threads=1
set filetype=binary
stop when v(flag2) > 0.5
tran 100p 7.7u
write restart.raw
.endc
.end
