* comparator block bench: trip points, hysteresis, delay at 10 mV overdrive, supply current
* INN: VREF 1.2 V through 10 kohm (as at the top level). INP: from a PWL
* source through 10 kohm (the divider tap's resistance at 40 MHz is far
* lower, so this is the slower case). CMP loaded with 5 fF: estimate of one
* sky130_fd_sc_hd__dlclkp GATE input plus wire (plain C).
* Run 1 (triangle): INP 1.18 V -> 1.22 V in 20 us -> 1.18 V in 20 us
*   (2 mV/us: a 15 ns delay moves a trip by 0.03 mV).
*   trip_up_mv / trip_dn_mv = v(inp) - 1.2 V when CMP crosses VDD/2.
* Run 2 (steps, levels from run 1): INP held at 1.2 V - 20 mV for 2 us, then a
*   1 ns step to 1.2 V + trip_up + 10 mV (delay_rise_ns); at 3 us back to
*   1.2 V + 20 mV, at 4 us a 1 ns step to 1.2 V + trip_dn - 10 mV
*   (delay_fall_ns). Delay: from the source step's midpoint to CMP at VDD/2.
* icc_ua: mean VDD current in run 1 from 0.5 to 1.5 us (INP low, enabled).
vvdd vdd 0 {vdd}
vvss vss 0 0
* bias: 2 uA pushed into IBIAS from a supply of its own
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen_s 0 {vdd}
rcen cen_s cen 1k
vref ref_s 0 {vref}
rinn ref_s inn 10k
vinp inp_s 0 pwl(0 1.18 1u 1.18 21u 1.22 41u 1.18)
rinp inp_s inp 10k
xc vdd vss inp inn cmp ibias cen jb_comparator
ccmp cmp 0 5f
.save v(inp) v(cmp) v(inp_s) v(vdd) i(vvdd)
.control
set num_threads=1
option reltol=1e-4
tran 10n 41u
let half = 0.5*v(vdd)[0]
meas tran tu find v(inp) when v(cmp)=half rise=1
meas tran td find v(inp) when v(cmp)=half fall=1
meas tran iccm avg i(vvdd) from=0.5u to=1.5u
let trip_up_mv = (tu - 1.2)*1000
let trip_dn_mv = (td - 1.2)*1000
let hyst_mv = trip_up_mv - trip_dn_mv
let icc_ua = -iccm*1e6
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "hyst_mv = $&hyst_mv"
echo "icc_ua = $&icc_ua"
let tupv = tu - 1.2
let tdnv = td - 1.2
let vhi = 1.21 + tupv
let vlo = 1.19 + tdnv
alter @vinp[pwl] = [ 0 1.18 2u 1.18 2.001u $&vhi 3u $&vhi 3.001u 1.22 4u 1.22 4.001u $&vlo 5u $&vlo ]
tran 0.05n 5u
let half = 0.5*v(vdd)[0]
meas tran trise when v(cmp)=half rise=1 from=2u
meas tran tfall when v(cmp)=half fall=1 from=4u
let delay_rise_ns = (trise - 2.0005u)*1e9
let delay_fall_ns = (tfall - 4.0005u)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
