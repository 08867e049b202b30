* comparator power-down bench: CEN low, supply current and a defined CMP = 0
* CEN held low (through 1 kohm) from t = 0; INP at 1.22 V through 10 kohm
* (above INN, so an enabled comparator would say 1), INN = VREF through
* 10 kohm, the bench's 2 uA still pushed into IBIAS from its own supply.
* From a transient (no reliance on the operating point): icc_off_ua = mean
* VDD current from 1 to 2 us; cmp_off_v = CMP at 2 us. CMP loaded with 5 fF
* (estimate of a sky130_fd_sc_hd clock-gate input plus wire).
vvdd vdd 0 {vdd}
vvss vss 0 0
vib vib 0 {vdd}
iib vib ibias {ibias}
vcen cen_s 0 0
rcen cen_s cen 1k
vref ref_s 0 {vref}
rinn ref_s inn 10k
vinp inp_s 0 1.22
rinp inp_s inp 10k
xc vdd vss inp inn cmp ibias cen jb_comparator
ccmp cmp 0 5f
.save v(cmp) i(vvdd)
.control
set num_threads=1
tran 1n 2u
meas tran iavg avg i(vvdd) from=1u to=2u
meas tran cmp_off_v find v(cmp) at=2u
let icc_off_ua = -iavg*1e6
echo "icc_off_ua = $&icc_off_ua"
.endc
.end
