* output: jb_output diode drop, discharge, off-leakage and p-well switching
* the well junctions are plain capacitors at the kit's cj for the areas in
* circuit/jb_output.sp (72 fF and 55 fF at 1 V). the kit's pw2dn and ps2dn
* models are left out, because their near-zero series resistance breaks the
* operating point on the high-impedance pwo and aborts the transient.

* x1 discharge, vout from 6.7 V on 20 pF, n5 from 7 V on 5 pF for the pump's
* stored charge, dis rising at 20 ns
Vdd1 vdd1 0 {vdd}
Vds1 dsrc1 0 pwl(0 0 20n 0 20.2n {vdd})
Rds1 dsrc1 dis1 1k
X1 vdd1 0 n51 vout1 dis1 pwo1 jb_output
C1L vout1 0 20p
C1N n51 0 5p
CJ1 pwo1 vout1 72f
CK1 vout1 0 55f
.ic v(vout1)=6.7 v(n51)=7 v(pwo1)=6.7

* x2 diode drop, 20 uA into n5 with vout at 6.5 V
Vdd2 vdd2 0 {vdd}
Vds2 dis2 0 0
Vo2 vout2 0 6.5
Id2 hi2 n52 20u
Vhi2 hi2 0 12
X2 vdd2 0 n52 vout2 dis2 pwo2 jb_output
CJ2 pwo2 vout2 72f

* x3 off-leakage, dis low, vout and n5 at 6.5 V
Vdd3 vdd3 0 {vdd}
Vds3 dsrc3 0 0
Rds3 dsrc3 dis3 1k
Vo3 vout3 0 6.5
Vn3 n53 0 6.5
X3 vdd3 0 n53 vout3 dis3 pwo3 jb_output

* x4 pumping for 1 us into 20 pF and 10 uA, then the disable as the top
* level sees it. n5 sits on a 3.3 pF mim clocked by cka and is fed from an
* antiphase n4 through a diode-connected stand-in for ms5, whose body at vss
* keeps its own junctions off.
Vdd4 vdd4 0 {vdd}
Vds4 dsrc4 0 pwl(0 0 1000n 0 1000.2n {vdd})
Rds4 dsrc4 dis4 1k
Vck4 cksrc4 0 pulse(0 {vdd} 2n 0.8n 0.8n 11.7n 25n 40)
Rck4 cksrc4 ck4 20
Vn44 n4src n4dc pulse({vdd} 0 2n 0.8n 0.8n 11.7n 25n 40)
Vn4d n4dc 0 pwl(0 {7.2-vdd} 1000n {7.2-vdd} 1010n {-vdd})
XS4 n4src n4src n54 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 n54 ck4 sky130_fd_pr__cap_mim_m3_1 w=40.5 l=40.5
X4 vdd4 0 n54 vout4 dis4 pwo4 jb_output
C4L vout4 0 20p
I4L vout4 0 10u
CJ4 pwo4 vout4 72f
CK4 vout4 0 55f
.ic v(vout4)=6.5 v(n54)=6.5 v(pwo4)=6.5

* worst forward bias of each pwo, and the diode's |vds|
Bf1 f1 0 v = max(v(pwo1)-v(n51), v(pwo1)-v(vout1))
Bf4 f4 0 v = max(v(pwo4)-v(n54), v(pwo4)-v(vout4))
Bg4 g4 0 v = v(pwo4)-v(n54)
Bh4 h4 0 v = v(pwo4)-v(vout4)
Bd1 d1 0 v = abs(v(n51)-v(vout1))
Bd4 d4 0 v = abs(v(n54)-v(vout4))
.save v(n52) v(vout2) i(Vdd3) i(Vo3) v(vout1) v(n51) v(dis1) v(x1.disg) v(f1) v(f4) v(vout4) v(n54) v(pwo4) v(d1) v(d4) v(dis4) v(pwo1) v(g4) v(h4)
.control
set num_threads=1
op
let vd_20u_v = v(n52)-v(vout2)
let leak_off_ua = -(i(vdd3)+i(vo3))*1e6
let leak_vdd_ua = -i(vdd3)*1e6
let leak_vout_ua = -i(vo3)*1e6
echo "vd_20u_v = $&vd_20u_v"
echo "leak_off_ua = $&leak_off_ua"
echo "leak_vdd_ua = $&leak_vdd_ua"
echo "leak_vout_ua = $&leak_vout_ua"
tran 0.1n 2000n
let hv = 0.5*v(vdd1)
meas tran tdr WHEN v(dis1)=0.81 RISE=1
meas tran tlo WHEN v(vout1)=0.5 FALL=1
let t_dis_us = (tlo - tdr)*1e6
meas tran dis_vgs_max MAX v(x1.disg)
meas tran dis_vds_max MAX v(vout1)
meas tran pf1 MAX v(f1) FROM=1n
meas tran pf4 MAX v(f4) FROM=100n
let pwo_fwd_v = (pf1 + pf4 + abs(pf1 - pf4))/2
meas tran md_vds1 MAX v(d1)
meas tran md_vds4 MAX v(d4)
let md_vds_max = (md_vds1 + md_vds4 + abs(md_vds1 - md_vds4))/2
meas tran vout_pump AVG v(vout4) FROM=800n TO=1000n
meas tran pf4_pump MAX v(f4) FROM=100n TO=1000n
meas tran t4r WHEN v(dis4)=0.81 RISE=1
meas tran t4lo WHEN v(vout4)=0.5 FALL=1
let t_dis_pump_us = (t4lo - t4r)*1e6
echo "t_dis_us = $&t_dis_us"
echo "dis_vgs_max = $&dis_vgs_max"
echo "dis_vds_max = $&dis_vds_max"
echo "pwo_fwd_v = $&pwo_fwd_v"
meas tran pg4 MAX v(g4) FROM=100n TO=1000n
meas tran ph4 MAX v(h4) FROM=100n TO=1000n
echo "pwo_fwd_pump_v = $&pf4_pump"
echo "pwo_fwd_n5_v = $&pg4"
echo "pwo_fwd_vout_v = $&ph4"
echo "pwo_fwd_dis_v = $&pf1"
echo "md_vds_max = $&md_vds_max"
echo "vout_pump_v = $&vout_pump"
echo "t_dis_pump_us = $&t_dis_pump_us"
.endc
.end
