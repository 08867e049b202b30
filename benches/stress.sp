javboost stress: ramp, 2 us of regulation, 1 us of disable, re-enable, 2 us more; every node saved for the ratings
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN high from 100 ns; low from 2 us to 3 us after the first crossing (disable
* from regulation, then a quick restart: the second review's case 1)
ben ENR 0 v = (time > 100n && (v(TM) < 2 || v(TM) > 3)) ? {vdd} : 0
.control
set num_threads=1
set filetype=binary
stop when v(tm) > 5
tran 100p 8.1u
write stress.raw
.endc
.end
