* divider: jb_divider dc ratio, current, ramp lag and flatness to 40 MHz
vvdd vdd 0 {vdd}
vvss vss 0 0
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen 0 {vdd}
vref ref_s 0 {vref}
rinn ref_s inn 10k

* vout through 100 ohm. vofs sets the dc level and the ac drive, vvout adds
* a 5 V/us ramp from 0.1 us.
vofs vs 0 dc 0 ac 1
vvout vr vs pwl(0 0 0.1u 0 1.4u 6.5 3u 6.5)
rsrc vr vout 100

xd vout fb vss jb_divider
* the real comparator loads fb, so its input capacitance counts
xc vdd vss fb inn cmp ibias cen jb_comparator
ccmp cmp 0 5f

.save v(vout) v(fb) i(vofs)
.control
set num_threads=1

* dc ratio and current at 6.5 V. the sweep starts every point from the last
* one, so the res_xhigh_po string cannot settle on a false operating point.
dc vofs 0 6.5 0.05
let nlast = length(v(fb)) - 1
let fbdc = v(fb)[nlast]
let ratio_dc = v(vout)[nlast]/fbdc
let idiv_ua = -i(vofs)[nlast]*1e6
echo "ratio_dc = $&ratio_dc"
set rdc = $&ratio_dc
echo "idiv_ua = $&idiv_ua"

* flatness, 40 MHz against 1 kHz. idiv_op_ua shows that the op is the true one.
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

* lag of the tap behind vout / ratio_dc where the comparator trips, and the
* same lag as an fb error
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
