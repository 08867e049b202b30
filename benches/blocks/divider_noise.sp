* divider noise bench: noise at the tap fb under the comparator's load
* The kit's res_xhigh_po body is a behavioural resistor, which ngspice treats as
* a noiseless B source: .noise hears only the contact heads (147 ohm of each
* 100 kohm unit). vn_fb_kit_* give that figure as it stands.
* vn_fb_nv and vn_fb_uv are computed from 4kT Re(Zd), not simulated. Zd is the
* divider's own impedance at fb from an ac run, and the comparator's load
* shapes it by |1 - Icmp|^2 for a unit test current. The comparator's input is
* kept out of Re(Z) because it is active (negative near 10 MHz at ss).
* vout is taken as ac ground, since the pump output is a 20 pF node. Bands run
* from 1 Hz to 100 MHz. The tap's pole (12 to 21 kHz) lies far inside the
* comparator's band, and all of the divider's noise reaches the decision.
vvdd vdd 0 {vdd}
vvss vss 0 0
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen 0 {vdd}
vref ref_s 0 {vref}
rinn ref_s inn 10k noisy=0

vvout vout 0 dc 0 ac 1
xd vout fb vss jb_divider
* vsense reads the comparator's share of the test current
vsense fb fbc 0
xc vdd vss fbc inn cmp ibias cen jb_comparator
ccmp cmp 0 5f
cwfb fb vss 10f
* test current for Z at fb, driven only in the ac run
itest 0 fb dc 0 ac 0

* comparator on its lower branch, as before an up trip: VOUT at 6.45 V puts
* fb about 8 mV under VREF, out of the hysteresis band at every corner (at
* 6.5 V fb sits inside it, and at tt 1.98 V the solver took the upper branch)
.nodeset v(cmp)=0
.control
set num_threads=1

* true operating point: the sweep starts each point from the last one
dc vvout 0 6.45 0.05
let last = length(v(fb)) - 1
let idc = -i(vvout)[last]
set idc = $&idc
alter vvout dc = 6.45
op
let iop = -i(vvout)
let idiv_ua = iop*1e6
let rlow = v(fb)/iop
let rup = (v(vout) - v(fb))/iop
let rpar = rup*rlow/(rup + rlow)
let tk = @rinn[temp] + 273.15
let fourkt = 4*1.380649e-23*tk
set fourkt = $&fourkt
if abs(iop/$idc - 1) < 1e-3
else
  echo "error: false operating point, divider current $&idiv_ua uA"
  quit 1
end
if v(cmp) < 0.5*v(vdd)
else
  echo "error: comparator not on its lower branch"
  quit 1
end
echo "idiv_ua = $&idiv_ua"
let vn_fb_4ktr_nv = sqrt(fourkt*rpar)*1e9
echo "vn_fb_4ktr_nv = $&vn_fb_4ktr_nv"

* kit as it stands
noise v(fb) vvout dec 20 1 100meg 1
setplot noise1
let nk = length(onoise_spectrum)
let vn_fb_kit_nv = onoise_spectrum[20]*1e9
if nk = 161 and vecmin(onoise_spectrum) > 0 and mean(onoise_spectrum) > 0
else
  echo "error: noise analysis failed or gave a negative or nan density"
  quit 1
end
echo "vn_fb_kit_nv = $&vn_fb_kit_nv"
setplot noise2
let vn_fb_kit_uv = onoise_total*1e6
echo "vn_fb_kit_uv = $&vn_fb_kit_uv"

* thermal noise of the whole network from its impedance
alter @vvout[acmag] = 0
alter @itest[acmag] = 1
ac dec 20 1 100meg
let f = real(frequency)
let n = length(f)
let idiv = 1 - i(vsense)
let rzd = real(v(fb)/idiv)
let s2 = rzd*mag(idiv)^2
if n = 161 and vecmin(rzd) > 0
else
  echo "error: ac run failed or the divider's re(z) at fb not positive"
  quit 1
end
let tr = 0.5*(s2[0,n-2] + s2[1,n-1])*(f[1,n-1] - f[0,n-2])
let area = mean(tr)*length(tr)
let vn_fb_nv = sqrt($fourkt*s2[20])*1e9
let vn_fb_uv = sqrt($fourkt*area)*1e6
let fb_band_hz = area/s2[0]
echo "vn_fb_nv = $&vn_fb_nv"
echo "fb_band_hz = $&fb_band_hz"
if vn_fb_uv > 0
else
  echo "error: integrated noise at fb not computed"
  quit 1
end
echo "vn_fb_uv = $&vn_fb_uv"
.endc
.end
