* clkgen_runt: jb_clkgen behind the first landing's gating, CLK AND EN
* GCLK is CLK AND EN through a kit buffer, and jb_clkgen takes EN itself, as
* in the first landing (design review L1): at the EN events of
* clkgen_events.inc both edges cut a GCLK high phase of about wcut(k).
.include $ROOT/benches/blocks/clkgen_events.inc

* the first landing's gate: GCLK = CLK AND EN
Bgck gr 0 v = {vdd} * min(max(v(clk)/{vdd}, 0), 1) * min(max(v(en)/{vdd}, 0), 1)
Xbgk gr 0 0 vbuf vbuf gclk sky130_fd_sc_hd__buf_2
.end
