* divider ratio bench: dc tap ratio against 12/65, one mismatch sample a run
* the res_xhigh_po units read lower the further they sit above the substrate,
* which moves the ratio at 6.5 V by about +0.14 % on nominal devices. the
* regulated mean already holds that term, so the mismatch figure is taken at
* 0.65 V, where it is under 0.02 %, and the 6.5 V figure is printed for the
* record. vout is swept up from 0 V so the string cannot settle on a false
* operating point.
vvout vout 0 0
vidiv vout vd 0
xd vd fb 0 jb_divider

.save v(vout) v(fb) i(vidiv)
.control
set num_threads=1
option reltol=1e-6
dc vvout 0 6.5 0.65
let nominal = 12/65
let last = length(v(fb)) - 1
let ratio_err_pct = 100*(v(fb)[1]/v(vout)[1]/nominal - 1)
let ratio_err_6v5_pct = 100*(v(fb)[last]/v(vout)[last]/nominal - 1)
let idiv_ua = i(vidiv)[last]*1e6
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_err_6v5_pct = $&ratio_err_6v5_pct"
echo "idiv_ua = $&idiv_ua"
.endc
.end
