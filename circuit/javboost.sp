* javboost: 6.5 V EEPROM program-voltage generator (SKY130), top level.
* Every bench instantiates it as: xdut VDD VSS CLK EN VREF IBIAS VOUT javboost
* Blocks: jb_ctrl (logic, kit cells, build/logic/jb_ctrl.spice from
* logic/jb_ctrl.sv), jb_clkgen, jb_pump, jb_output, jb_divider, jb_comparator.
*
* Around the core, the kit's well-junction diodes at the drawn areas: the MOSFET
* models hold no p-well/deep-n-well or deep-n-well/substrate junction, and
* neither does a capacitance-only extraction, so they are instanced here on the
* well ports (the same lines serve the schematic and the extracted core).
* Areas are the estimates stated at the top of circuit/jb_pump.sp and
* circuit/jb_output.sp (um^2, um).
* The models jb_pw2dn and jb_ps2dn are the kit's
* sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn (models_diodes.spice)
* with every parameter as the kit gives it but rs: the kit writes
* rs = 900*1e-12 ohm per unit area, so with the area in um^2 (the unit its cj
* and ik are written for) the series resistance is ~1e-11 ohm, and ngspice's
* extra node behind it fails the operating point and stops transients
* ("timestep too small"). Without rs the diode has no inner node; a
* pico-ohm in series changes nothing else.
*
* Wire loads (schematic only; estimated from the planned floorplan, plain C):
*   CKA, CKB  clock lines along the five-stage row, ~250 um of metal 2/3 each: 50 fF
*   N5        pump to output diode, ~40 um: 10 fF
*   VOUT      to the pin and divider, ~150 um: 30 fF
*   FB        divider tap to comparator, ~60 um: 10 fF (part of C_low)
*   GCLK      logic to clock generator, ~60 um: 10 fF
* the junction models (global, so block benches can use them too)
.model jb_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
.model jb_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30 tcv=0 gap1=0.000473 gap2=1110

.subckt javboost VDD VSS CLK EN VREF IBIAS VOUT
* drawn-area estimates of the wells (um^2, um); see jb_pump.sp and jb_output.sp
.param jb_pw_area=110 jb_pw_perim=44 jb_dnw_area=300 jb_dnw_perim=70
.param jb_dnw5_area=340 jb_dnw5_perim=80 jb_pw6_area=30 jb_pw6_perim=22
.param jb_pwo_area=200 jb_pwo_perim=60 jb_dnwo_area=500 jb_dnwo_perim=90
xctrl VDD VSS CLK EN CMP GCLK DIS CEN jb_ctrl
xclk  VDD VSS GCLK EN CKA CKB jb_clkgen
xpump VDD VSS EN CKA CKB N5 PW1 PW2 PW3 PW4 PW5 NW1 NW2 NW3 NW4 NW5 PW6 jb_pump
xout  VDD VSS N5 VOUT DIS PWO jb_output
xdiv  VOUT FB VSS jb_divider
xcmp  VDD VSS FB VREF CMP IBIAS CEN jb_comparator

* p-well / deep n-well junctions (anode p-well, cathode deep n-well)
dpw1 PW1 NW1 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw2 PW2 NW2 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw3 PW3 NW3 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw4 PW4 NW4 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw5 PW5 NW5 jb_pw2dn area={jb_pw_area} pj={jb_pw_perim}
dpw6 PW6 NW5 jb_pw2dn area={jb_pw6_area} pj={jb_pw6_perim}
dpwo PWO VOUT jb_pw2dn area={jb_pwo_area} pj={jb_pwo_perim}
* deep n-well / substrate junctions (anode substrate, cathode deep n-well)
ddn1 VSS NW1 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn2 VSS NW2 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn3 VSS NW3 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn4 VSS NW4 jb_ps2dn area={jb_dnw_area} pj={jb_dnw_perim}
ddn5 VSS NW5 jb_ps2dn area={jb_dnw5_area} pj={jb_dnw5_perim}
ddno VSS VOUT jb_ps2dn area={jb_dnwo_area} pj={jb_dnwo_perim}

* estimated wire loads (see above)
cwcka CKA VSS 50f
cwckb CKB VSS 50f
cwn5  N5 VSS 10f
cwout VOUT VSS 30f
cwfb  FB VSS 10f
cwgck GCLK VSS 10f
.ends javboost
