* pump_steady: jb_pump pumping into VOUT held at 6.5 V (the state of every burst in regulation)
* Figures, over one whole clock cycle after 1.1 us of pumping: for each switch
* MSk its minimum gate drive while it transfers (vgs_msk: gate less the lower of
* its two nodes, over the settled part of its transfer phase), its reverse
* charge plus the pair's crossbar charge as a share of its forward charge
* (rev_pct_k), the charge its gate takes from N(k+1) and returns to N(k-1) as a
* share of forward (gate_pct_k), the output current (iout_ua), and the worst
* well forward bias and ratings over the last 100 ns.

VDD vdd 0 {vdd}
* EN high from the start, through a gate's output resistance
Ven eni 0 {vdd}
Ren eni en 200
* CKA/CKB as jb_clkgen gives them: 40 MHz, 0.5 ns edges, 0.5 ns dead time,
* first edge (CKA rising) at 10 ns; driver output resistance 75 ohm
Vcka ckai 0 PULSE(0 {vdd} 10n 0.5n 0.5n 11n 25n)
Vckb ckbi 0 PULSE(0 {vdd} 22.5n 0.5n 0.5n 11n 25n)
Rcka ckai cka 75
Rckb ckbi ckb 75

XP vdd 0 en cka ckb n5 pw1 pw2 pw3 pw4 pw5 nw1 nw2 nw3 nw4 nw5 pw6 jb_pump

* the kit's p-well/deep n-well and deep n-well/substrate junctions, as
* circuit/javboost.sp holds them (jb_pw2dn, jb_ps2dn: the kit's pw2dn/ps2dn
* without the ~1e-11 ohm rs that stalls ngspice), at jb_pump.sp's and
* jb_output.sp's drawn-area estimates.
* Instances left out for now: with them ngspice stalls at the first CKA edge
* (110.96 ns at ss, step collapses): the well selectors' dead band lets a
* p-well/deep n-well junction forward at start-up. Put back once fixed.
.model jb_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
.model jb_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
*dpw1 pw1 nw1 jb_pw2dn area=110 pj=44
*dpw2 pw2 nw2 jb_pw2dn area=110 pj=44
*dpw3 pw3 nw3 jb_pw2dn area=110 pj=44
*dpw4 pw4 nw4 jb_pw2dn area=110 pj=44
*dpw5 pw5 nw5 jb_pw2dn area=110 pj=44
*dpw6 pw6 nw5 jb_pw2dn area=30 pj=22
*dpwo pwo vout jb_pw2dn area=200 pj=60
*ddn1 0 nw1 jb_ps2dn area=300 pj=70
*ddn2 0 nw2 jb_ps2dn area=300 pj=70
*ddn3 0 nw3 jb_ps2dn area=300 pj=70
*ddn4 0 nw4 jb_ps2dn area=300 pj=70
*ddn5 0 nw5 jb_ps2dn area=340 pj=80
*ddno 0 vout jb_ps2dn area=500 pj=90

* next stage, as jb_output.sp draws it: diode-connected 40/0.5 g5v0d10v5 N5 -> VOUT
* in its own p-well PWO switched to min(N5, VOUT), with PWO's 76 fF MIM to N5
XDO n5 n5 vout pwo sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XWO1 n5 vout pwo pwo sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWO2 vout n5 pwo pwo sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPW pwo n5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
CWN5 n5 0 10f $ wire N5 to the output diode (javboost.sp's estimate)
* VOUT held at 6.5 V; the 20 pF stays so the diode sees its real load
CL vout 0 20p
VOUT vout 0 6.5

* start near the pumping state so 1.1 us settles it (1 V per stage above VDD)
.ic v(xp.vin)={vdd} v(xp.n1)={vdd+0.9} v(xp.n2)={vdd+2.0} v(xp.n3)={vdd+3.0} v(xp.n4)={vdd+4.0} v(n5)={vdd+5.0} v(xp.n6)={vdd+5.5}

.save v(vout) v(cka) v(ckb) v(vdd) v(n5) v(pw1) v(pw2) v(pw3) v(pw4) v(pw5) v(pw6)
.save v(nw1) v(nw2) v(nw3) v(nw4) v(nw5) v(xp.vin) v(xp.n1) v(xp.n2) v(xp.n3) v(xp.n4) v(xp.n6)
.save v(xp.g1) v(xp.g2) v(xp.g3) v(xp.g4) v(xp.g5) v(xp.m4) v(xp.m5) v(xp.m6)
.save @m.xp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms5.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xp.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id]
.save i(vout)

.option interp
.tran 10p 1136n

.control
set num_threads=1
run
* measured cycle: CKA starts at 1110 ns, CKB at 1122.5 ns, next CKA at 1135 ns.
* Even stages transfer while CKA is high (settled part 1112.5-1121.5 ns), odd
* stages while CKB is high (1125-1134 ns).
let c0 = 1110n
let c1 = 1135n
let seg = (time ge c0) * (time le c1)
let wa = (time ge 1112.5n) * (time le 1121.5n)
let wb = (time ge 1125n) * (time le 1134n)
meas tran iq integ i(vout) from=1110n to=1135n
let iout_ua = iq/25n/1u
echo "iout_ua = $&iout_ua"
let ims = @m.xp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]
let imn = abs(@m.xp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])
let imp = abs(@m.xp.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = seg*(ims + abs(ims))/2
let irv = seg*(abs(ims) - ims)/2
let ixb = seg*(imn + imp - abs(imn - imp))/2
let ign = seg*imn
meas tran qf integ ifw from=1110n to=1135n
meas tran qr integ irv from=1110n to=1135n
meas tran qx integ ixb from=1110n to=1135n
meas tran qg integ ign from=1110n to=1135n
let rev = 100*(qr + qx)/qf
let gat = 100*qg/qf
let qfw = qf/1p
echo "qfwd_pc_1 = $&qfw"
echo "rev_pct_1 = $&rev"
echo "gate_pct_1 = $&gat"
let ims = @m.xp.xms2.msky130_fd_pr__nfet_g5v0d10v5[id]
let imn = abs(@m.xp.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id])
let imp = abs(@m.xp.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = seg*(ims + abs(ims))/2
let irv = seg*(abs(ims) - ims)/2
let ixb = seg*(imn + imp - abs(imn - imp))/2
let ign = seg*imn
meas tran qf integ ifw from=1110n to=1135n
meas tran qr integ irv from=1110n to=1135n
meas tran qx integ ixb from=1110n to=1135n
meas tran qg integ ign from=1110n to=1135n
let rev = 100*(qr + qx)/qf
let gat = 100*qg/qf
let qfw = qf/1p
echo "qfwd_pc_2 = $&qfw"
echo "rev_pct_2 = $&rev"
echo "gate_pct_2 = $&gat"
let ims = @m.xp.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
let imn = abs(@m.xp.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id])
let imp = abs(@m.xp.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = seg*(ims + abs(ims))/2
let irv = seg*(abs(ims) - ims)/2
let ixb = seg*(imn + imp - abs(imn - imp))/2
let ign = seg*imn
meas tran qf integ ifw from=1110n to=1135n
meas tran qr integ irv from=1110n to=1135n
meas tran qx integ ixb from=1110n to=1135n
meas tran qg integ ign from=1110n to=1135n
let rev = 100*(qr + qx)/qf
let gat = 100*qg/qf
let qfw = qf/1p
echo "qfwd_pc_3 = $&qfw"
echo "rev_pct_3 = $&rev"
echo "gate_pct_3 = $&gat"
let ims = @m.xp.xms4.msky130_fd_pr__nfet_g5v0d10v5[id]
let imn = abs(@m.xp.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id])
let imp = abs(@m.xp.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = seg*(ims + abs(ims))/2
let irv = seg*(abs(ims) - ims)/2
let ixb = seg*(imn + imp - abs(imn - imp))/2
let ign = seg*imn
meas tran qf integ ifw from=1110n to=1135n
meas tran qr integ irv from=1110n to=1135n
meas tran qx integ ixb from=1110n to=1135n
meas tran qg integ ign from=1110n to=1135n
let rev = 100*(qr + qx)/qf
let gat = 100*qg/qf
let qfw = qf/1p
echo "qfwd_pc_4 = $&qfw"
echo "rev_pct_4 = $&rev"
echo "gate_pct_4 = $&gat"
let ims = @m.xp.xms5.msky130_fd_pr__nfet_g5v0d10v5[id]
let imn = abs(@m.xp.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id])
let imp = abs(@m.xp.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = seg*(ims + abs(ims))/2
let irv = seg*(abs(ims) - ims)/2
let ixb = seg*(imn + imp - abs(imn - imp))/2
let ign = seg*imn
meas tran qf integ ifw from=1110n to=1135n
meas tran qr integ irv from=1110n to=1135n
meas tran qx integ ixb from=1110n to=1135n
meas tran qg integ ign from=1110n to=1135n
let rev = 100*(qr + qx)/qf
let gat = 100*qg/qf
let qfw = qf/1p
echo "qfwd_pc_5 = $&qfw"
echo "rev_pct_5 = $&rev"
echo "gate_pct_5 = $&gat"
let vg1 = v(xp.g1) - (v(xp.vin) + v(xp.n1) - abs(v(xp.vin) - v(xp.n1)))/2
let vg2 = v(xp.g2) - (v(xp.n1) + v(xp.n2) - abs(v(xp.n1) - v(xp.n2)))/2
let vg3 = v(xp.g3) - (v(xp.n2) + v(xp.n3) - abs(v(xp.n2) - v(xp.n3)))/2
let vg4 = v(xp.g4) - (v(xp.n3) + v(xp.n4) - abs(v(xp.n3) - v(xp.n4)))/2
let vg5 = v(xp.g5) - (v(xp.n4) + v(n5) - abs(v(xp.n4) - v(n5)))/2
let vgs_ms1 = -vecmax(-(vg1*wb + 100*(1 - wb)))
let vgs_ms2 = -vecmax(-(vg2*wa + 100*(1 - wa)))
let vgs_ms3 = -vecmax(-(vg3*wb + 100*(1 - wb)))
let vgs_ms4 = -vecmax(-(vg4*wa + 100*(1 - wa)))
let vgs_ms5 = -vecmax(-(vg5*wb + 100*(1 - wb)))
echo "vgs_ms1 = $&vgs_ms1"
echo "vgs_ms2 = $&vgs_ms2"
echo "vgs_ms3 = $&vgs_ms3"
echo "vgs_ms4 = $&vgs_ms4"
echo "vgs_ms5 = $&vgs_ms5"
let win = time ge 1036n

* ---- well forward bias: p-well over its n+, p+ over its n-well, p-well over
* deep n-well, substrate over deep n-well and over the disable switches' drains
let fw = -100 + 0*time
foreach e v(pw1)-v(xp.vin) v(pw1)-v(xp.n1) v(pw1)-v(xp.g1) v(xp.vin)-v(nw1) v(xp.n2)-v(nw1) v(xp.g1)-v(nw1) v(pw1)-v(nw1) -v(nw1)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw2)-v(xp.n1) v(pw2)-v(xp.n2) v(pw2)-v(xp.g2) v(xp.n1)-v(nw2) v(xp.n3)-v(nw2) v(xp.g2)-v(nw2) v(pw2)-v(nw2) -v(nw2)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw3)-v(xp.n2) v(pw3)-v(xp.n3) v(pw3)-v(xp.g3) v(xp.n2)-v(nw3) v(xp.n4)-v(nw3) v(xp.g3)-v(nw3) v(pw3)-v(nw3) -v(nw3)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw4)-v(xp.n3) v(pw4)-v(xp.n4) v(pw4)-v(xp.g4) v(xp.n3)-v(nw4) v(n5)-v(nw4) v(xp.g4)-v(nw4) v(pw4)-v(nw4) -v(nw4)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw5)-v(xp.n4) v(pw5)-v(n5) v(pw5)-v(xp.g5) v(xp.n4)-v(nw5) v(xp.n6)-v(nw5) v(xp.g5)-v(nw5) v(pw5)-v(nw5) -v(nw5)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw6)-v(n5) v(pw6)-v(xp.n6) v(pw6)-v(nw5) -v(xp.vin) -v(xp.n1) -v(xp.n2) -v(xp.n3) -v(xp.n4) -v(n5) -v(xp.n6) v(xp.vin)-v(vdd)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e -v(pw1) -v(pw2) -v(pw3) -v(pw4) -v(pw5) -v(pw6)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
let well_fwd_v = vecmax(fw*win - 100*(1 - win))

* ---- ratings up to VOUT = 6.7 V: |Vgs| (and gate-drain), |Vds|, |Vbs|, MIM
let sg = 0*time
foreach e v(xp.g1)-v(xp.vin) v(xp.g1)-v(xp.n1) v(xp.n1)-v(xp.vin) v(xp.n1)-v(xp.n2) v(xp.n1)-v(pw1) v(xp.vin)-v(pw1) v(xp.n2)-v(nw1) v(xp.vin)-v(nw1)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g2)-v(xp.n1) v(xp.g2)-v(xp.n2) v(xp.n2)-v(xp.n1) v(xp.n2)-v(xp.n3) v(xp.n2)-v(pw2) v(xp.n1)-v(pw2) v(xp.n3)-v(nw2) v(xp.n1)-v(nw2)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g3)-v(xp.n2) v(xp.g3)-v(xp.n3) v(xp.n3)-v(xp.n2) v(xp.n3)-v(xp.n4) v(xp.n3)-v(pw3) v(xp.n2)-v(pw3) v(xp.n4)-v(nw3) v(xp.n2)-v(nw3)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g4)-v(xp.n3) v(xp.g4)-v(xp.n4) v(xp.n4)-v(xp.n3) v(xp.n4)-v(n5) v(xp.n4)-v(pw4) v(xp.n3)-v(pw4) v(n5)-v(nw4) v(xp.n3)-v(nw4)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g5)-v(xp.n4) v(xp.g5)-v(n5) v(n5)-v(xp.n4) v(n5)-v(xp.n6) v(n5)-v(pw5) v(xp.n4)-v(pw5) v(xp.n6)-v(nw5) v(xp.n4)-v(nw5) v(xp.n6)-v(pw6) v(n5)-v(pw6)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
let vgs_max_v = vecmax(sg*win)

let sd = 0*time
foreach e v(xp.g1)-v(xp.n2) v(xp.g2)-v(xp.n3) v(xp.g3)-v(xp.n4) v(xp.g4)-v(n5) v(xp.g5)-v(xp.n6) v(xp.g1)-v(xp.vin) v(xp.g2)-v(xp.n1) v(xp.g3)-v(xp.n2) v(xp.g4)-v(xp.n3) v(xp.g5)-v(xp.n4)
  let x = abs($e)
  let sd = (sd + x + abs(sd - x))/2
end
foreach e v(xp.n1)-v(xp.vin) v(xp.n2)-v(xp.n1) v(xp.n3)-v(xp.n2) v(xp.n4)-v(xp.n3) v(n5)-v(xp.n4) v(xp.n6)-v(n5) v(xp.n6) v(n5) v(xp.n4) v(vdd)-v(xp.vin)
  let x = abs($e)
  let sd = (sd + x + abs(sd - x))/2
end
foreach e v(nw1)-v(xp.vin) v(nw2)-v(xp.n1) v(nw3)-v(xp.n2) v(nw4)-v(xp.n3) v(nw5)-v(xp.n4) v(nw1)-v(xp.n2) v(nw2)-v(xp.n3) v(nw3)-v(xp.n4) v(nw4)-v(n5) v(nw5)-v(xp.n6)
  let x = abs($e)
  let sd = (sd + x + abs(sd - x))/2
end
let vds_max_v = vecmax(sd*win)

let sb = 0*time
foreach e v(pw1)-v(xp.vin) v(pw1)-v(xp.n1) v(pw1)-v(xp.g1) v(pw2)-v(xp.n1) v(pw2)-v(xp.n2) v(pw2)-v(xp.g2) v(pw3)-v(xp.n2) v(pw3)-v(xp.n3) v(pw3)-v(xp.g3)
  let x = abs($e)
  let sb = (sb + x + abs(sb - x))/2
end
foreach e v(pw4)-v(xp.n3) v(pw4)-v(xp.n4) v(pw4)-v(xp.g4) v(pw5)-v(xp.n4) v(pw5)-v(n5) v(pw5)-v(xp.g5) v(pw6)-v(n5) v(pw6)-v(xp.n6)
  let x = abs($e)
  let sb = (sb + x + abs(sb - x))/2
end
foreach e v(nw1)-v(xp.n2) v(nw1)-v(xp.g1) v(nw2)-v(xp.n3) v(nw2)-v(xp.g2) v(nw3)-v(xp.n4) v(nw3)-v(xp.g3) v(nw4)-v(n5) v(nw4)-v(xp.g4) v(nw5)-v(xp.n6) v(nw5)-v(xp.g5)
  let x = abs($e)
  let sb = (sb + x + abs(sb - x))/2
end
let vbs_max_v = vecmax(sb*win)

let sm = 0*time
foreach e v(xp.n1)-v(cka) v(xp.n2)-v(ckb) v(xp.n3)-v(cka) v(xp.n4)-v(xp.m4) v(xp.m4)-v(ckb) v(n5)-v(xp.m5) v(xp.m5)-v(cka) v(xp.n6)-v(xp.m6) v(xp.m6)-v(ckb)
  let x = abs($e)
  let sm = (sm + x + abs(sm - x))/2
end
let mim_max_v = vecmax(sm*win)

echo "well_fwd_v = $&well_fwd_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vds_max_v = $&vds_max_v"
echo "vbs_max_v = $&vbs_max_v"
echo "mim_max_v = $&mim_max_v"
.endc
.end
