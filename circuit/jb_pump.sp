* jb_pump -- five-stage all-NMOS charge-transfer-switch pump with backward
* control (the javboost core). VIN (VDD through the EN switch) -> MS1 -> N1
* -> ... -> MS5 -> N5; N5 feeds the output diode in jb_output.
*
* Each switch MSk (g5v0d10v5 NMOS in its own isolated p-well PWk) is driven
* by a ratioed inverter pair MPk/MNk whose input is Nk, high rail N(k+1)
* (N6, the bootstrap node, for stage 5) and low rail N(k-1) (VIN for
* stage 1): when Nk is low, MSk sees N(k+1)-Nk ~ 2*alpha*VDD of gate drive;
* when Nk is high or mid-rail, MSk's gate sits at N(k-1) and it blocks.
*
* Clocks: C1, C3, C5 on CKA; C2, C4, C6 on CKB (bottom plates, metal3).
* Supply 1.62-1.98 V; 40 MHz, dead time 0.2-1 ns, parked with CKA != CKB
* while EN is high; both held at 0 while EN is low (see the disable section).
*
* Wells (exported so that javboost.sp can instance the kit's pw2dn and
* ps2dn junction diodes at drawn area; LVS compares the core without them):
*   PWk (k=1..5): p-well of MSk, MNk, the start-up diode MDk and the two
*       p-well selectors, switched to min(N(k-1), Nk).
*       Drawn estimate: p-well 110 um^2, perimeter 44 um.
*   NWk (k=1..5): n-well of MPk and the two n-well selectors, tied to the
*       deep n-well under the whole stage, switched to max(N(k-1), N(k+1)).
*       Drawn estimate: deep n-well 300 um^2, perimeter 70 um
*       (made for 0.42 um selectors; the 16 um MWDk add roughly 40 um^2 of
*       n-well and diffusion, not yet in these areas or in javboost.sp)
*       (p-well PWk above it as given; n-well ring 50 um^2).
*   PW6: p-well of the bootstrap diode MB6 and its selectors, switched to
*       min(N5, N6), inside stage 5's deep n-well (NW5).
*       Drawn estimate: p-well 30 um^2, perimeter 22 um; NW5's deep
*       n-well area above includes it (add 40 um^2, 10 um perimeter:
*       NW5 = 340 um^2, 80 um).
*
* Disable (EN low): the input switch MPIN opens; ENB turns on small NMOS
* that pull VIN, N1..N6 and the p-wells to VSS (see the disable section;
* second review, case 1: N6 no longer keeps its charge when N5 and VOUT are
* discharged).
*
* Estimated wire loads are plain C (marked "wire est."), as is the MIM
* bottom-plate parasitic (metal3 to substrate: 12.4 aF/um^2 area plus
* 41 aF/um fringe, from the kit's technology LEF), placed on the clock side.
*
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29). W/L in um (scale 1u).

.subckt jb_pump VDD VSS EN CKA CKB N5 PW1 PW2 PW3 PW4 PW5 NW1 NW2 NW3 NW4 NW5 PW6

* ---- enable: ENB and the input switch ------------------------------------
* thick-oxide inverter: low leakage at 125 C; drives MPIN's gate (~90 fF)
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input switch: 60 um gives ~420 ohm at ss (Vgs=-1.62 V) so VIN dips
* < 0.15 V under the ~0.3 mA stage-1 transfer peaks; off-leakage ~1 nA at ff 125 C
XMPIN VIN ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
CWVIN VIN VSS 20f $ wire est.: VIN bus along the input switch

* ---- stage 1: VIN -> N1, C1 on CKA ----------------------------------------
* MS: W=4. At ss (DC, W=1 L=0.5, body at source) Ron*W is 2.5 kohm*um at
* Vgs 2.5 V (start of a transfer) but 6.9 kohm*um at 1.4 V and 13 kohm*um at
* 1.2 V, the drive left at the end of a transfer (~alpha*VDD less the step):
* Ron*C ~3-11 ns there, over the 2 ns budget. Wider is worse, not better:
* at each falling edge of N(k-1)'s clock, Gk sits at >= Nk+|Vtp| until MNk
* turns on (N(k-1) fallen by Vt), and MSk conducts Nk back into N(k-1) at
* full drive. ss ramp, VOUT at 3.1 us: W=10 4.8 V, 6 5.75 V, 4 6.27 V, 3 6.15 V.
XMS1 VIN G1 N1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN 5x wider than MP, and NMOS mobility ~3x: holds G within 0.3 V of the
* low rail when Nk sits mid-rail (dead time); MP minimum width: ~55 uA at
* Vgs=-2.9 V (ss) charges G (~15 fF) in < 1 ns, yet passes only ~5-17 uA
* of crossbar when Nk is mid-rail (MN 20 um buys nothing at ss: it turns
* on only after N(k-1) has fallen by Vt, see MS above)
XMN1 G1 N1 VIN PW1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 G1 N1 N2 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start-up diode: conducts only while N(k-1) > Nk + Vt (all nodes at 0 V).
* W=4 (was 1): the CTS pairs give no gate drive until N(k+1)-Nk > |Vtp|,
* so the first ~0.5 us run on these diodes; ss ramp 2.39 -> 2.19 us
* together with 3.6 pF stages (benches/blocks/pump_ramp.sp)
XMD1 VIN VIN N1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p-well selector to min(VIN, N1): cross-coupled minimum devices
XMWA1 VIN N1 PW1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB1 N1 VIN PW1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n-well/deep n-well selector to max(VIN, N2). MWD (N(k+1) side, gate
* N(k-1): |Vgs| ~ 2*alpha*VDD in steady pumping, on in both phases) W=16:
* it must move the well (~0.14 pF: deep n-well to substrate, p-well
* junction, diffusions) with N(k+1)'s 0.8 ns edge; at W=0.42 (Ron*C ~5 ns)
* the p+ at N(k+1) forwarded ~1.2 V every edge, at W=4 ~0.9 V, at W=16
* 0.4 V (stages 2-4, tt). MWC (N(k-1) side) only matters at start-up and
* disable, when N(k-1) > N(k+1): W=2. Cost: the well now swings fully with
* N(k+1) (~0.14 pF more on each pump node): ss ramp 2.19 -> 2.31 us
* (benches/blocks/pump_ramp.sp). Still open: the one-threshold dead band at
* the first edges after EN (both inputs rise together from 0 V: ~1.2 V
* forward for a few cycles) and stage 1's (gate VIN is DC: ~0.7 V).
XMWC1 VIN N2 NW1 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD1 N2 VIN NW1 NW1 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pump capacitor 3.6 pF (top of the 3.0-3.6 pF budget: the ss ramp needs it):
* (42.3+0.15)^2 um^2 * 2 fF/um^2, max ~4.0 V across
XC1 N1 CKA sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3
CBP1 CKA VSS 29f $ MIM bottom plate (metal3, 1800 um^2, 170 um edge) to substrate
CWN1 N1 VSS 10f $ wire est.
CWG1 G1 VSS 3f $ wire est.

* ---- stage 2: N1 -> N2, C2 on CKB ----------------------------------------
* MS, MN, MP, MD and the well selectors sized as stage 1, for the reasons given
* there: each stage moves the same charge per cycle with the same swings
XMS2 N1 G2 N2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 G2 N2 N1 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 G2 N2 N3 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 N1 N1 N2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA2 N1 N2 PW2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB2 N2 N1 PW2 PW2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC2 N1 N3 NW2 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD2 N3 N1 NW2 NW2 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 N2 CKB sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3
CBP2 CKB VSS 29f $ MIM bottom plate to substrate
CWN2 N2 VSS 10f $ wire est.
CWG2 G2 VSS 3f $ wire est.

* ---- stage 3: N2 -> N3, C3 on CKA ----------------------------------------
* MS, MN, MP, MD and the well selectors sized as stage 1, for the reasons given
* there: each stage moves the same charge per cycle with the same swings
XMS3 N2 G3 N3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 G3 N3 N2 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 G3 N3 N4 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 N2 N2 N3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA3 N2 N3 PW3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB3 N3 N2 PW3 PW3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC3 N2 N4 NW3 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD3 N4 N2 NW3 NW3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* C3 sees at most 4.1 V (stress bench, ff, schematic; 0.82 of 5.0 V): one MIM
XC3 N3 CKA sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3
CBP3 CKA VSS 29f $ MIM bottom plate to substrate
CWN3 N3 VSS 10f $ wire est.
CWG3 G3 VSS 3f $ wire est.

* ---- stage 4: N3 -> N4, C4 on CKB (series pair) --------------------------
* MS, MN, MP, MD and the well selectors sized as stage 1, for the reasons given
* there: each stage moves the same charge per cycle with the same swings
XMS4 N3 G4 N4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 G4 N4 N3 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 G4 N4 N5 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 N3 N3 N4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWA4 N3 N4 PW4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB4 N4 N3 PW4 PW4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWC4 N3 N5 NW4 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD4 N5 N3 NW4 NW4 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* C4 sees up to ~5.2 V: two stacked MIMs of 7.2 pF (m3_1 under m3_2, same
* footprint), midpoint M4 on metal4; each sees half
XC4A M4 CKB sky130_fd_pr__cap_mim_m3_1 w=59.8 l=59.8
XC4B N4 M4 sky130_fd_pr__cap_mim_m3_2 w=59.8 l=59.8
* midpoint hold: 10 MOhm to each plate (1356 um of 0.35 um xhigh_po);
* R*C ~ 130 us >> ramp, so the split is capacitive and equal; DC cost ~0.3 uA
XR4A M4 CKB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
XR4B N4 M4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
CBP4 CKB VSS 54f $ MIM bottom plate (metal3, 3600 um^2, 240 um edge) to substrate
CWN4 N4 VSS 10f $ wire est.
CWG4 G4 VSS 3f $ wire est.

* ---- stage 5: N4 -> N5, C5 on CKA (series pair); MP5's high rail N6 ------
* MS, MN, MP, MD and the well selectors sized as stage 1, for the reasons given
* there: each stage moves the same charge per cycle with the same swings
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
CBP5 CKA VSS 54f $ MIM bottom plate to substrate
CWN5 N5 VSS 10f $ wire est.
CWG5 G5 VSS 3f $ wire est.

* ---- bootstrap node N6: 0.3 pF on CKB, charged from N5 -------------------
* diode MB6: only has to refill MP5's and G5's charge each cycle (~0.1 pC)
XMB6 N5 N5 N6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p-well selector to min(N5, N6)
XMWA6 N5 N6 PW6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWB6 N6 N5 PW6 PW6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C6 = 0.3 pF as two stacked 0.6 pF MIMs (N6 reaches ~9 V)
XC6A M6 CKB sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XC6B N6 M6 sky130_fd_pr__cap_mim_m3_2 w=17.2 l=17.2
XR6A M6 CKB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
XR6B N6 M6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356
CBP6 CKB VSS 7f $ MIM bottom plate (296 um^2, 69 um edge) to substrate
CWN6 N6 VSS 5f $ wire est.

* ---- disable: pull VIN, N1..N6 and the p-wells to VSS while EN is low ----
* Interface: with EN low, jb_clkgen holds CKA = CKB = 0, so the first edge
* after enable is a rising one and no node starts from a capacitor charged
* to -VDD (a falling first edge would take N2/N4/N6 to -alpha*VDD and forward
* these switches' drains into the substrate).
* Node switches W/L = 2 for the ~3.4 pF nodes (55-190 uA in saturation:
* ~7 V in < 0.5 us at ss), W/L = 0.21 for N6 (~0.35 pF): equal dV/dt, so
* node differences only shrink and N6 follows N5 down (second review, case
* 1). Source and body at VSS: Vgs <= VDD; Vds up to ~9 V (rating 10.5 V).
* The gates Gk follow their inverter pairs' rails down.
XMXIN VIN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX1 N1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2 N2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX3 N3 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX4 N4 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX5 N5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX6 N6 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* p-well pull-downs: weak (few uA); keep each p-well below its nodes while
* both of them fall together (the selectors' dead band); the selectors
* still set the wells
XMXP1 PW1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP2 PW2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP3 PW3 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP4 PW4 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP5 PW5 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXP6 PW6 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends jb_pump
