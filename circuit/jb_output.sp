* jb_output: output diode in a switched p-well, and the discharge switch
* PWO sits in a deep n-well at VOUT and is held near min(N5, VOUT), so the
* diode has little body effect and no junction to N5 forwards each cycle.
* DIS reaches MDIS through two inverters on VDD, never a pump node, and a
* weak pull-up makes an undriven DIS read as 1 (discharge).
.subckt jb_output VDD VSS N5 VOUT DIS PWO
XMD N5 N5 VOUT PWO sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ output diode: Vd ~0.93 V at 20 uA at ss; wider buys little and loads N5
* PWO is pulled only downward, to N5, while N5 sits a threshold below VOUT
* (each CKA-low half cycle); its capacitance is mostly the p-well/deep n-well
* junction to VOUT, so between those pulls it follows VOUT and rests about
* 0.3 V below it: every junction of the well stays reversed, and the diode's
* body effect costs ~0.05 V. A second device pulling PWO to VOUT while N5 is
* high (the plan's cross-coupled pair) only conducts at N5 - VOUT ~ Vt, as
* does the diode itself, and a coupling MIM to N5 then pumped PWO 0.78 V
* above VOUT every cycle (design note O3), so neither is used.
XMW1 N5 VOUT PWO PWO sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PWO -> N5 while N5 < VOUT
* weak pull-up on DIS: default discharge
XMPU1 pu1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 12 x (0.42/20): ~30 nA at ff 125 C
XMPU2 pu2 VSS pu1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 pu3 VSS pu2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 pu4 VSS pu3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 pu5 VSS pu4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 pu6 VSS pu5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU7 pu7 VSS pu6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU8 pu8 VSS pu7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU9 pu9 VSS pu8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU10 pu10 VSS pu9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU11 pu11 VSS pu10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU12 DIS VSS pu11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level shifter / buffer into the 5 V device domain, rail VDD
XMB1N disb DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ thick-oxide inverter: DIS may be a 1.8 V cell's output
XMB1P disb DIS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N disg disb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives MDIS's gate (~30 fF)
XMB2P disg disb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDIS VOUT disg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ ~0.25 us from 6.7 V with 25 pF at ss (1 us allowed); off ~5 nA at ff 125 C
.ends jb_output
