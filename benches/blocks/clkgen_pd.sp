* clkgen_pd: jb_clkgen parking and power-down current
Vdd vdd 0 {vdd}

* gclk, four cycles, parked low (90-140 ns), parked high (140-190 ns), then
* running after en falls at 200 ns
Vgs gsrc 0 pwl(
+ 0 0 2n 0 2.2n {vdd} 14.5n {vdd} 14.7n 0 27n 0 27.2n {vdd} 39.5n {vdd}
+ 39.7n 0 52n 0 52.2n {vdd} 64.5n {vdd} 64.7n 0 77n 0 77.2n {vdd} 89.5n {vdd}
+ 89.7n 0 140n 0 140.2n {vdd} 190n {vdd} 190.2n 0 202n 0 202.2n {vdd} 214.5n {vdd}
+ 214.7n 0 227n 0 227.2n {vdd} 239.5n {vdd} 239.7n 0 252n 0 252.2n {vdd}
+ 264.5n {vdd} 264.7n 0 277n 0 277.2n {vdd} 289.5n {vdd} 289.7n 0 302n 0
+ 302.2n {vdd} 314.5n {vdd} 314.7n 0 327n 0 327.2n {vdd} 339.5n {vdd} 339.7n 0
+ 352n 0 352.2n {vdd} 364.5n {vdd} 364.7n 0 377n 0 377.2n {vdd} 389.5n {vdd}
+ 389.7n 0 402n 0 402.2n {vdd} 414.5n {vdd} 414.7n 0 427n 0 427.2n {vdd}
+ 439.5n {vdd} 439.7n 0 452n 0 452.2n {vdd} 464.5n {vdd} 464.7n 0 477n 0
+ 477.2n {vdd} 489.5n {vdd} 489.7n 0
+ )
Rg gsrc gclk 1k
* en falls at 200 ns
Ven ensrc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
Ren ensrc en 1k
X1 vdd 0 gclk en cka ckb jb_clkgen

* load as in clkgen.sp
XCA cka 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
XCB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
CWA cka 0 1p
CWB ckb 0 1p
.save v(cka) v(ckb) i(Vdd)
.tran 5p 500n
.control
set num_threads=1
run
meas tran park_lo_cka FIND v(cka) AT=135n
meas tran park_lo_ckb FIND v(ckb) AT=135n
meas tran park_hi_cka FIND v(cka) AT=185n
meas tran park_hi_ckb FIND v(ckb) AT=185n
meas tran pd_cka FIND v(cka) AT=499n
meas tran pd_ckb FIND v(ckb) AT=499n
* eight whole cycles after en falls
meas tran ipd AVG i(Vdd) FROM=300n TO=500n
meas tran ckmax MAX v(cka) FROM=300n TO=500n
let idd_pd_ua = -ipd*1e6
echo "park_cka = $&park_lo_cka"
echo "park_ckb = $&park_lo_ckb"
echo "park_hi_cka = $&park_hi_cka"
echo "park_hi_ckb = $&park_hi_ckb"
echo "pd_cka = $&pd_cka"
echo "pd_ckb = $&pd_ckb"
echo "pd_cka_max = $&ckmax"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
