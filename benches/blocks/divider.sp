* divider block bench: DC ratio, current, ramp lag and flatness to 40 MHz
* VOUT driven through 100 ohm (vvout + vofs in series: vvout carries the
* ramp, vofs the DC level for the sweep and the AC operating point).
* FB loaded by the real comparator (jb_comparator, enabled, INN = VREF
* through 10 kohm), so its input capacitance is counted.
* 1) DC sweep of VOUT 0 -> 6.5 V in 50 mV steps (each point starts from the
*    last: no false res_xhigh_po operating point): ratio_dc = 6.5/FB,
*    idiv_ua = divider current at 6.5 V.
* 2) OP at VOUT = 6.5 V (idiv_op_ua printed to show that the OP is the true
*    one) and AC: ratio_flat_pct = 100*(|FB/VOUT|(40 MHz)/|FB/VOUT|(1 kHz)-1).
* 3) Transient from 0 V: 5 V/us ramp 0 -> 6.5 V from 0.1 us (1.3 us):
*    lag_ns = t(FB = 1.2 V) - t(VOUT = 1.2 V * ratio_dc), the time by which
*    the tap lags VOUT/ratio where the comparator trips; fb_err_mv = the same
*    lag as an FB error (lag * 5 V/us / ratio_dc).
vvdd vdd 0 {vdd}
vvss vss 0 0
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen 0 {vdd}
vref ref_s 0 {vref}
rinn ref_s inn 10k
vofs vs 0 dc 0 ac 1
vvout vr vs pwl(0 0 0.1u 0 1.4u 6.5 3u 6.5)
rsrc vr vout 100
xd vout fb vss jb_divider
xc vdd vss fb inn cmp ibias cen jb_comparator
ccmp cmp 0 5f
.save v(vout) v(fb) i(vofs)
.control
set num_threads=1
dc vofs 0 6.5 0.05
let nlast = length(v(fb)) - 1
let fbdc = v(fb)[nlast]
let ratio_dc = v(vout)[nlast]/fbdc
let idiv_ua = -i(vofs)[nlast]*1e6
echo "ratio_dc = $&ratio_dc"
set rdc = $&ratio_dc
echo "idiv_ua = $&idiv_ua"
alter vofs dc = 6.5
op
let idiv_op_ua = -i(vofs)*1e6
echo "idiv_op_ua = $&idiv_op_ua"
ac dec 20 1k 100meg
let hr = mag(v(fb))/mag(v(vout))
meas ac hlo find hr at=1k
meas ac hhi find hr at=40meg
let ratio_flat_pct = 100*(hhi/hlo - 1)
echo "ratio_flat_pct = $&ratio_flat_pct"
alter vofs dc = 0
tran 1n 3u
let vtrip = 1.2*$rdc
meas tran tfb when v(fb)=1.2 rise=1
meas tran tvo when v(vout)=vtrip rise=1
let lag_ns = (tfb - tvo)*1e9
let fb_err_mv = lag_ns*1e-9*5e6/$rdc*1e3
echo "lag_ns = $&lag_ns"
echo "fb_err_mv = $&fb_err_mv"
.endc
.end
