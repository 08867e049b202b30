* comparator noise bench: input-referred noise just below the up trip, from .noise
* The trip is a fold of the hysteresis loop with no stable operating point, so
* the noise is taken at the nearest stable one. A dc loop moves INP until OUTA
* sits at 1.0 V, about 1 mV below the trip. That is above the fold (0.81 to
* 0.86 V) and the upper branch (at most 0.82 V) at every corner, which keeps
* the operating point unique. The loop runs through 1e9 H and is open from 1 Hz.
* OUTA is the decision node: its crossing of the output inverter's threshold
* sets CMP.
* ngspice has no periodic noise analysis, and this is a small-signal estimate.
* vn_in_uv is the output noise from 1 Hz to 10 GHz over the low-frequency gain,
* so the comparator's own response sets the band. band_hz is that response's
* noise bandwidth, the integral of |H/H0|^2. fc_hz is where the flicker
* density equals the white floor (vn_in_white_nv, the lowest density).
* Both 10 kohm source resistors are noiseless: the reference's and the
* divider's noise are not the comparator's.
vvdd vdd 0 {vdd}
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen_s 0 {vdd}
rcen cen_s cen 1k
vref ref_s 0 {vref}
rinn ref_s inn 10k noisy=0

* dc loop on INP; vsig is the noise input
vouta outa_set 0 1.0
efb inp_dc 0 vol='v(inn) + v(xc.outa) - v(outa_set)'
lfb inp_dc inp_b 1e9
cfb inp_b 0 1
vsig inp_s inp_b dc 0 ac 1
rinp inp_s inp 10k noisy=0

xc vdd 0 inp inn cmp ibias cen jb_comparator
ccmp cmp 0 5f

.nodeset v(cmp)=0
.control
set num_threads=1

* operating point
op
let outa_v = v(xc.outa)
let inp_mv = (v(inp) - v(inn))*1000
if abs(outa_v - 1.0) < 0.02 and v(cmp) < 0.1*v(vdd) and abs(inp_mv) < 10
else
  echo "error: comparator not held on its lower branch below the trip"
  quit 1
end
echo "outa_v = $&outa_v"
echo "inp_mv = $&inp_mv"

noise v(xc.outa) vsig dec 20 1 10g 1

* spectra
setplot noise1
let f = frequency
let n = length(f)
if n = 201 and vecmin(onoise_spectrum) > 0 and mean(onoise_spectrum) > 0 and mean(inoise_spectrum) > 0
else
  echo "error: noise analysis failed or gave a negative or nan density"
  quit 1
end
let h = onoise_spectrum/inoise_spectrum
let h0 = h[0]
let gain_dc = h0
echo "gain_dc = $&gain_dc"
let vn_in_10hz_nv = inoise_spectrum[20]*1e9
let vn_in_1khz_nv = inoise_spectrum[60]*1e9
let white = vecmin(inoise_spectrum)
let vn_in_white_nv = white*1e9
echo "vn_in_10hz_nv = $&vn_in_10hz_nv"
echo "vn_in_1khz_nv = $&vn_in_1khz_nv"
echo "vn_in_white_nv = $&vn_in_white_nv"

* flicker corner, interpolated on the log grid
let excess = inoise_spectrum*inoise_spectrum/(white*white) - 2
let i = 0
let fc_hz = 0
while i < n - 1
  if excess[i] > 0 and excess[i+1] <= 0
    let fc_hz = f[i]*(f[i+1]/f[i])^(excess[i]/(excess[i] - excess[i+1]))
    break
  end
  let i = i + 1
end
if fc_hz > 0
else
  echo "error: no flicker corner in the band"
  quit 1
end
echo "fc_hz = $&fc_hz"

* noise bandwidth and rms, trapezoids on the grid
let hh = h*h/(h0*h0)
let on2 = onoise_spectrum*onoise_spectrum
let df = f[1,n-1] - f[0,n-2]
let band_hz = mean(0.5*(hh[0,n-2] + hh[1,n-1])*df)*(n - 1)
let vn_in_uv = sqrt(mean(0.5*(on2[0,n-2] + on2[1,n-1])*df)*(n - 1))/h0*1e6
if band_hz > 0 and vn_in_uv > 0
else
  echo "error: band or rms not computed"
  quit 1
end
echo "band_hz = $&band_hz"
echo "vn_in_uv = $&vn_in_uv"

* the fully-on switches must add noise, not take it away
setplot noise2
let sw_bias = onoise_total.m.xc.xmen1.msky130_fd_pr__nfet_01v8
let sw_hyst = onoise_total.m.xc.xmsw2.msky130_fd_pr__nfet_01v8
if sw_bias > 0 and sw_hyst > 0
else
  echo "error: an enable or steering switch reads negative or nan noise"
  quit 1
end
.endc
.end
