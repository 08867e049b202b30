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

**K4. The 110 ns stall is a forward-biased junction on a node held by
capacitance.** Several pump variants stopped the transient at the first
clock edges (110-150 ns after time 0, EN at 100 ns). Reduced on the pump
block bench at tt (benches/blocks/pump_ramp.sp, schematic, attempt 3 of W1
below): the run stopped at 111.1 ns with "timestep too small, trouble with
node pwo". Removing the PWO junction diode (dpwo), or the pump's deep n-well
diodes, lets it pass; `rshunt=1e12` does not, nor do plain resistors in place
of the midpoint res_xhigh_po. The waveforms before the stop show the cause:
at the first CKA rise N5 jumps 1.4 V and couples PWO, which only a selector
that is still off can hold, to 0.71 V over VOUT. With the output diode's
p-well selector made cross-coupled (W = 4 both), the same bench ran past that
edge and stopped at 123.4 ns, at the first CKA fall, where N5 fell to -0.60 V
onto the n+ of its substrate pull-down, precharge diode and MP4's n-well
tie. Every stall traced so far sits at a junction forward by 0.6-0.7 V on a
node with no DC path. Integration method (gear) and the series-MIM midpoints
were ruled out in the earlier runs. The conclusion drawn then, that the
circuit's fault showed through the simulator, was wrong: K9 found the cause
in ngspice's sidewall capacitance of these very diodes.

**K5. A mismatch sample rerun outside signoff draws other values.** The
run.sp that signoff leaves in a sample's folder reproduces that sample's
draws only with signoff's .spiceinit (ngbehavior=hsa among others) beside
it: without it, sample 1 of the comparator_offset bench at tt read -4.06 mV
in place of -1.43 mV. Fix: per-device checks copy the .spiceinit from the
run's spice/ folder next to run.sp before rerunning it.

**K6. The 3sigma statistic keeps the mean.** A row with statistic = "3sigma"
is judged on the mean minus and plus three sample sigmas, so a systematic
term in the figure counts in full, and a signed figure with a lone max fails
on its low side (comparator_offset at ff, first run: -6.46 mV from a mean of
-0.62 mV). Fix: signed rows take min and max, and the divider's figure is
read where its systematic term vanishes (D3).

**K7. res_xhigh_po is silent in .noise.** The kit's body resistance depends
on its voltage, and ngspice turns it into a B source, which makes no noise.
.noise hears only the two contact heads, 147 ohm of each 100 kohm unit:
1.56 nV/sqrt(Hz) against 40.8 nV/sqrt(Hz) for a plain resistor of the same
value (one unit, tt). The kit gives it no 1/f noise either, and the same
conversion drops its temperature coefficient. benches/blocks/divider_noise.sp
therefore computes the divider's thermal noise as 4kT Re(Zd) from an AC run
of the divider's own impedance, and prints it as computed; it agrees with
4kT (Rup || Rlow) within 0.01 % and with kT/C at FB.

**K8. .noise traps.** With a .save list ngspice keeps no noise vectors ("no
data saved for Noise analysis"), the noise input source needs an AC value
while every other AC source is zero, and ngspice 45 refuses .noise under
option klu. A vector belongs to the plot it was made in, so values carried
to later analyses go through set variables, and an if on a missing vector
takes its else branch: every check in the noise decks is written as "if
good, else quit 1".

**K9. ngspice 45 makes a forward-biased sidewall capacitance negative.** A
diode swept slowly from 0 to 1 V (one jb_pw2dn at PW1's area and perimeter)
shows a capacitance of 28-32 fF up to 0.26 V and -663 fF from 0.27 V on;
the sidewall term alone, cjsw 3.743e-10 F/m on 26.89 um, gives 11.8 fF and
then -7281 fF. The jump sits at fcs*php = 0.5*0.5348 V for level 1 and
level 3, SI or scaled units, and the kit's own sky130_fd_pr__diode_pw2dn;
fcs = 0.9 moves it to 0.48 V and fc = 0.9 turns it into +3.4 pF, while the
bottom term (cj, mj, pb, fc) runs smoothly through its own fc*pb. A
negative capacitance on a well node stops the transient: the pump block
bench at tt 1.98 V (model bench pump_start, extracted core) stopped at
108 ns with "timestep too small ... gclk" while CKB was parked and PW2 stood
0.27 V over NW2; without the diodes' capacitance it ran, without their
current it still stopped. The same stop hit the whole-IP ramp at tt with the
synchronisers of L8, and is the 110 ns stall of K4 and of W1's attempts.
Fix: jb_pw2dn and jb_ps2dn carry no cjsw; a second diode on each junction,
jb_pw2dn_sw or jb_ps2dn_sw, carries the kit's cjsw, mjsw, php and their
temperature coefficients as a bottom term with the perimeter as its area
(javboost.sp, the pump block benches). Its capacitance is then continuous
(the same 28.2 fF at 0.1 V), and the stopped bench runs. Every whole-IP
figure from before this fix had the wrong sidewall charge wherever a well
junction went past 0.27 V forward.

**K10. The operating point at ff overflowed in a midpoint hold.** With the
holds drawn as four res_xhigh_po devices each, every whole-IP deck at ff
logged "Error: 5.24062e+171, 2 out of range for ^ in line
b.xdut.xpump.x83.x0.brbody" before ngspice fell back to gmin stepping and
found the operating point; signoff counts a run with an error line as one
that gave no value (ramp, regulate and powerdown at ff in the whole run).
The first, direct Newton attempt sends a node inside a hold towards 1e85 V,
where the kit's voltage coefficient squares it. Fix: `.option noopiter` in
benches/fixture.inc, so that gmin stepping starts at once; the operating
point is the same to every printed digit (ramp deck at ff, 363 nodes).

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
best of the sweep. Still open: reverse charge is 5.3-16.4 % of forward (pump
block bench, last four cycles of the ramp, tt, ss and ff, schematic with the
drawn well areas and no wire estimates; 5.6-20.7 % with the estimates) against
the 5 % budget. W1's third attempt did not bring the gate control that would
lower it; removing it takes a gate control that resolves before the edge (an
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
3. Quasi-DC wells (pump block bench, schematic). Each p-well tied to its own
   deep n-well and held at the low level of N(k-1) by MWAk alone (the
   N(k)-side selector removed), so the well has no edge to follow; MPk's
   n-well tied to its own source N(k+1); diode-connected NMOS from VIN to
   N2-N6 to precharge the nodes; p-well selectors at W = 2; PWO's selector
   cross-coupled at W = 4. At ss the ramp crossed at 2.22 us and the p-wells
   forwarded at most 0.40-0.42 V in the last 600 ns (0.6-0.8 V before), but
   Gk's p+ forwarded 0.7-1.19 V over N(k+1) at each falling edge of N(k+1):
   MPk (0.42 um) cannot take Gk down with a 1.6 V edge of 0.2-0.8 ns. MPk at
   2 um lowered that to 0.53-0.90 V (worst 1.14 V in the first 500 ns; ss
   ramp 2.26 us); 4 um was not finished. At tt the bench stalled (K4): N5 dips
   to -0.6 V at the first CKA fall, because N5 empties into VOUT through the
   output diode before N4 can refill it, and no precharge diode can supply
   the 7 mA that a 0.8 ns fall of 3.6 pF needs. A first form of this attempt
   with the deep n-well at Nk and the p-well selector cross-coupled gave
   1.29 V at tt (Gk over N(k+1), 1.19 V in regulation) and stalled at ss at
   148.7 ns. Not adopted: the first cut with attempt 2 stays, and the rows
   stay open with its figures. What remains is a gate control that takes Gk
   low before N(k+1) falls (an early phase from jb_clkgen), which also
   removes the reverse charge of A5, and a start-up that keeps N5 from
   emptying into VOUT during the first cycles (for example the output
   diode's gate held until N4 has risen).
Left (block bench, last 300 ns at tt): stage 1, whose n-well selector is
gated by the DC node VIN (G1 0.75 V, N2 0.67 V over NW1); PW1 0.75 V over
N1 and PW6 0.78 V over N5; the start-up and re-enable dead band (1.1-1.2 V);
the MX substrate dips (0.85-0.9 V), which have to be prevented rather than
clamped (a clamp would sink milliamps at 0.3 V).

**A9. The drawn core is slower than the schematic, most at ss.** With the
pump extracted (capacitance only), the ramp at ss takes 2.74 us against
2.18 us on the schematic core (ramp bench, whole IP), and the pump block
bench 2.61 us against 2.06 us; at tt the block bench gives 1.387 against
1.314 us. The wiring capacitors are the cause, not the devices, which LVS
matches one for one. On the first 0.5 us of the drawn pump block bench at
ss (VOUT 0.5 us after EN, 156-piece holds): 1.518 V as extracted, 2.004 V
with every wiring capacitor removed, 1.723 V with those of the gates G1-G5
removed (4.2 fF of each gate's 7-8 fF is to its own node Nk, beside the
switch's 6.8 fF), 1.625 V with those of the wells removed. The gate
capacitors couple each clock edge into Gk, and the slow pair at -40 C takes
longer to pull it back; the wells' share goes into junctions that the
selectors at 0.42 um cannot hold. The slow ramp still meets its 3 us
limit; the model (M2, M3) does not hold this loss, which is why it misses at ss.

**A10. Whole-IP runs slow on the extracted core.** The midpoint holds of the
stacked MIM pairs were drawn as 26 straight res_xhigh_po pieces each, so the
extracted pump held 156 of them, and pump_ramp_drawn at tt took 22 min
against 3.5 min on the schematic core. The time step was not the cause:
every netlist took the same 156,935 accepted points and about 490,000
iterations, since the bench's 20 ps step bounds them. The time went into
device evaluation (matrix load 975 s against 161 s). Each kit res_xhigh_po
has a body resistor whose value depends on its terminal voltages and is
evaluated as an expression at every iteration, about 11 us per instance.
The 692 wiring capacitors on the joints cost almost nothing. Fix: each hold
is one serpentine of 26 legs joined by poly bends inside the resistor
marker, which Magic extracts as one device. Magic adds 0.4 um for each bend,
so the leg is 51.77 um and the extracted l is 1356.02 um against the
schematic's 1356 (LVS checks it: legs 2 um longer failed at L = 1408).
pump_ramp_drawn at tt now takes 4.2 min, regulate at tt 4.0 min instead of
10.7.

**A11. One device per hold put the ss ramp past 3 us.** With one
serpentine device per hold, pump_ramp_drawn at tt went from 1.387 to
1.414 us and the whole-IP ramp at tt from 1.481 to 1.507 us; at ss, with
the two-cycle enable synchroniser of L7 as well, the whole-IP ramp took
3.083 us (model bench's regulate run), past the 3 us limit. The kit's
res_xhigh_po model puts half of its body capacitance to the substrate,
about 25 fF for a 1356 um hold, on each terminal, so one device per hold
loads N4-N6 and, twice over, M4-M6; at the clock frequency the ends of a
10 Mohm hold see only about 6 fF of it. Splitting the serpentine into four
devices in the netlist alone gave 1.387 us at tt again. Fix: each hold is
cut into four devices (6, 8, 6 and 6 legs, 313/417/313/313 um, joined on
li); LVS adds them back to the schematic's 1356 um. Whole-IP ramp at ss:
2.807 us with the synchroniser (ramp bench, extracted core).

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

**C4. Driver edge over 1 ns at ss with passives high.** The output PMOS
rise edge was 1.06 ns at ss_passives_high (benches/blocks/clkgen.sp,
schematic) against 0.87 ns at ss with passives low: the high cap corner adds
about 22 % to the MIM load. Fix: output PMOS 300 -> 340 um. Rise edge 0.95 ns
there and 0.77 ns at ss; dead time 0.29 ns at ff_passives_low (the least),
0.35 ns at ff, 0.76 ns at ss_passives_high; supply +0.5 %.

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
0.23 V at ff), and the same 0.39 V at ss_passives_high.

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

**D2. The regulated mean sat low.** With 52 upper and 12 lower units (trip at
6.40 V) the regulated mean was 6.382 V (regulate bench, tt, schematic),
near the bottom of the 6.3-6.7 V window. Fix: 53 upper units, which move the
trip by 1.2 V / 12 = 100 mV to 6.50 V and put the mean near 6.48 V, a little
under the middle of the window because the bursts lift the mean at ff
(6.480 V at tt in the last whole sign-off run). A change of count must keep
the lower capacitor to the upper one's effective value in the ratio of upper
to lower units.

**D3. The mismatch figure carried the string's voltage coefficient.** At
6.5 V the units further above the substrate read lower, which moves the
ratio by +0.143 % on nominal devices (benches/blocks/divider_ratio.sp, tt,
ss and ff alike, schematic). The 3-sigma row counts that mean in full (K6):
30 samples at tt gave -0.29 to +0.58 % against 0.5 %, although the mismatch
alone is 0.43 % at 3 sigma. The regulated mean on nominal devices already
holds the term. Fix: the figure is the ratio error against 12/65 at
VOUT = 0.65 V, where the term is +0.014 % and each unit's mismatch is the
same share of its resistance: -0.41 to +0.45 % (mean and 3 sigma of 30
samples, tt). A mismatch-free reference string is not needed. Every unit
draws its own value: the 65 unit drops of samples 1-3 (195 values) all
differ, with a spread of 0.51-0.61 % against the kit's 0.56 % for a
1.2 x 57.42 um unit.

**D4. The tap leads a 5 V/us ramp by over 10 ns with resistors low (open).**
lag_ns is -10.2 ns at ss and -10.5 ns at ff_passives_low, both res low,
against -9.3 to -9.5 ns with res nominal or high (benches/blocks/divider.sp,
schematic). The lead is a tap about 0.8 % high on the ramp (fb_err_mv -8.6
to -9.7 mV). Cause not yet found. More lower capacitance would cut the lead
and the 40 MHz excess of D1 together, but it moves the trip during the
bursts, so it waits for a regulate run on the reworked pump.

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

**P7. Offset over 6 mV at 3 sigma at ss and ff.** The comparator_offset
bench over 30 mismatch samples (schematic) gave mean and 3 sigma of -5.14
to +6.14 mV at ss and -6.46 to +5.22 mV at ff, with sigma 1.84-1.95 mV. A
least-squares fit of the 30 offsets to each pair's threshold draws
(R^2 0.9998) gave the weights at the input: M1/M2 0.99, M3/M4 0.24, M5/M6
0.06, M8/M9 0.19, M10/M11 0.33, so the second stage's mirrors gave 1.05
and 0.8 mV of the sigma. The nominal offset ran from +0.10 mV at ss to
-1.02 mV at ff, mainly because Y1 and OUTA at the inverter's threshold
put different drain voltages on the mirrors. Fix: M10/M11 4/1 -> 3/1.5. Their
weight falls to 0.24, sigma to 1.66-1.73 mV, and the nominal offset is
-0.56 to +0.32 mV; mean and 3 sigma are -4.64 to +5.35 mV at tt, -4.46 to
+5.84 mV at ss and -5.40 to +4.97 mV at ff. Delay at ff is 14.53/14.69 ns
(was 14.38/14.83). Tried and not kept, with their ff delays: M10/M11 2/2
(6.00 mV at ss, nominal +0.70 mV), 4/2 (15.0/15.5 ns), 8/2 (15.9/17.1 ns);
M8/M9 11.2/1.4 (16.6/16.4 ns) and 16/2 (20.0/19.6 ns); a 4/0.5 output NMOS
(18.3 ns).

**P6, update: not mended.** After P7 the hysteresis is 4.85, 2.90 and
7.62 mV at tt, ss and ff (benches/blocks/comparator.sp, schematic). The
mismatch runs show that the loop does not need more. Over 30 samples the
half-hysteresis moves by a sigma of 0.055-0.075 mV while the offset moves
by 1.7 mV, so the trips move together, and the lowest sample at ss is only
0.10 mV under the nominal in the same bench. No sample loses its hysteresis.
In regulation the burst steps set the ripple (75.7 mV peak to peak at ss,
regulate bench, last whole sign-off run, schematic), and 2.9 mV at the tap
is 16 mV at VOUT. The ss mean of 6.472 V in that run was met with 2.78 mV.
The 3-8 mV window stays unmet at ss as a block budget.

**P8. The comparator's input is active near its trip.** Near the trip the
real part of the comparator's input impedance goes negative between 5 and
30 MHz at ss, so 4kT Re(Z) of the loaded FB node failed its positivity
check. The divider's own impedance is now taken through a 0 V sense source,
and the comparator only shapes it, as |1 - Icmp|^2. The up trip is a fold of
the hysteresis loop with no stable operating point; the noise is taken at
the nearest stable point, OUTA held at 1.0 V by a DC loop through 1e9 H,
about 1 mV below the trip. The input-referred rms settles as that point
nears the trip: 97.1-97.8 uV for OUTA at 0.95-1.0 V against 145 uV at
1.5 V (tt).

## The model

**M1. The stage-gain equation alone misses the ramp by 21-25 %.** With C,
Cpar and VCLK alone the model pumps far faster than the transistors: the
start-up diodes carry the first 0.5 us, the switches' Ron*C is 3-11 ns
against a 12.5 ns half period at ss, and charge runs back at the edges. The
model therefore steps every node, the switch, the start-up diode and the
pair's gate through each cycle with I-V laws fitted at the corner (EKV with
velocity saturation, so that the pairs' turn-on at -40 C is not a hard
threshold), VIN behind MPIN, the gate's coupling from the switch and the
extracted wiring, and the output diode into the load.

**M2. Where the reverse charge comes from decides the ss ramp.** Three ways
of taking the clock edges were run against the whole IP's ramp (extracted
core, the 156-piece holds, the one-clock-cycle logic; transistors 1.481 /
2.737 / 1.059 us at tt / ss / ff):
1. jb_clkgen's block bench edges (0.70-0.81 ns 10-90 % into 11 pF with the
   top plates held) and dead time: 1.488 / 4.24 / 1.078 us, +0.5 / +55 /
   +1.8 %. The model's reverse share was 21-26 % at tt and 31-42 % at ss,
   against 13-16 % on the schematic pump block bench.
2. Step edges, with one reverse share a corner fitted so that the model's
   pump block reaches the drawn pump's VOUT 0.5 us after EN: 1.589 / no
   crossing / 1.056 us, +7.3 % / - / -0.3 %. The fitted share at ss, 39 %,
   is the drawn core's slow start (A9), and spread over the whole ramp it
   stalls the model near 6 V.
3. The edges the drawn pump actually sees (0.08-0.10 ns 10-90 %, since its
   top plates follow the clock) with the bench's dead time: 1.288 / 1.911 /
   0.981 us, -13 / -30 / -7.4 %, reverse 8-10 %. Without the junction and
   wiring losses of A9 the model pumps too fast.
The first is kept: it meets the 10 % at tt and ff, and the ss row stays in
signoff/pending with its figure. The block bench's slower edge stands in for
losses the model does not hold; the model says so in its figures (edge_ns
beside pump_edge_ns).

**M3. The ss stall is in the stages, not the output diode.** At ss the
model rises faster than the drawn pump for the first 0.5 us (1.93 against
1.51 V) and then levels off near 6.0 V, so it never crosses 6.3 V in the
regulate run's 5.1 us (transistors 2.76 us; extracted core, model bench at
ss). With the output diode fitted with its p-well at its source instead of
0.3 V below it (where jb_output holds PWO), the ss model still stops near
6.0 V, and tt and ff move by 1.5 and 1 points: the diode is not the cause.
Over an 8 us open-loop run the model's reverse charge reaches 47-57 % of
the forward charge at nodes 2-5 at ss (39-43 % at tt), against 5-16 % a
cycle on the pump block bench: its gates turn the switches off too late at
the top of the ramp at ss. The model bench now prints ramp_error_pct at ss
as a lower bound, (5.1 us - t_transistors) / t_transistors, with a line
that says so, so that the row is judged rather than left unmeasured; the
row stays in signoff/pending.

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

**L7. A short GCLK phase is a pump pulse shorter than the dead time.**
benches/blocks/clkgen_runt.sp puts jb_clkgen behind the first landing's
gate (GCLK = CLK AND EN, EN to jb_clkgen) and cuts GCLK phases of 0-31 ns
with EN edges (tools/blockrun, schematic). Shortest CKA pulse at VDD/2:
0.055 / 0.058 / 0.094 ns at tt / ss / ff; 7 / 9 / 8 pulses that pass 10 %
of VDD but not VDD/2, peaking at 0.89 / 0.76 / 0.90 V; no overlap at VDD/2,
0.22 / 0.07 / 0.35 ns at 10 %; dead time 0.39 / 0.64 / 0.35 ns. Such a
pulse leaves the pairs mid-rail (the dead-time state) with the switch gates
half driven, so it harms, and GCLK must start and stop on whole phases.

**L8. Two synchroniser attempts stopped the whole-IP ramp at tt.** Attempt
1: a run_clock = CLK AND (EN OR hold), two flops on the rise, a hold latch,
the kit's clock gate behind the second flop; jb_clkgen still on the pin EN,
so CKB stood parked high for 55 ns. Logic bench clean, but the ramp bench at
tt stopped at 116.5 ns with "Timestep too small ... xben.a_27_47#" (the
bench's EN buffer). Gear integration, a 50 ps maximum step, trtol,
abstol/vntol, xmu = 0.2, the well diodes without ik, no comparator and an
ideal EN buffer all stopped at the same time; rshunt = 1e12 reached 170 ns.
Giving jb_clkgen its enable from the logic (CKEN, rising in the low phase
before the first GCLK) ran to 400 ns, but the first GCLK came 55 ns after
EN and the ramp at tt took 1.5105 us against the 1.5 us row. Attempt 2:
the second flop on the fall (first GCLK 25 ns after EN), CKEN to jb_clkgen:
logic bench and planted fault clean, ramp at tt stopped at 119.5 ns, 0.1 ns
after the first CKB rise (N2, N4, N6 kicked from 0 to 1.7 V), also with EN
moved by 1 or 8 ns. The landed design, whose first CKB rise comes at EN,
runs. The review of attempt 2 (doc/design_review.rst, S-1 to S-8) found
that it clocks a disabled pump and fails the flow's removal slack, so
neither was adopted. Both stops were K9's negative sidewall capacitance,
found afterwards. Attempt 3 (doc/attempts/logic_whole_phases_3.md) takes the
review's fixes: GCLK from CLK's low phases, CKEN set by GCLK so that the
pump starts with CKA rising, PEN for the pump and CEN = PEN. It ran every
whole-IP ramp and stress deck (ramp 1.494 / 2.770 / 1.070 us, well forward
1.13 / 1.13 / 1.03 V at tt / ss / ff, extracted core) with a clean logic
bench and flow, but a power-up state with its hold latch high fires a clock
phase with EN low, which only an initial condition in the benches holds
off, and its new ports were not reviewed or run through the other benches:
not adopted.

**L9. Attempt 4, adopted: a synchroniser behind the run clock, same ports.**
jb_ctrl keeps its ports and jb_clkgen keeps the pin EN. EN is sampled at
each fall of run_clock = CLK AND (EN OR en_q) into en_q (dfrtn_1), which the
kit's clock gate takes as its enable with !CMP; en_q is cleared while EN and
run_clock are both low (or2 into RESET_B). So GCLK starts at a CLK rise a
whole low phase after EN was sampled, a high phase in progress when EN falls
runs to its end, nothing toggles while EN is 0, and EN low clears every
state at power-up. A first draft cleared en_q with EN alone; its review
(doc/design_review.rst, C-1 to C-9) and the logic bench showed that an EN gap
inside a GCLK high phase cut GCLK and restarted it mid-phase, so en_q now
holds until the run clock falls. When EN falls within about a gate chain
before a CLK rise the clear races that rise and a short GCLK pulse follows
with EN already low: jb_clkgen's input NAND takes the same EN, and the logic
bench counts such phases as masked (6 in its run), not as failures.
Figures: benches/blocks/clkgen_whole.sp (jb_clkgen behind the synthesised
jb_ctrl, the EN events of clkgen_events.inc that clkgen_runt.sp shares,
tools/blockrun, schematic): at the
start, shortest CKA / CKB phase 12.06 / 12.16 ns (tt), 11.78 / 11.94 ns (ss),
12.08 / 12.22 ns (ff), no partial pulse, dead time 0.39 / 0.64 / 0.35 ns as
in steady state. At the stop jb_clkgen's own EN input still cuts the CKA
phase in progress (0.049 / 0.14 / 0.018 ns, partial pulses up to 0.75 /
0.79 / 0.80 V), at the edge where EN opens the pump's VIN switch and turns
its node pull-downs and DIS on. Behind the first landing's gate
(clkgen_runt.sp, same split) the shortest CKA phase was 0.156 / 0.058 /
0.11 ns at the start and 0.055 / 0.103 / 0.094 ns at the stop: the stop is
no shorter than before. Only an enable of jb_clkgen from the logic
would remove it, the port change that attempt 3 made and its review
rejected. EN to the first GCLK rise is 12.5-38 ns by EN's phase against CLK. The
ramp bench's EN rises 5 ns before a CLK rise, so the first GCLK comes 25 ns
later than before, with CKB standing high from EN meanwhile (jb_clkgen
parks it so): ramp 1.485 / 2.785 / 1.082 us against 1.481 / 2.759 / 1.059 us
at tt / ss / ff (sign-off run, extracted core). The longer park costs the
wells: the first CKB fall now comes 30 ns after EN instead of 5 ns, and the
worst junction, MP1's drain (N1) over NW2 at 131-132 ns, forwards by
1.251 / 1.257 / 1.164 V against 1.19 / 1.19 / 1.09 V (stress bench, sign-off
run), rating_ff 3.88 against 3.65 (design review R15: only an enable of
jb_clkgen from the logic would shorten the park). The second review
(doc/design_review.rst, B-1 to B-10) found that an EN gap shorter than a CLK
high phase re-enables jb_clkgen while GCLK is high, a short CKA phase again:
EN's high and low times are stated as at least two CLK periods (datasheet). Logic
bench: 0 failures on RTL and netlist, EN pulses and gaps of 0.3-30 ns at 13
phases added; the landed design fails it (616 failures over the two views: runt
and start), and so does a synchroniser bypass (tests/faults/
logic_sync_bypass.patch, 404 failures).

**L10. The kit's dlygate4sd3_1 stops every run at ss -40 C.** Its
pfet_01v8_hvt of W 0.42 um, L 0.5 um fails BSIM4's parameter check at ss
-40 C ("Fatal error detected during BSIM4v5 parameter checking", model bin
46), so clkgen_whole.sp at ss ran no simulation. Fix: clkdlybuf4s15_1 (all
L 0.15 um, about 0.4 ns) as the EN delay.

**L11. The stock flow removed the delay cell.** remove_buffers took
u_en_late out, so the routed block was not the simulated netlist and the
SDC's false path through it named a missing pin (flow/run.sh failed on the
warning). Fix: a POST_SYNTH_TCL hook (flow/dont_touch.tcl) marks it
dont_touch. Clock-tree synthesis now also builds a tree on run_clock (six
clkbuf_8 and a bufinv_8 load), which the Yosys netlist of the benches does
not hold: it is static while EN is low, and moves GCLK's edges, not their
widths. Flow: 0 violations; setup slack 4.76 / 5.20 ns, hold 0.69 / 0.81 ns
(slow / fast; flow/run.sh). A first run with EN timed into the synchroniser
gave a removal slack of 0.108 ns at ss -40 C; EN is asynchronous, and the SDC
now false-paths it into the flop and the run gate.
