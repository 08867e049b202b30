* jb_pump: five-stage charge-transfer-switch pump with backward control
* Stage k moves charge from N(k-1) to Nk (N0 is VIN) through MSk, whose gate
* Gk is driven by the pair MPk/MNk from Nk between the rails N(k+1) and
* N(k-1). N6 is the bootstrap node for stage 5.
*
* Every stage sits in its own deep n-well. PWk is switched to min(N(k-1), Nk)
* and NWk, the deep n-well with its ring, to max(N(k-1), N(k+1)). PW6 (MB6)
* is a second p-well in NW5. The well junctions are instanced in javboost.sp
* on the ports, at the areas layout/draw_jb_pump.py prints.
*
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29). W/L in um.

.subckt jb_pump VDD VSS EN CKA CKB N5 PW1 PW2 PW3 PW4 PW5 NW1 NW2 NW3 NW4 NW5 PW6

* enable
* thick oxide: low leakage at 125 C
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ~420 ohm at ss, so VIN dips < 0.15 V under the ~0.3 mA stage-1 peaks
XMPIN VIN ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* stage 1
* W=4: wider conducts more back at each falling edge (design note A5)
XMS1 VIN G1 N1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN 5x MP: holds G at the low rail while N1 sits mid-rail
XMN1 G1 N1 VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 G1 N1 N2 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start-up diode: carries the first ~0.5 us, before the pairs have drive
XMD1 VIN VIN N1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p-well to min(VIN, N1)
XMWA1 VIN N1 PW1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB1 N1 VIN PW1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n-well to max(VIN, N2). MWD conducts in both phases and must move the
* deep n-well (~0.14 pF) with N2's 0.8 ns edge, so it is 16 um.
XMWC1 VIN N2 NW1 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD1 N2 VIN NW1 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 3.6 pF, (42.3+0.15)^2 um^2 at 2 fF/um^2
XC1 N1 CKA sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3

* stage 2
XMS2 N1 G2 N2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 G2 N2 N1 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 G2 N2 N3 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 N1 N1 N2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA2 N1 N2 PW2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB2 N2 N1 PW2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC2 N1 N3 NW2 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD2 N3 N1 NW2 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 N2 CKB sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3

* stage 3
XMS3 N2 G3 N3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 G3 N3 N2 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 G3 N3 N4 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 N2 N2 N3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA3 N2 N3 PW3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB3 N3 N2 PW3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC3 N2 N4 NW3 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD3 N4 N2 NW3 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* at most 4.1 V across (stress bench, ff): one MIM
XC3 N3 CKA sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3

* stage 4
XMS4 N3 G4 N4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 G4 N4 N3 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 G4 N4 N5 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 N3 N3 N4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA4 N3 N4 PW4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB4 N4 N3 PW4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC4 N3 N5 NW4 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD4 N5 N3 NW4 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* up to ~5.2 V across: two stacked 7.2 pF MIMs, midpoint on metal4
XC4A M4 CKB sky130_fd_pr__cap_mim_m3_1 w=59.8 l=59.8
XC4B N4 M4 sky130_fd_pr__cap_mim_m3_2 w=59.8 l=59.8
* 10 Mohm a plate sets the midpoint's DC level; R*C ~130 us
XR4A M4 CKB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
XR4B N4 M4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356

* stage 5
XMS5 N4 G5 N5 PW5 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 G5 N5 N4 PW5 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 G5 N5 N6 NW5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5 N4 N4 N5 PW5 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA5 N4 N5 PW5 PW5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB5 N5 N4 PW5 PW5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC5 N4 N6 NW5 NW5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD5 N6 N4 NW5 NW5 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC5A M5 CKA sky130_fd_pr__cap_mim_m3_1 w=59.8 l=59.8
XC5B N5 M5 sky130_fd_pr__cap_mim_m3_2 w=59.8 l=59.8
XR5A M5 CKA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
XR5B N5 M5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356

* bootstrap node N6
* MB6 only refills MP5's and G5's charge each cycle (~0.1 pC)
XMB6 N5 N5 N6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWA6 N5 N6 PW6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB6 N6 N5 PW6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.3 pF as two stacked 0.6 pF MIMs: N6 reaches ~9 V
XC6A M6 CKB sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XC6B N6 M6 sky130_fd_pr__cap_mim_m3_2 w=17.2 l=17.2
XR6A M6 CKB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
XR6B N6 M6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356

* disable
* jb_clkgen holds CKA = CKB = 0 while EN is low, so the first edge after
* enable rises. W/L 2 on the 3.4 pF nodes and 0.21 on N6 give equal dV/dt,
* so node differences only shrink on the way down.
XMXIN VIN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX1 N1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2 N2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX3 N3 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX4 N4 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX5 N5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX6 N6 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak p-well pull-downs keep each well under its nodes while both fall
XMXP1 PW1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP2 PW2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP3 PW3 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP4 PW4 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP5 PW5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP6 PW6 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends jb_pump
