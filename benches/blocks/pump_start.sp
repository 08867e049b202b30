* pump_start: the first 0.5 us of the pump block bench after EN, and jb_clkgen's edges into the pump
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/blocks/pump_fixture.inc
.save v(vout) v(n5) v(cka) v(ckb) v(vdd)
.option interp
.tran 20p 0.61u

.control
set num_threads=1
run
meas tran vout_250n_v find v(vout) at=350n
meas tran vout_500n_v find v(vout) at=600n
echo "vout_250n_v = $&vout_250n_v"
echo "vout_500n_v = $&vout_500n_v"
* the clocks at the pump, from the 10th cycle: CKB falls, then CKA rises
let hv = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran rise_cka TRIG v(cka) VAL=$&lo RISE=10 TARG v(cka) VAL=$&hi RISE=10
meas tran fall_ckb TRIG v(ckb) VAL=$&hi FALL=10 TARG v(ckb) VAL=$&lo FALL=10
meas tran t_bf WHEN v(ckb)=$&hv FALL=10
meas tran t_ar WHEN v(cka)=$&hv RISE=10
meas tran cka_max MAX v(cka) FROM=450n TO=600n
meas tran cka_min MIN v(cka) FROM=450n TO=600n
let edge_ns = 1e9*(rise_cka + fall_ckb)/2
let dead_mid_ns = 1e9*(t_ar - t_bf)
let swing_v = cka_max - cka_min
echo "edge_ns = $&edge_ns"
echo "dead_mid_ns = $&dead_mid_ns"
echo "swing_v = $&swing_v"
.endc
.end
