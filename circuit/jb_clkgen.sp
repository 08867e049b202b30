* jb_clkgen: two-phase non-overlapping pump clocks
* The dead time is the loop delay of the NOR latch's feedback RC plus the
* chains' skew. The RC's share grows at ff (R and C high) as the gates get
* faster, which holds the dead time inside 0.2-1 ns at every corner.
* EN low forces CKA = CKB = 0, so the first edge after enable rises.
* Every PMOS is hvt: pfet_01v8 at L=0.15 leaks ~180 nA/um at ff 125 C.
.subckt jb_clkgen VDD VSS GCLK EN CKA CKB
* input gating (small: GCLK's own load)
XMXA1 xa GCLK xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND xa: GCLK on top of the stack
XMXA2 xa_s EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN at the bottom: stack off when EN=0
XMXA3 xa GCLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA4 xa EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB1 xb xa xb_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND xb = !(xa*EN): complement of xa while EN=1
XMXB2 xb_s EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB3 xb xa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB4 xb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phase A: NOR latch half, then the driver chain to CKA
XMNA1 a xa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-downs
XMNA2 a fbB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 a_p xa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pull-ups, wide: sets the release edge
XMNA4 a fbB a_p VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIA1N a1 a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1: also drives the feedback RC
XMIA1P a1 a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMIA2N a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stage 2: drives both predrivers
XMIA2P a2 a1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* feedback: stage 1's output through the RC and an inverter
XRAF a1 ad VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2  $ ~14 kohm
XCAF ad VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ ~9 fF (+~2 fF gate): RC ~0.15 ns, ~0.25 ns of the dead time at ff
XMFAN fbA ad VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback inverter: 'phase A active' to the other NOR
XMFAP fbA ad VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIA3N agp a2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ PMOS-gate predriver: strong rise turns the output PMOS off first; weak fall delays the output's rise
XMIA3P agp a2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIA4N agn a2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS-gate predriver: strong fall turns the output NMOS off first
XMIA4P agn a2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMOAN CKA agn VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ output NMOS: fall edge 0.70 ns at ss, 0.81 ns at ff
XMOAP CKA agp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=340 l=0.15 ad=98.6 as=98.6 pd=680.58 ps=680.58  $ output PMOS (hvt: leakage): rise edge 0.95 ns at ss with passives high
* phase B: NOR latch half, then the driver chain to CKB
XMNB1 b xb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-downs
XMNB2 b fbA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 b_p xb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pull-ups, wide: sets the release edge
XMNB4 b fbA b_p VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIB1N b1 b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage 1: also drives the feedback RC
XMIB1P b1 b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMIB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stage 2: drives both predrivers
XMIB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* feedback: stage 1's output through the RC and an inverter
XRBF b1 bd VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2  $ ~14 kohm
XCBF bd VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ ~9 fF (+~2 fF gate): RC ~0.15 ns, ~0.25 ns of the dead time at ff
XMFBN fbB bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback inverter: 'phase B active' to the other NOR
XMFBP fbB bd VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB3N bgp b2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ PMOS-gate predriver: strong rise turns the output PMOS off first; weak fall delays the output's rise
XMIB3P bgp b2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIB4N bgn b2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS-gate predriver: strong fall turns the output NMOS off first
XMIB4P bgn b2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMOBN CKB bgn VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ output NMOS: fall edge 0.70 ns at ss, 0.81 ns at ff
XMOBP CKB bgp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=340 l=0.15 ad=98.6 as=98.6 pd=680.58 ps=680.58  $ output PMOS (hvt: leakage): rise edge 0.95 ns at ss with passives high
.ends jb_clkgen
