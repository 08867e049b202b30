* pump_ramp: jb_pump from 0 V, EN rising at 100 ns, into the output diode, 20 pF and 11 uA
* Figures: t_cross_us (VOUT first at 6.3 V, from EN), vout_final (at 3.1 us, no
* regulation in this bench), well_fwd_v (worst forward bias of any well or
* diffusion junction of the core, whole run), and the worst |Vgs|, |Vds|, |Vbs|
* of the 5 V devices and the worst MIM voltage up to VOUT = 6.7 V (the top of
* the regulation window: past it this bench, having no regulation loop, is no
* longer a mode the IP runs in).

VDD vdd 0 {vdd}
* EN from the logic through a gate's output resistance
Ven eni 0 PWL(0 0 100n 0 100.5n {vdd})
Ren eni en 200
* CKA/CKB as jb_clkgen gives them: 40 MHz, 0.5 ns edges, 0.5 ns dead time,
* both held at 0 while EN is low; first edge (CKA rising) 10 ns after EN,
* through jb_ctrl's gate and jb_clkgen; driver output resistance 75 ohm
Vcka ckai 0 PULSE(0 {vdd} 110n 0.5n 0.5n 11n 25n)
Vckb ckbi 0 PULSE(0 {vdd} 122.5n 0.5n 0.5n 11n 25n)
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
* load: 20 pF and 10 uA + the 1 uA divider, a sink that follows VOUT to 0 V
CL vout 0 20p
BL vout 0 I = 11u*tanh(max(v(vout),0)/0.1)

.save v(vout) v(cka) v(ckb) v(vdd) v(n5) v(pw1) v(pw2) v(pw3) v(pw4) v(pw5) v(pw6)
.save v(nw1) v(nw2) v(nw3) v(nw4) v(nw5) v(xp.vin) v(xp.n1) v(xp.n2) v(xp.n3) v(xp.n4) v(xp.n6)
.save v(xp.g1) v(xp.g2) v(xp.g3) v(xp.g4) v(xp.g5) v(xp.m4) v(xp.m5) v(xp.m6)
.option interp
.tran 20p 3.1u

.control
set num_threads=1
run
meas tran tx when v(vout)=6.3 rise=1
if tx > 0
  let t_cross_us = (tx - 100n)/1u
else
  let t_cross_us = 99
end
meas tran vout_final find v(vout) at=3.1u
meas tran tw when v(vout)=6.7 rise=1
if tw > 0
  let tend = tw
else
  let tend = 3.1u
end
let win = time le tend
let nb = 1 - win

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
let well_fwd_v = vecmax(fw)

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

echo "t_cross_us = $&t_cross_us"
echo "vout_final = $&vout_final"
echo "well_fwd_v = $&well_fwd_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vds_max_v = $&vds_max_v"
echo "vbs_max_v = $&vbs_max_v"
echo "mim_max_v = $&mim_max_v"
.endc
.end
