# javboost design notes

Each design failure met on the way: what went wrong, its cause, and the fix.
Figures name the run that made them (bench or block bench, corner, netlist).
Block benches are run with `tools/blockrun benches/blocks/DECK.sp CORNER`
(schematic netlists); whole-IP benches with `signoff sim signoff/javboost.toml
BENCH --corner C` (schematic).

## Kit and tools

**K1. The kit's well-junction diodes stop every transient.** The kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn` and `_ps2dn` write their series
resistance as `rs = 900*1e-12` per unit area; with the area in um^2 (the unit
their cj and ik are written for: 100 um^2 of pw2dn gives 39 fF, as a 1 MHz AC
run at tt showed) that is about 1e-11 ohm. ngspice then carries an inner node
behind a conductance of ~1e11 S: on a high-impedance well node the operating
point breaks KCL by tens of uA and the transient stops with "timestep too
small" (seen on jb_output's PWO in benches/blocks/output.sp, and on the first
whole-IP ramp run at tt, which stopped at 101 ns). Fix: circuit/javboost.sp
carries the kit's two models as jb_pw2dn and jb_ps2dn, every parameter as the
kit gives it except rs, which is left out (no inner node).

**K2. The kit's res_xhigh_po is costly to simulate.** Each unit is a
voltage-dependent behavioural resistor; the first divider's 128 units took 80 %
of a whole-IP transient (28.9 s against 6.3 s for the first 200 ns of the
regulate deck at tt, with the divider replaced by plain elements for the
comparison only). Fix: 64 units of twice the length (the same area per arm,
so the same matching), 23.5 s for the first 400 ns instead of about 60 s;
every whole-IP bench had first run past signoff's 30-minute limit.

**K3. A false operating point at a series-MIM midpoint.** The load20 run at
ss, 125 C (first whole sign-off run, schematic) started from an operating
point with the pump's midpoint M5 at 5.6e14 V (its res_xhigh_po bodies'
inner nodes with it) and N5 at -0.73 V; the transient then stopped at 1 ps
("timestep too small"). The kit's xhigh_po body is a voltage-dependent
resistor that admits such a solution (the kit notes warn of it for
dividers). Fix (bench): benches/fixture.inc sets a 0 V nodeset on the nodes
held only by those resistors (M4, M5, M6, the divider's MID and FB): every
node of the IP starts at 0 V with EN low, so the guide changes no true
solution.

## jb_pump

**A1. The first clock edge took nodes below ground.** With the nodes at 0 V
and CKB parked high while disabled, the first CKB fall after enable took N2,
N4 and N6 to -0.96 V (1.25 V forward on the disable switches' drains, then a
"timestep too small"; first pump block bench, tt). Fix: jb_clkgen holds
CKA = CKB = 0 while EN is low, so the first edge after enable rises.

**A2. Disable switches inside the p-wells broke the gate rating.** NMOS in
PW2/PW4/PW6 pulling N2 to N1, N4 to N3 and N6 to N5 keep the negative swing
inside the wells, but with the gate at 0 V and the source at N5 (~7.5 V) they
see Vgs of about -7.5 V. Fix: all disable switches go to VSS in the
substrate, sized for equal dV/dt so node differences only shrink.

**A3. A third n-well tie to VIN forwarded a p-well.** A PMOS per stage pulling
NW2-NW5 up to VIN at enable coupled PW5 up to 0.62 V while both its nodes sat
at 0 V (the selectors' dead band). Fix: removed.

**A4. The switch width was sized at the start of a transfer only.** W = 6 gave
~410 ohm at the 2.5 V gate drive that opens a transfer, but at its end the
gate drive is only about alpha*VDD (N(k+1) empties in the same phase): a DC
run at ss gave 92 kohm*um at 1.0 V, 13.3 kohm*um at 1.2 V, 3.8 kohm*um at
1.8 V, so Ron*C is 3-11 ns at the end (budget 2 ns).

**A5. Wider switches made the slow ramp worse.** VOUT at 3.1 us at ss (pump
block bench, open loop, 20 pF + 11 uA): W = 10 gave 4.78 V, 6 gave 5.75 V, 4
gave 6.27 V, 3 gave 6.15 V; a 20 um MN in place of 2 um changed nothing
(5.71 V). Cause: reverse conduction at each falling clock edge. When CKA
falls, N(k-1) and N(k+1) drop by alpha*VDD while Nk stays; Gk follows N(k+1)
down through MPk, and MNk turns on only once N(k-1) has fallen by a
threshold, so for a fraction of a ns MSk has ~2 V of gate drive and
~alpha*VDD of Vds backwards. The reverse charge grows with W. Fix: W = 4, the
best of the sweep. Still open: reverse charge is 5.6-20.7 % of forward (pump
block bench, last four cycles of the ramp, all corners, after W1's second attempt) against the 5 %
budget; removing it takes a gate control that resolves before the edge (an
early phase from jb_clkgen, a four-phase scheme). A level-shifted pair input
(Xk ~ Nk + Vt through a clamp diode, a MIM and a res_xhigh_po charger) cut
the reverse charge to 0.4-4 % but slowed the ramp (4.5 V against 5.8 V at
2.16 us, tt) because MNk then also ended the transfer early; not adopted.

**A6. The start-up ran on the start-up diodes alone for 0.5 us.** The pairs
give no gate drive until N(k+1) - Nk exceeds |Vtp|, so early in the ramp only
the W = 1 start-up diodes carried charge. Fix: start-up diodes at W = 4 and
3.6 pF stages: ss crossing 2.39 -> 2.19 us (pump block bench with jb_clkgen,
jb_output and the junction diodes).

**A7. The pump block bench gave a false verdict.** Its first form drove the
pump from ideal PWL clocks into an output stand-in that still had the coupling
MIM of O1, with the junction diodes commented out: it reported no ss crossing,
where the same pump crossed at 2.39 us in the bench rebuilt around jb_clkgen,
jb_output and the diodes. Its reverse-charge figure was also always 0: the
kit model's [id] is the magnitude of the channel current, unsigned (checked
with a DC run). Fix: benches/blocks/pump_ramp.sp drives the real blocks and
counts charge as forward or reverse by which node is higher.

**A8. 16 V drain-extended pull-downs stalled.** nfet_g5v0d16v0 disable
switches (for more Vgd margin) stopped the transient at 109 ns at tt: the
kit's subcircuit carries pd2nw drain diodes, which may carry the same
degenerate series resistance as K1 (not checked). Not pursued: with the drain-extended
reading of the ratings (gate to drain 10.5 V) the g5v0d10v5 pull-downs are
within rating.

**W1. Well junctions forward-biased (open; row rating_ff).** The stress bench
at ff (ramp, 2 us of regulation, 1 us of disable, re-enable, 2 us more;
schematic) gives rating_ratio 4.85: every device voltage and MIM is within
rating (0.82 of it) but the worst well junction is forward by 1.45 V (an
n-well selector's p+ at N(k+1) against NWk). Causes found: the 0.42 um
cross-coupled n-well selectors cannot slew a deep n-well (~100 fF of junction)
with N(k+1)'s 1.8 V clock edge in 0.8 ns, so N(k+1) leads its well by ~0.9 V
on every edge, in regulation too; at start-up both selector inputs rise
together (the second review's dead band) and the wells lag by 1.4-1.6 V;
the p-wells forward ~0.65-0.85 V at the falling edge of N(k-1)'s clock for
the same reason; N1-N5 dip to -0.8 to -1.0 V in the first ~400 ns, forwarding
the n+ drains of the substrate pull-downs MX1-MX5. Planned fix: a MIM from
each NWk to N(k+1) (on the same clock as N(k-1), so the well follows both
edges) with the selectors setting its DC level, the same for the p-wells from
their lower node, and discharge devices that put no bare n+ in the substrate
on a node that dips.
Attempts on W1 so far (each with its figure):
1. MIMs from each NWk to N(k+1) (1 pF) and from each PWk to N(k-1) (0.3 pF),
   with diodes from VIN to N2-N5: the transient stalled at the first clock
   edge (~111 ns, pump block bench, tt; the NW coupling alone too, cause not
   found). The PW coupling is also of the wrong phase under load (at the
   start of a transfer Nk sits below N(k-1)'s high level, so the coupled
   p-well overshoots Nk). Dropped.
2. Wider n-well selectors: the N(k+1)-side device MWDk 0.42 -> 16 um (its
   gate N(k-1) sits ~2 alpha VDD below, so it conducts in both phases and the
   well follows N(k+1) through the channel), MWCk 0.42 -> 2 um. Stress bench
   at ff (whole IP, schematic): rating_ratio 4.85 -> 3.71, well_fwd_v 1.45 ->
   1.11 V; in regulation the N(k+1) p+ over NWk fell from 1.19-1.37 V to
   0.49-0.88 V. The cost: the well now swings with N(k+1), ~0.14 pF more on
   each node: ramp at ss 2.31 -> 2.46 us (ramp bench, whole IP). Kept. Tried
   on the way and reverted: W = 4 (still 0.8-1.1 V in steady state at tt);
   MWDk gated by Nk (ss ramp 2.44 us: the well emptied into N(k-1) every
   cycle); a peak-hold well (ss ramp 2.61 us, 0.97 V); p-well selectors at
   W = 2 (stalled at 110 ns with the junction diodes in, cause not found).
Left (block bench, last 300 ns at tt): stage 1, whose n-well selector is
gated by the DC node VIN (G1 0.75 V, N2 0.67 V over NW1); PW1 0.75 V over
N1 and PW6 0.78 V over N5; the start-up and re-enable dead band (1.1-1.2 V);
the MX substrate dips (0.85-0.9 V), which have to be prevented rather than
clamped (a clamp would sink milliamps at 0.3 V).

## jb_clkgen

**C1. Negative dead time at ff.** The first non-overlap loop was gate delay
alone; with the chains' rise/fall skew it shrank about threefold from ss to ff
and went to -0.12 ns at ff (benches/blocks/clkgen.sp, ff). Fix: the feedback
runs through a res_xhigh_po and MIM delay, whose R and C are high at ff and
offset the faster gates: 0.37-0.67 ns over tt, ss, ff.

**C2. Driver leakage at 125 C.** A 300 um pfet_01v8 (L 0.15) leaks about
180 nA/um at ff 125 C, some 50 uA for the driver alone. Fix: every PMOS of the
block is pfet_01v8_hvt: power-down 0.065 uA at ff (benches/blocks/clkgen_pd.sp).

**C3. A fall edge of 1.07 ns at ff went unseen.** The bench took the larger of
the two edges with `a > b ? a : b` in ngspice control code, which returned the
wrong operand. Fix in the bench: (a+b+|a-b|)/2; in the circuit: output NMOS
45 -> 60 um and its predriver PMOS 16 -> 24 um.

## jb_output

**O1. PWO forward-biased by 0.47-0.50 V while pumping.** The cross-coupled
well switches are both off while N5 and VOUT are within a threshold of each
other; the p-well/deep n-well capacitance then holds PWO at VOUT while N5
drops 0.8 V below it (benches/blocks/output.sp, tt/ss/ff). Fix: a 76 fF MIM
from PWO to N5 makes PWO follow N5 about halfway: 0.07-0.15 V pumping,
0.18-0.27 V in discharge.

**O3. PWO pumped 0.78 V above VOUT every cycle in the whole IP.** N5 swings
only about a threshold either side of VOUT, so the cross-coupled selector's
VOUT-side device (gate N5) conducts no better than the diode itself, and the
76 fF MIM of O1 pushed PWO up on each rising N5 edge: without the kit's
junction diodes the ramp showed PWO 0.75-0.80 V above VOUT in every 50 ns
window from the first cycle on (regulate deck, tt, first 700 ns); with them
that p-well/deep n-well junction carried milliamps and the transient crawled
(not finished after 30 minutes). Fix: no coupling MIM and no pull-up device;
PWO is pulled only down, to N5, while N5 sits below VOUT, and otherwise
follows VOUT through its own junction capacitance about 0.3 V below it:
PWO-N5 0.67 V in the first 50 ns of pumping and 0.36 V in the next (start-up,
still open), then at most 0.24 V, falling to 0.06 V; PWO-VOUT below 0 V after
the first 100 ns of pumping (same run, with the diodes); the 700 ns ran in 71 s.
Still open: the output block bench's pump stand-in shows PWO 0.39 V forward
against N5 at ss while pumping (benches/blocks/output.sp, ss; 0.11 V at tt,
0.23 V at ff).

**O2. Bench stand-in artefacts.** The output bench's pump stand-in first
returned its pulse source to its initial level after the last cycle and kept
feeding N5, and had the stand-in MS5's body on N5, whose drain junction then
forwarded and showed a false 5 V on the diode. Fix (bench only): N4 taken to
0 V at the disable by its own source, body to VSS, N4 in antiphase with CKA.

## jb_divider

**D1. Trimmed at the wrong frequency.** With w = 1.41 um units and a 1 pF
upper capacitor, the lower capacitor was first trimmed so that the 40 MHz
ratio matched DC; the ramp then lagged by about 80 ns, because the string's
own 0.56 pF loads the tap from about 10 kHz to a few MHz (an 11 % dip near
200 kHz) and is decoupled again at 40 MHz. Fix: w = 1.2 um, 2 pF upper
capacitor, trim set on the 0.1-1 MHz plateau where the ramp lives: lag
-6.5 ns at tt (benches/blocks/divider.sp); the cost is a ratio 4.0-4.7 %
high at 40 MHz.

## jb_comparator

**P1. No headroom for the input pair.** With regular-Vt PMOS loads
(|Vt| 1.05-1.16 V) the first stage's outputs sat at 0.32 V at ss, the input
pair in triode: trips collapsed to +-0.27 mV, delay 50-75 ns
(benches/blocks/comparator.sp, ss). Fix: pfet_01v8_lvt loads at W/L = 8:
outputs near 0.72 V at ss.

**P2. A latching load was too slow.** A cross-coupled load at ratio 1.1 (the
plan's positive feedback) sent the losing side to the rail; at 10 mV
overdrive about 3 uA was left to pull 0.4 pF back through 0.5 V: about 50 ns.
Fix: cross-coupled ratio 0.25 (no latch) and hysteresis from a 1.1 uA current
that the output steers into the winning side's load node.

**P3. Second-stage mirrors loaded the first stage.** 16/2 mirror devices gave
18-22 ns. Fix: 8/1, a quarter of the gate area: 13-14 ns (+1.2 mV offset
sigma).

**P4. Off-current at the limit.** With CEN low at ff 125 C, the lvt mirror
device's off-leakage (~43 nA) lifted the mirror node and the output pull-up
copied it: 0.0997 uA of 0.1 uA. Fix: an NMOS pull-down on that node while CEN
is low: 0.050 uA (benches/blocks/comparator_off.sp, ff).

**P5. Delay over 15 ns at ff.** 15.4/15.9 ns with a 24 uA tail. Fix: 28 uA
tail, hysteresis current scaled with it: 14.4/14.8 ns; supply 45 -> 52.6 uA.

**P6. Hysteresis under 3 mV at ss (open).** 2.78 mV at ss against 3-8 mV
(benches/blocks/comparator.sp): the hysteresis current follows IBIAS, while
the input pair's gain moves with process and temperature: the ss-to-ff spread
is 2.73x, and the 3-8 mV window allows 2.67x. Planned fix: a hysteresis
current that tracks the input pair (a replica of its gm).

## jb_ctrl, its bench and its flow

**L1. OpenSTA infers no gating check on the EN AND gate.** It infers one only
where the gated clock reaches a register, and GCLK leaves the block; the
first SDC claimed such a check. Fix: flow/constraint.sdc times EN only through
DIS and CEN, and logic/tb_jb_ctrl.sv counts every GCLK phase that an EN edge
cuts (reported as information: 51 of its 104 EN edges; review table L1).

**L2. The flow picked a delay cell for the port buffers.** buffer_ports chose
clkdlybuf4s15_1, which added 0.4 ns to GCLK. Fix: BUFFER_PORTS_ARGS =
-buffer_cell sky130_fd_sc_hd__buf_2 (flow/config.mk).

**L3. A bad SDC line only warned.** With an unknown clock name OpenSTA warned
(STA-0138) and dropped the line; the fast setup slack went from 5.2 to
19.8 ns and the flow still passed. Fix: flow/run.sh fails on any warning or
error in its openroad sessions.

**L4. Icarus's $isunknown on a concatenation.** `$isunknown({GCLK,DIS,CEN})`
returned 1 for the known value 3'b010 (Icarus 13), so the bench failed the
real design. Fix: one call per signal.

**L5. The reset test missed an output stuck at X.** It checked only on output
changes, so an X output with no events went unseen until EN rose. Fix: it
samples at every CLK edge too, and counts each X episode once.

**L6. The settle band had no margin.** The model's worst droop (6.4584 V) was
0.2 mV from the bench's lower bound. Fix: the droop allowance includes 1 ns
for the model's integration step.
