* clkgen: jb_clkgen at 40 MHz into its pump load
Vdd vdd 0 {vdd}

* gclk and en through the clock gate's 1 kohm output resistance
Vgs gsrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 12.3n 25n)
Rg gsrc gclk 1k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
X1 vdd 0 gclk en cka ckb jb_clkgen

* per phase, 11 pF of mim for the stage capacitors with their top plates
* held (the worst case for the edge), plus 1 pF of wiring
Vla cka cka_l 0
Vlb ckb ckb_l 0
XCA cka_l 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
XCB ckb_l 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
CWA cka_l 0 1p
CWB ckb_l 0 1p

* load current magnitude, for the load's share of the supply current
Bla ila 0 v = abs(i(Vla))
Blb ilb 0 v = abs(i(Vlb))
.save v(cka) v(ckb) v(gclk) i(Vdd) v(ila) v(ilb) v(vdd)
.tran 5p 352n
.control
set num_threads=1
run
let hv = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* GCLK rises at 2n+k*25n: CKB falls then CKA rises; GCLK falls: CKA falls then CKB rises
meas tran t_bf WHEN v(ckb)=$&hv FALL=10
meas tran t_ar WHEN v(cka)=$&hv RISE=10
meas tran t_af WHEN v(cka)=$&hv FALL=10
meas tran t_br WHEN v(ckb)=$&hv RISE=10
let dead_rise_ns = (t_ar - t_bf)*1e9
let dead_fall_ns = (t_br - t_af)*1e9
meas tran ar TRIG v(cka) VAL=$&lo RISE=10 TARG v(cka) VAL=$&hi RISE=10
meas tran af TRIG v(cka) VAL=$&hi FALL=10 TARG v(cka) VAL=$&lo FALL=10
meas tran br TRIG v(ckb) VAL=$&lo RISE=10 TARG v(ckb) VAL=$&hi RISE=10
meas tran bf TRIG v(ckb) VAL=$&hi FALL=10 TARG v(ckb) VAL=$&lo FALL=10
let edge_cka_ns = 1e9*(ar + af + abs(ar - af))/2
let edge_ckb_ns = 1e9*(br + bf + abs(br - bf))/2
* ten whole cycles, 100 ns to 350 ns
meas tran iavg AVG i(Vdd) FROM=100n TO=350n
meas tran ila AVG v(ila) FROM=100n TO=350n
meas tran ilb AVG v(ilb) FROM=100n TO=350n
let idd_run_ua = -iavg*1e6
let idd_load_ua = (ila + ilb)/2*1e6
let idd_ovh_ua = idd_run_ua - idd_load_ua
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "edge_cka_ns = $&edge_cka_ns"
echo "edge_ckb_ns = $&edge_ckb_ns"
let edge_rise_ns = ar*1e9
let edge_fall_ns = af*1e9
echo "edge_cka_rise_ns = $&edge_rise_ns"
echo "edge_cka_fall_ns = $&edge_fall_ns"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_load_ua = $&idd_load_ua"
echo "idd_ovh_ua = $&idd_ovh_ua"
* swing at the pump over the last whole cycle
meas tran cka_max MAX v(cka) FROM=325n TO=350n
meas tran cka_min MIN v(cka) FROM=325n TO=350n
let swing_cka_v = cka_max - cka_min
echo "swing_cka_v = $&swing_cka_v"
.endc
.end
