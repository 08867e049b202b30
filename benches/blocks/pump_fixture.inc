* the pump block benches' stimulus and load (pump_ramp, pump_ramp_drawn,
* pump_start). EN and GCLK through a gate's output resistance; GCLK starts
* 10 ns after EN, a fixed stand-in for jb_ctrl's start (12.5-38 ns after EN
* by EN's phase against CLK, design note L9)
VDD vdd 0 {vdd}
Ven eni 0 PWL(0 0 100n 0 100.5n {vdd})
Ren eni en 200
Vdis disi 0 PWL(0 {vdd} 100n {vdd} 100.5n 0)
Rdis disi dis 200
Vgck gcki 0 PULSE(0 {vdd} 110n 0.2n 0.2n 12.3n 25n)
Rgck gcki gclk 200
XCK vdd 0 gclk en cka ckb jb_clkgen
CWA cka 0 50f $ clock line estimate, as in javboost.sp
CWB ckb 0 50f

XP vdd 0 en cka ckb n5 pw1 pw2 pw3 pw4 pw5 nw1 nw2 nw3 nw4 nw5 pw6 jb_pump
XO vdd 0 n5 vout dis pwo jb_output
CWN5 n5 0 10f $ n5 wire estimate, as in javboost.sp

* pump wells at the areas that make layout prints, jb_output's at its
* estimate; bottom and sidewall as javboost.sp instances them
dpw1 pw1 nw1 jb_pw2dn area=43.32 pj=26.89
dpw1s pw1 nw1 jb_pw2dn_sw area=26.89
dpw2 pw2 nw2 jb_pw2dn area=43.32 pj=26.89
dpw2s pw2 nw2 jb_pw2dn_sw area=26.89
dpw3 pw3 nw3 jb_pw2dn area=43.32 pj=26.89
dpw3s pw3 nw3 jb_pw2dn_sw area=26.89
dpw4 pw4 nw4 jb_pw2dn area=43.32 pj=26.89
dpw4s pw4 nw4 jb_pw2dn_sw area=26.89
dpw5 pw5 nw5 jb_pw2dn area=43.32 pj=26.89
dpw5s pw5 nw5 jb_pw2dn_sw area=26.89
dpw6 pw6 nw5 jb_pw2dn area=28.54 pj=21.37
dpw6s pw6 nw5 jb_pw2dn_sw area=21.37
dpwo pwo vout jb_pw2dn area=200 pj=60
dpwos pwo vout jb_pw2dn_sw area=60
ddn1 0 nw1 jb_ps2dn area=127.61 pj=49.25
ddn1s 0 nw1 jb_ps2dn_sw area=49.25
ddn2 0 nw2 jb_ps2dn area=127.61 pj=49.25
ddn2s 0 nw2 jb_ps2dn_sw area=49.25
ddn3 0 nw3 jb_ps2dn area=127.61 pj=49.25
ddn3s 0 nw3 jb_ps2dn_sw area=49.25
ddn4 0 nw4 jb_ps2dn area=127.61 pj=49.25
ddn4s 0 nw4 jb_ps2dn_sw area=49.25
ddn5 0 nw5 jb_ps2dn area=174.55 pj=61.91
ddn5s 0 nw5 jb_ps2dn_sw area=61.91
ddno 0 vout jb_ps2dn area=500 pj=90
ddnos 0 vout jb_ps2dn_sw area=90

* load, 10 uA and the divider's 1 uA, with a sink that follows VOUT to 0 V
CL vout 0 20p
BL vout 0 I = 11u*tanh(max(v(vout),0)/0.1)

