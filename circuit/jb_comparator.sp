* jb_comparator: two-stage comparator with hysteresis, CMP high when INP > INN
* The hysteresis current IH is steered by the output into the winning side's
* load, so the trips sit at about +/- IH/gm1.
* The loads are lvt: regular-Vt PMOS left X at 0.3 V at ss -40 C, with
* M1/M2 in triode.
* Offset, Pelgrom from the kit's sw_mm_vth0 (mV*um: nfet_01v8 3.356,
* pfet_01v8_lvt 10.89), times each pair's weight at the input (fitted to
* 30 mismatch samples at tt):
*   M1/M2 48x1     0.69 mV x 0.99 = 0.68 mV
*   M3/M4 16x2     2.72 mV x 0.24 = 0.66 mV
*   M5/M6  4x2     5.44 mV x 0.06 = 0.31 mV
*   M8/M9  8x1     5.44 mV x 0.19 = 1.05 mV
*   M10/M11 3x1.5  2.24 mV x 0.24 = 0.54 mV
.subckt jb_comparator VDD VSS INP INN CMP IBIAS CEN

* enable logic: CENB = !CEN; L=0.5 keeps its leakage low at ff 125 C
XMCIP CENB CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCIN CENB CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias: IBIAS diode 4/2 (2 uA); passed to the gate line NB while CEN=1,
* NB grounded while CEN=0 (the bench's 2 uA then ends in MB, not in VDD)
XMB   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN1 NB CEN IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2 NB CENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 14 x MB (56/2) -> 28 uA, 14 uA a side: enough gm1 and slew for
* <= 15 ns at 10 mV overdrive at ff 125 C; L=2 for output resistance
XMT   TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58

* stage 1 input pair: 48x1 um (48 um^2, 0.69 mV sigma); W/L=48 keeps it
* near weak inversion (high gm/I) and its Vgs large enough that the drain
* stays in saturation at 1.62 V, -40 C, ss. Input capacitance ~0.2 pF, which
* the divider counts in its lower capacitor.
XM1   X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2   X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 1 load: lvt diodes 16/2 (32 um^2 for matching, W/L=8 for
* headroom); cross pair 4/2: beta = 0.25
XM3   X1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4   X2 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5   X1 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6   X2 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* disable pull-ups: X1, X2 to VDD while CEN=0 (stage 2 then off)
XMEN3 X1 CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN4 X2 CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis: IH = 1.1 uA (MH = 0.55 x MB), steered by CMP/OUTA into the
* winning side's load node (CMP=1: X1, the side of the larger current)
XMH   H NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSW1 X1 CMP H VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW2 X2 OUTA H VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2: M8/M9 lvt 8/1, same W/L as the diodes (same current, ~12 uA)
* at a quarter of their gate area, so X1/X2 stay light (speed); their
* mismatch is divided by stage 1's gain (1.05 mV sigma at the input)
XM8   Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9   OUTA X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M10/M11 at W/L = 2: less gm than at 4, so a smaller share of their
* mismatch at the input, and Y1 within 0.25 V of the output inverter's
* threshold at every corner, which holds the systematic offset to 0.6 mV
XM10  Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11  OUTA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* disable pull-down of Y1: without it M8's off-state leakage (lvt, ~40 nA at
* ff 125 C) lifts Y1 and M11 copies it into the OUTA pull-up
XMEN6 Y1 CENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* disable pull-up: OUTA high -> CMP low while CEN=0
XMEN5 OUTA CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter: drives a sky130_fd_sc_hd clock-gate input (~5 fF);
* L=0.5 keeps the off PMOS leakage low at ff 125 C while CMP is held at 0
XMOP  CMP OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON  CMP OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends jb_comparator
