* comparator offset bench: trip points of a slow ramp both ways, one mismatch sample a run
* INN = VREF through 10 kohm, INP through 10 kohm (as in comparator.sp). INP
* rests 25 mV below VREF for 1 us, so CMP starts from a defined 0, then ramps
* to 25 mV above and back at 5 mV/us. The 15 ns delay moves each trip by
* 0.08 mV in the ramp's direction: it widens the hysteresis and cancels in
* the offset.
vvdd vdd 0 {vdd}
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen_s 0 {vdd}
rcen cen_s cen 1k
vref ref_s 0 {vref}
rinn ref_s inn 10k
vinp inp_s 0 pwl(0 {vref-0.025} 1u {vref-0.025} 11u {vref+0.025} 21u {vref-0.025})
rinp inp_s inp 10k
xc vdd 0 inp inn cmp ibias cen jb_comparator
ccmp cmp 0 5f
.save v(inp) v(inn) v(cmp) v(vdd)
.control
set num_threads=1
option reltol=1e-4
tran 10n 21u
let half = 0.5*v(vdd)[0]
meas tran up find v(inp) when v(cmp)=half rise=1
meas tran down find v(inp) when v(cmp)=half fall=1
meas tran vinn find v(inn) at=1u
let trip_up_mv = (up - vinn)*1000
let trip_dn_mv = (down - vinn)*1000
let offset_mv = (trip_up_mv + trip_dn_mv)/2
let hyst_half_mv = (trip_up_mv - trip_dn_mv)/2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "offset_mv = $&offset_mv"
echo "hyst_half_mv = $&hyst_half_mv"
.endc
.end
