* EN events for jb_clkgen behind a gate that the including deck draws onto
* GCLK (clkgen_runt.sp, clkgen_whole.sp). Event k (150 ns, six CLK cycles)
* raises EN wcut(k) before the fall of CLK in its first cycle and drops it
* wcut(k) after the rise of CLK in its fifth. Each figure is given for the
* start (the first 60 ns of an event) and the stop (the rest) apart.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* clock and enable through the bench's kit buffers, as in benches/fixture.inc
Vclks clks 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
Xbclk clks 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
.param tev=150n nev=34
.func wcut(k) {k < 30 ? -0.2n + 0.05n*k : 1.25n + (k - 29)*1n}
.func ramp(x) {min(max(x/0.1n + 0.5, 0), 1)}
Bens enr 0 v = {vdd} * (time < {nev*tev})
+ * ramp(time - floor(time/{tev})*{tev} - 17.55n + wcut(floor(time/{tev})))
+ * ramp(105.05n + wcut(floor(time/{tev})) - time + floor(time/{tev})*{tev})
Rens enr ens 1k
Cens ens 0 0.2p
Xben ens 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2

Cgck gclk 0 10f
X1 vdd 0 gclk en cka ckb jb_clkgen

* load as in clkgen.sp
XCA cka 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
XCB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52 m=2
CWA cka 0 1p
CWB ckb 0 1p
.save v(cka) v(ckb) v(gclk) v(en) v(clk) v(vdd)
.tran 5p 5.15u
.control
set num_threads=1
run
write clkgen_events.raw v(cka) v(ckb) v(gclk) v(en) v(clk)
let tev = 150n
let nev = 34
let nh = 2*nev
let hv = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let n = length(time)
let tend = time[n-1]

* normal dead time, at the second GCLK phase of the last event
let t0 = (nev - 1)*tev
meas tran t_g WHEN v(gclk)=$&hv RISE=2 TD=$&t0
let t1 = t_g - 1n
meas tran t_bf WHEN v(ckb)=$&hv FALL=1 TD=$&t1
meas tran t_ar WHEN v(cka)=$&hv RISE=1 TD=$&t1
meas tran t_af WHEN v(cka)=$&hv FALL=1 TD=$&t_ar
meas tran t_br WHEN v(ckb)=$&hv RISE=1 TD=$&t_af
let dead_rise_ns = (t_ar - t_bf)*1e9
let dead_fall_ns = (t_br - t_af)*1e9

* per event: shortest GCLK, CKA and CKB high phase at VDD/2, peak of any
* pulse that passes 10 % of VDD but not VDD/2, longest overlap above VDD/2
* and above 10 % of VDD, shortest dead time at VDD/2
let ev_g = vector(nh)*0 + 1
let ev_w = vector(2*nh)*0 + 1
let ev_pk = vector(nh)*0
let ev_ov = vector(2*nh)*0
let ev_dead = vector(nh)*0 + 1
let partial_count = 0

* gclk phases
let hg = v(gclk) gt hv
let dg = hg[1,n-1] - hg[0,n-2]
let ngr = floor(mean(dg gt 0)*(n-1) + 0.5)
let ngf = floor(mean(dg lt 0)*(n-1) + 0.5)
let i = 1
while i le ngr
  meas tran tr WHEN v(gclk)=$&hv RISE=$&i
  let tf = tend
  if i le ngf
    meas tran tf WHEN v(gclk)=$&hv FALL=$&i
  end
  let k = 2*floor(tr/tev) + ((tr - floor(tr/tev)*tev) gt 60n)
  if k lt nh
    if tf - tr lt ev_g[k]
      let ev_g[k] = tf - tr
    end
  end
  let i = i + 1
end

* each phase against the other, at VDD/2 (lvl 0) and at 10 % (lvl 1)
foreach side 0 1
  let vx = v(cka)*(1 - $side) + v(ckb)*$side
  let vy = v(ckb)*(1 - $side) + v(cka)*$side
  foreach lvl 0 1
    let th = hv*(1 - $lvl) + lo*$lvl
    let hx = vx gt th
    let hy = vy gt th
    let dx = hx[1,n-1] - hx[0,n-2]
    let dy = hy[1,n-1] - hy[0,n-2]
    let nxr = floor(mean(dx gt 0)*(n-1) + 0.5)
    let nxf = floor(mean(dx lt 0)*(n-1) + 0.5)
    let nyr = floor(mean(dy gt 0)*(n-1) + 0.5)
    let nyf = floor(mean(dy lt 0)*(n-1) + 0.5)
    let jr = 0
    let jf = 0
    let tyf = -1
    let i = 1
    while i le nxr
      meas tran tr WHEN vx=$&th RISE=$&i
      let tf = tend
      if i le nxf
        meas tran tf WHEN vx=$&th FALL=$&i
      end
      let k = 2*floor(tr/tev) + ((tr - floor(tr/tev)*tev) gt 60n)

      * the other phase's edges before this rise
      let more = 1
      while more
        let more = 0
        if jr lt nyr
          let jn = jr + 1
          meas tran tn WHEN vy=$&th RISE=$&jn
          if tn lt tr
            let jr = jn
            let more = 1
          end
        end
      end
      let more = 1
      while more
        let more = 0
        if jf lt nyf
          let jn = jf + 1
          meas tran tn WHEN vy=$&th FALL=$&jn
          if tn lt tr
            let jf = jn
            let tyf = tn
            let more = 1
          end
        end
      end

      if k lt nh
        if jr gt jf
          * the other phase is still high: overlap until either falls
          let tyn = tend
          if jf lt nyf
            let jn = jf + 1
            meas tran tyn WHEN vy=$&th FALL=$&jn
          end
          let ov = (tf + tyn - abs(tf - tyn))/2 - tr
          let m = k + $lvl*nh
          if ov gt ev_ov[m]
            let ev_ov[m] = ov
          end
        else
          if $lvl eq 0 and tyf gt 0
            if tr - tyf lt ev_dead[k]
              let ev_dead[k] = tr - tyf
            end
          end
        end
        if $lvl eq 0
          let m = k + $side*nh
          if tf - tr lt ev_w[m]
            let ev_w[m] = tf - tr
          end
        else
          meas tran pk MAX vx FROM=$&tr TO=$&tf
          if pk lt hv
            let partial_count = partial_count + 1
            if pk gt ev_pk[k]
              let ev_pk[k] = pk
            end
          end
        end
      end
      let i = i + 1
    end
  end
end

* table of the half events, start and stop (ns, V); 1e9 ns stands for no
* such phase in it
echo "event  part  wcut_ns  gclk_ns  cka_ns  ckb_ns  partial_v  overlap_ns  overlap10_ns  dead_ns"
foreach part 0 1
  let g_min = 1
  let a_min = 1
  let b_min = 1
  let p_max = 0
  let o_max = 0
  let o10_max = 0
  let d_min = 1
  let e = 0
  while e lt nev
    let k = 2*e + $part
    let m = k + nh
    let w_ns = (e lt 30)*(-0.2 + 0.05*e) + (e ge 30)*(1.25 + (e - 29))
    let g_ns = ev_g[k]*1e9
    let a_ns = ev_w[k]*1e9
    let b_ns = ev_w[m]*1e9
    let p_v = ev_pk[k]
    let o_ns = ev_ov[k]*1e9
    let o10_ns = ev_ov[m]*1e9
    let d_ns = ev_dead[k]*1e9
    echo "whole: $&e $part $&w_ns $&g_ns $&a_ns $&b_ns $&p_v $&o_ns $&o10_ns $&d_ns"
    let g_min = (g_min + ev_g[k] - abs(g_min - ev_g[k]))/2
    let a_min = (a_min + ev_w[k] - abs(a_min - ev_w[k]))/2
    let b_min = (b_min + ev_w[m] - abs(b_min - ev_w[m]))/2
    let p_max = (p_max + ev_pk[k] + abs(p_max - ev_pk[k]))/2
    let o_max = (o_max + ev_ov[k] + abs(o_max - ev_ov[k]))/2
    let o10_max = (o10_max + ev_ov[m] + abs(o10_max - ev_ov[m]))/2
    let d_min = (d_min + ev_dead[k] - abs(d_min - ev_dead[k]))/2
    let e = e + 1
  end
  let g_ns = g_min*1e9
  let a_ns = a_min*1e9
  let b_ns = b_min*1e9
  let o_ns = o_max*1e9
  let o10_ns = o10_max*1e9
  let d_ns = d_min*1e9
  if $part eq 0
    echo "start_gclk_min_ns = $&g_ns"
    echo "start_cka_min_ns = $&a_ns"
    echo "start_ckb_min_ns = $&b_ns"
    echo "start_partial_max_v = $&p_max"
    echo "start_overlap_ns = $&o_ns"
    echo "start_overlap10_ns = $&o10_ns"
    echo "start_dead_min_ns = $&d_ns"
  else
    echo "stop_gclk_min_ns = $&g_ns"
    echo "stop_cka_min_ns = $&a_ns"
    echo "stop_ckb_min_ns = $&b_ns"
    echo "stop_partial_max_v = $&p_max"
    echo "stop_overlap_ns = $&o_ns"
    echo "stop_overlap10_ns = $&o10_ns"
    echo "stop_dead_min_ns = $&d_ns"
  end
end
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "partial_count = $&partial_count"
.endc
