* javboost: 6.5 V EEPROM program-voltage generator, top level
* The well junctions of jb_pump and jb_output are instanced here on their well
* ports, at drawn area, because neither the MOSFET models nor a
* capacitance-only extraction hold them. jb_pw2dn and jb_ps2dn are the kit's
* diode_pw2dn and diode_ps2dn without rs: the kit's ~1e-11 ohm adds an inner
* node that stops the transient (design note K1). Their sidewall capacitance
* is a diode of its own, jb_pw2dn_sw and jb_ps2dn_sw (the kit's cjsw, mjsw
* and php on the perimeter, negligible current): ngspice 45 turns the
* built-in sidewall term negative once a junction is forward by more than
* fcs*php, about 0.27 V, and the transient stops (design note K9).
.model jb_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
.model jb_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30 tcv=0 gap1=0.000473 gap2=1110

.model jb_pw2dn_sw d level=3 tlevc=1 area=1e12
+ cj={3.743e-010*1e-6*sw_func_pw_dnw_cj} mj=0.23357 pb=0.5348
+ cta=0.0008 tpb=0.001675 tref=30 js=1e-30 bv=1e3
.model jb_ps2dn_sw d level=3 tlevc=1 area=1e12
+ cj={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mj=0.20024 pb=0.5348
+ cta=0.0008 tpb=0.001675 tref=30 js=1e-30 bv=1e3

.subckt javboost VDD VSS CLK EN VREF IBIAS VOUT
* jb_pump's wells as layout/draw_jb_pump.py prints them (um^2, um)
.param jb_pw_area=43.32 jb_pw_perim=26.89 jb_dnw_area=127.61 jb_dnw_perim=49.25
.param jb_dnw5_area=174.55 jb_dnw5_perim=61.91 jb_pw6_area=28.54 jb_pw6_perim=21.37
* jb_output's wells, estimated (not drawn)
.param jb_pwo_area=200 jb_pwo_perim=60 jb_dnwo_area=500 jb_dnwo_perim=90
xctrl VDD VSS CLK EN CMP GCLK DIS CEN jb_ctrl
xclk  VDD VSS GCLK EN CKA CKB jb_clkgen
xpump VDD VSS EN CKA CKB N5 PW1 PW2 PW3 PW4 PW5 NW1 NW2 NW3 NW4 NW5 PW6 jb_pump
xout  VDD VSS N5 VOUT DIS PWO jb_output
xdiv  VOUT FB VSS jb_divider
xcmp  VDD VSS FB VREF CMP IBIAS CEN jb_comparator

* p-well / deep n-well junctions (anode p-well, cathode deep n-well)
dpw1 PW1 NW1 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw1s PW1 NW1 jb_pw2dn_sw area={jb_pw_perim}
dpw2 PW2 NW2 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw2s PW2 NW2 jb_pw2dn_sw area={jb_pw_perim}
dpw3 PW3 NW3 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw3s PW3 NW3 jb_pw2dn_sw area={jb_pw_perim}
dpw4 PW4 NW4 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw4s PW4 NW4 jb_pw2dn_sw area={jb_pw_perim}
dpw5 PW5 NW5 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw5s PW5 NW5 jb_pw2dn_sw area={jb_pw_perim}
dpw6 PW6 NW5 jb_pw2dn area={jb_pw6_area} pj={jb_pw6_perim}
dpw6s PW6 NW5 jb_pw2dn_sw area={jb_pw6_perim}
dpwo PWO VOUT jb_pw2dn area={jb_pwo_area} pj={jb_pwo_perim}
dpwos PWO VOUT jb_pw2dn_sw area={jb_pwo_perim}
* deep n-well / substrate junctions (anode substrate, cathode deep n-well)
ddn1 VSS NW1 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn1s VSS NW1 jb_ps2dn_sw area={jb_dnw_perim}
ddn2 VSS NW2 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn2s VSS NW2 jb_ps2dn_sw area={jb_dnw_perim}
ddn3 VSS NW3 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn3s VSS NW3 jb_ps2dn_sw area={jb_dnw_perim}
ddn4 VSS NW4 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn4s VSS NW4 jb_ps2dn_sw area={jb_dnw_perim}
ddn5 VSS NW5 jb_ps2dn area={jb_dnw5_area} pj={jb_dnw5_perim}
ddn5s VSS NW5 jb_ps2dn_sw area={jb_dnw5_perim}
ddno VSS VOUT jb_ps2dn area={jb_dnwo_area} pj={jb_dnwo_perim}
ddnos VSS VOUT jb_ps2dn_sw area={jb_dnwo_perim}

* wires between the blocks, estimated from the floorplan
cwcka CKA VSS 50f $ ~250 um of metal 2/3 to the pump row
cwckb CKB VSS 50f
cwn5  N5 VSS 10f $ ~40 um to the output diode
cwout VOUT VSS 30f $ ~150 um to the pin and the divider
cwfb  FB VSS 10f $ ~60 um, counted in the divider's lower capacitor
cwgck GCLK VSS 10f
.ends javboost
