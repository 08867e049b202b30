javboost powerdown bench
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN held low with the clock running
ven ENR 0 0
.save v(vout) v(en) i(vdd) v(tm)
.control
set num_threads=1
set filetype=binary
tran 100p 1.005u
write powerdown.raw
.endc
.end
