* pump_ramp: jb_pump from 0 V, EN rising at 100 ns, clocked by jb_clkgen, into jb_output, 20 pF and 11 uA
.include $ROOT/benches/blocks/pump_fixture.inc

.save v(vout) v(vdd) v(cka) v(ckb) v(n5) v(pwo)
.save v(pw1) v(pw2) v(pw3) v(pw4) v(pw5) v(pw6) v(nw1) v(nw2) v(nw3) v(nw4) v(nw5)
.save v(xp.vin) v(xp.n1) v(xp.n2) v(xp.n3) v(xp.n4) v(xp.n6) v(xp.m4) v(xp.m5) v(xp.m6)
.save v(xp.g1) v(xp.g2) v(xp.g3) v(xp.g4) v(xp.g5)
.save @m.xp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.xms5.msky130_fd_pr__nfet_g5v0d10v5[id]
.option interp
.tran 20p 3.1u

.control
set num_threads=1
run
write pump_ramp.raw

* crossing, and the end of the rating window at VOUT = 6.7 V, the top of
* regulation, since this bench has no loop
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

* per switch over the last four cycles, forward and reverse charge and the
* smallest gate drive over its lower node in the second half of its
* transfer phase. the kit model's id is unsigned, so the direction is taken
* from which node is higher.
let last = (time ge 2.9u) * (time lt 3.0u)
let ph = (time - 110n)/25n - floor((time - 110n)/25n)
let hia = last * (v(cka) gt 0.9*v(vdd)) * (ph gt 0.24) * (ph lt 0.48)
let hib = last * (v(ckb) gt 0.9*v(vdd)) * (ph gt 0.74) * (ph lt 0.98)
let id1 = @m.xp.xms1.msky130_fd_pr__nfet_g5v0d10v5[id]
let qf1 = mean(last*id1*(v(xp.vin) gt v(xp.n1)))
let qr1 = mean(last*id1*(v(xp.n1) gt v(xp.vin)))
let rev_pct_1 = 100*qr1/(qf1 + 1e-30)
let vg1 = v(xp.g1) - (v(xp.vin) + v(xp.n1) - abs(v(xp.vin) - v(xp.n1)))/2
let vgs_ms1 = vecmin(vg1*hib + 99*(1 - hib))
let id2 = @m.xp.xms2.msky130_fd_pr__nfet_g5v0d10v5[id]
let qf2 = mean(last*id2*(v(xp.n1) gt v(xp.n2)))
let qr2 = mean(last*id2*(v(xp.n2) gt v(xp.n1)))
let rev_pct_2 = 100*qr2/(qf2 + 1e-30)
let vg2 = v(xp.g2) - (v(xp.n1) + v(xp.n2) - abs(v(xp.n1) - v(xp.n2)))/2
let vgs_ms2 = vecmin(vg2*hia + 99*(1 - hia))
let id3 = @m.xp.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
let qf3 = mean(last*id3*(v(xp.n2) gt v(xp.n3)))
let qr3 = mean(last*id3*(v(xp.n3) gt v(xp.n2)))
let rev_pct_3 = 100*qr3/(qf3 + 1e-30)
let vg3 = v(xp.g3) - (v(xp.n2) + v(xp.n3) - abs(v(xp.n2) - v(xp.n3)))/2
let vgs_ms3 = vecmin(vg3*hib + 99*(1 - hib))
let id4 = @m.xp.xms4.msky130_fd_pr__nfet_g5v0d10v5[id]
let qf4 = mean(last*id4*(v(xp.n3) gt v(xp.n4)))
let qr4 = mean(last*id4*(v(xp.n4) gt v(xp.n3)))
let rev_pct_4 = 100*qr4/(qf4 + 1e-30)
let vg4 = v(xp.g4) - (v(xp.n3) + v(xp.n4) - abs(v(xp.n3) - v(xp.n4)))/2
let vgs_ms4 = vecmin(vg4*hia + 99*(1 - hia))
let id5 = @m.xp.xms5.msky130_fd_pr__nfet_g5v0d10v5[id]
let qf5 = mean(last*id5*(v(xp.n4) gt v(n5)))
let qr5 = mean(last*id5*(v(n5) gt v(xp.n4)))
let rev_pct_5 = 100*qr5/(qf5 + 1e-30)
let vg5 = v(xp.g5) - (v(xp.n4) + v(n5) - abs(v(xp.n4) - v(n5)))/2
let vgs_ms5 = vecmin(vg5*hib + 99*(1 - hib))

* worst forward bias of any well or diffusion junction
let fw = -100 + 0*time
foreach e v(pw1)-v(xp.vin) v(pw1)-v(xp.n1) v(pw1)-v(xp.g1) v(xp.vin)-v(nw1) v(xp.n2)-v(nw1) v(xp.g1)-v(nw1) v(pw1)-v(nw1) -v(nw1) -v(pw1)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw2)-v(xp.n1) v(pw2)-v(xp.n2) v(pw2)-v(xp.g2) v(xp.n1)-v(nw2) v(xp.n3)-v(nw2) v(xp.g2)-v(nw2) v(pw2)-v(nw2) -v(nw2) -v(pw2)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw3)-v(xp.n2) v(pw3)-v(xp.n3) v(pw3)-v(xp.g3) v(xp.n2)-v(nw3) v(xp.n4)-v(nw3) v(xp.g3)-v(nw3) v(pw3)-v(nw3) -v(nw3) -v(pw3)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw4)-v(xp.n3) v(pw4)-v(xp.n4) v(pw4)-v(xp.g4) v(xp.n3)-v(nw4) v(n5)-v(nw4) v(xp.g4)-v(nw4) v(pw4)-v(nw4) -v(nw4) -v(pw4)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw5)-v(xp.n4) v(pw5)-v(n5) v(pw5)-v(xp.g5) v(xp.n4)-v(nw5) v(xp.n6)-v(nw5) v(xp.g5)-v(nw5) v(pw5)-v(nw5) -v(nw5) -v(pw5)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pw6)-v(n5) v(pw6)-v(xp.n6) v(pw6)-v(nw5) -v(pw6) -v(xp.vin) -v(xp.n1) -v(xp.n2) -v(xp.n3) -v(xp.n4) -v(n5) -v(xp.n6) v(xp.vin)-v(vdd)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
foreach e v(pwo)-v(n5) v(pwo)-v(vout) -v(vout) -v(pwo)
  let x = $e
  let fw = (fw + x + abs(fw - x))/2
end
let well_fwd_v = vecmax(fw)
* the same from 400 ns, past the start-up edges, and in the last 300 ns
let well_fwd_run_v = vecmax(fw*(time ge 400n) - 100*(time lt 400n))
let well_fwd_late_v = vecmax(fw*(time ge 2.8u) - 100*(time lt 2.8u))

* ratings up to VOUT = 6.7 V, |vgs| and |vgd|, then |vds|, |vbs|, mim
let sg = 0*time
foreach e v(xp.g1)-v(xp.vin) v(xp.g1)-v(xp.n1) v(xp.g1)-v(xp.n2) v(xp.n1)-v(xp.vin) v(xp.n2)-v(xp.n1)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g2)-v(xp.n1) v(xp.g2)-v(xp.n2) v(xp.g2)-v(xp.n3) v(xp.n2)-v(xp.n1) v(xp.n3)-v(xp.n2)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g3)-v(xp.n2) v(xp.g3)-v(xp.n3) v(xp.g3)-v(xp.n4) v(xp.n3)-v(xp.n2) v(xp.n4)-v(xp.n3)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g4)-v(xp.n3) v(xp.g4)-v(xp.n4) v(xp.g4)-v(n5) v(xp.n4)-v(xp.n3) v(n5)-v(xp.n4)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.g5)-v(xp.n4) v(xp.g5)-v(n5) v(xp.g5)-v(xp.n6) v(n5)-v(xp.n4) v(xp.n6)-v(n5)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
let vgs_max_v = vecmax(sg*win)
let sg = 0*time
foreach e v(xp.n1)-v(xp.vin) v(xp.g1)-v(xp.vin) v(xp.g1)-v(xp.n2) v(nw1)-v(xp.vin) v(nw1)-v(xp.n2)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.n2)-v(xp.n1) v(xp.g2)-v(xp.n1) v(xp.g2)-v(xp.n3) v(nw2)-v(xp.n1) v(nw2)-v(xp.n3)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.n3)-v(xp.n2) v(xp.g3)-v(xp.n2) v(xp.g3)-v(xp.n4) v(nw3)-v(xp.n2) v(nw3)-v(xp.n4)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.n4)-v(xp.n3) v(xp.g4)-v(xp.n3) v(xp.g4)-v(n5) v(nw4)-v(xp.n3) v(nw4)-v(n5)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(n5)-v(xp.n4) v(xp.g5)-v(xp.n4) v(xp.g5)-v(xp.n6) v(nw5)-v(xp.n4) v(nw5)-v(xp.n6)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(xp.n6)-v(n5) v(xp.n6) v(n5) v(xp.n4) v(vdd)-v(xp.vin) v(n5)-v(vout)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
let vds_max_v = vecmax(sg*win)
let sg = 0*time
foreach e v(pw1)-v(xp.vin) v(pw1)-v(xp.n1) v(pw1)-v(xp.g1) v(nw1)-v(xp.n2) v(nw1)-v(xp.g1) v(nw1)-v(xp.n1)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(pw2)-v(xp.n1) v(pw2)-v(xp.n2) v(pw2)-v(xp.g2) v(nw2)-v(xp.n3) v(nw2)-v(xp.g2) v(nw2)-v(xp.n2)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(pw3)-v(xp.n2) v(pw3)-v(xp.n3) v(pw3)-v(xp.g3) v(nw3)-v(xp.n4) v(nw3)-v(xp.g3) v(nw3)-v(xp.n3)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(pw4)-v(xp.n3) v(pw4)-v(xp.n4) v(pw4)-v(xp.g4) v(nw4)-v(n5) v(nw4)-v(xp.g4) v(nw4)-v(xp.n4)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(pw5)-v(xp.n4) v(pw5)-v(n5) v(pw5)-v(xp.g5) v(nw5)-v(xp.n6) v(nw5)-v(xp.g5) v(nw5)-v(n5)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
foreach e v(pw6)-v(n5) v(pw6)-v(xp.n6) v(pwo)-v(n5) v(pwo)-v(vout)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
let vbs_max_v = vecmax(sg*win)
let sg = 0*time
foreach e v(xp.n1)-v(cka) v(xp.n2)-v(ckb) v(xp.n3)-v(cka) v(xp.n4)-v(xp.m4) v(xp.m4)-v(ckb) v(n5)-v(xp.m5) v(xp.m5)-v(cka) v(xp.n6)-v(xp.m6) v(xp.m6)-v(ckb)
  let x = abs($e)
  let sg = (sg + x + abs(sg - x))/2
end
let mim_max_v = vecmax(sg*win)
echo "t_cross_us = $&t_cross_us"
echo "vout_final = $&vout_final"
echo "vgs_ms1 = $&vgs_ms1"
echo "vgs_ms2 = $&vgs_ms2"
echo "vgs_ms3 = $&vgs_ms3"
echo "vgs_ms4 = $&vgs_ms4"
echo "vgs_ms5 = $&vgs_ms5"
echo "rev_pct_1 = $&rev_pct_1"
echo "rev_pct_2 = $&rev_pct_2"
echo "rev_pct_3 = $&rev_pct_3"
echo "rev_pct_4 = $&rev_pct_4"
echo "rev_pct_5 = $&rev_pct_5"
echo "well_fwd_v = $&well_fwd_v"
echo "well_fwd_run_v = $&well_fwd_run_v"
echo "well_fwd_late_v = $&well_fwd_late_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vds_max_v = $&vds_max_v"
echo "vbs_max_v = $&vbs_max_v"
echo "mim_max_v = $&mim_max_v"
.endc
.end
