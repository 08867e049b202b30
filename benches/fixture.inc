* javboost bench fixture, included by every whole-IP deck (architecture.md,
* "Benches and figures"). The deck sets .param iload and drives node ENR (the
* enable stimulus); everything here is the bench, not the IP.
*
* Supplies: the IP's own VDD (its current is the supply figure); the bench's
* clock and enable buffers and the bias source on supplies of their own at the
* corner's voltage (review R7).
vdd   VDD  0 {vdd}
vbuf  VBUF 0 {vdd}
vbias VBS  0 {vdd}
.include $ROOT/build/logic/bench_cells.spice
* CLK: 40 MHz, 50 %, from a pulse source through a kit buffer
vclks CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xbclk CLKS 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_2
* EN: the deck's stimulus ENR, through 1 kohm / 0.2 pF (real edge), then a kit buffer
rens  ENR ENS 1k
cens  ENS 0 0.2p
xben  ENS 0 0 VBUF VBUF EN sky130_fd_sc_hd__buf_2
* VREF through 10 kohm; IBIAS: 2 uA pushed into the IP's NMOS diode
vrefs VREFS 0 {vref}
rref  VREFS VREF 10k
ibs   VBS IBIAS {ibias}
* load: 20 pF and a sink of iload that follows VOUT to 0 V without forcing it
* negative (full current above ~0.3 V; tanh: smooth, and zero at 0 V)
cload VOUT 0 20p
vsink VOUT SNK 0
bsink SNK 0 i = {iload} * tanh(v(SNK) / 0.1)
* the device under test
xdut VDD 0 CLK EN VREF IBIAS VOUT javboost
* operating-point guide for the nodes held only by res_xhigh_po: the kit's
* voltage-dependent resistor body admits a false solution of ~1e14 V at a
* series-MIM midpoint (seen at ss 125 C, load20 deck); every node starts from
* 0 V with EN low, so the guide is 0 V (a nodeset, not a forced value)
.nodeset v(xdut.xpump.m4)=0 v(xdut.xpump.m5)=0 v(xdut.xpump.m6)=0 v(xdut.xdiv.mid)=0 v(xdut.fb)=0
* bench timer: FLAG latches when VOUT first reaches 6.3 V; TM then counts
* microseconds since that crossing (1 V/us). Decks time EN and the end of the
* run from it, since the crossing time is not known before the run.
bflag 0 FLAG i = (v(VOUT) > 6.3 && v(FLAG) < 1) ? 1m : 0
cflag FLAG 0 1p
rflag FLAG 0 1g
btm   0 TM i = v(FLAG) > 0.5 ? 1u : 0
ctm   TM 0 1p
rtm   TM 0 1t
