* the bench's buffers and bias have supplies of their own, so that vdd
* carries the ip's current alone
vdd   VDD  0 {vdd}
vbuf  VBUF 0 {vdd}
vbias VBS  0 {vdd}
.include $ROOT/build/logic/bench_cells.spice

* clock, 40 MHz
vclks CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xbclk CLKS 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_2

* enable from the deck's ENR, rc for a real edge
rens  ENR ENS 1k
cens  ENS 0 0.2p
xben  ENS 0 0 VBUF VBUF EN sky130_fd_sc_hd__buf_2

* reference and bias
vrefs VREFS 0 {vref}
rref  VREFS VREF 10k
ibs   VBS IBIAS {ibias}

* load, with a sink of the deck's iload that follows VOUT down to 0 V
* without forcing it negative
cload VOUT 0 20p
vsink VOUT SNK 0
bsink SNK 0 i = {iload} * tanh(v(SNK) / 0.1)

xdut VDD 0 CLK EN VREF IBIAS VOUT javboost

* the kit's res_xhigh_po body admits a false operating point near 1e14 V at a
* series-MIM midpoint (ss 125 C, load20). every node starts at 0 V with EN
* low, so a 0 V nodeset only guides the solver to the true point.
.nodeset v(xdut.xpump.m4)=0 v(xdut.xpump.m5)=0 v(xdut.xpump.m6)=0 v(xdut.xdiv.mid)=0 v(xdut.fb)=0
* at ff the solver's first, direct newton attempt at the operating point
* sends a node inside a drawn midpoint hold to ~1e85 V, where the kit's
* res_xhigh_po expression overflows ("out of range for ^"); gmin stepping
* alone, as ngspice falls back to, finds the same point (every node equal)
.option noopiter

* bench timer: FLAG latches when VOUT first reaches 6.3 V, then TM counts
* microseconds at 1 V/us. decks time EN and the end of the run from it,
* because the crossing time is not known before the run.
bflag 0 FLAG i = (v(VOUT) > 6.3 && v(FLAG) < 1) ? 1m : 0
cflag FLAG 0 1p
rflag FLAG 0 1g
btm   0 TM i = v(FLAG) > 0.5 ? 1u : 0
ctm   TM 0 1p
rtm   TM 0 1t
