javboost stress bench
.param iload=10u
.include $ROOT/circuit/javboost.sp
.include $ROOT/benches/fixture.inc
* EN high from 100 ns, low from 2 us to 3 us after the first crossing, so
* that a disable from regulation is followed by a quick restart
ben ENR 0 v = (time > 100n && (v(TM) < 2 || v(TM) > 3)) ? {vdd} : 0
* the terminals of every rated device and junction diode, no more
.save v(tm) v(en) v(vdd) v(vout) v(xdut.cka) v(xdut.ckb) v(xdut.dis) v(xdut.fb) v(xdut.n5) v(xdut.nw1)
.save v(xdut.nw2) v(xdut.nw3) v(xdut.nw4) v(xdut.nw5) v(xdut.pw1) v(xdut.pw2) v(xdut.pw3)
.save v(xdut.pw4) v(xdut.pw5) v(xdut.pw6) v(xdut.pwo) v(xdut.xclk.ad) v(xdut.xclk.bd)
.save v(xdut.xdiv.mid) v(xdut.xout.disb) v(xdut.xout.disg) v(xdut.xout.pu1) v(xdut.xout.pu2)
.save v(xdut.xout.pu3) v(xdut.xout.pu4) v(xdut.xout.pu5) v(xdut.xout.pu6) v(xdut.xout.pu7)
.save v(xdut.xout.pu8) v(xdut.xout.pu9) v(xdut.xout.pu10) v(xdut.xout.pu11) v(xdut.xpump.enb)
.save v(xdut.xpump.g1) v(xdut.xpump.g2) v(xdut.xpump.g3) v(xdut.xpump.g4) v(xdut.xpump.g5)
.save v(xdut.xpump.m4) v(xdut.xpump.m5) v(xdut.xpump.m6) v(xdut.xpump.n1) v(xdut.xpump.n2)
.save v(xdut.xpump.n3) v(xdut.xpump.n4) v(xdut.xpump.n6) v(xdut.xpump.vin)
.control
set num_threads=1
set filetype=binary
stop when v(tm) > 5
tran 100p 8.1u
write stress.raw
.endc
.end
