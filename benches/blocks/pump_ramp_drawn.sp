* pump_ramp_drawn: the drawn jb_pump from 0 V, EN rising at 100 ns, clocked by jb_clkgen, into jb_output, 20 pF and 11 uA
.include $ROOT/benches/blocks/pump_fixture.inc

.save v(vout) v(n5) v(cka) v(ckb)
.option interp
.tran 20p 3.1u

.control
set num_threads=1
run
write pump_ramp_drawn.raw
* 99 when VOUT never reaches 6.3 V; the crossing is measured only when it exists
meas tran vout_max max v(vout)
let t_cross_us = 99
if vout_max > 6.3
  meas tran tx when v(vout)=6.3 rise=1
  let t_cross_us = (tx - 100n)/1u
end
meas tran vout_final find v(vout) at=3.1u
echo "t_cross_us = $&t_cross_us"
echo "vout_final = $&vout_final"
.endc
.end
