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
