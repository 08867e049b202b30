# javboost datasheet (preliminary)

6.5 V EEPROM program-voltage generator for SKY130: a five-stage all-NMOS
charge-transfer-switch pump with backward control, regulated in skip mode by
a comparator on a res_xhigh_po/MIM divider.

Every figure names its bench and netlist. "Whole IP" figures come from the
whole sign-off run (`signoff run signoff/javboost.toml`, as .ci/run calls
it) on this commit's sources, with the drawn pump core extracted
(capacitance only) and the other blocks as schematics; signoff labels these
"on the schematic" because not every block is drawn. Block figures come
from tools/blockrun on the decks of benches/blocks/ (`make blocks`),
schematic netlists. Model figures come from javboost/model.py, with its
parameters fitted to block runs at the same corner (the model bench, or
`make records` for the sweeps). Only jb_pump is drawn.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | core supply and ground |
| CLK | in | VDD logic | 40 MHz, 50 %, running whenever VDD is up |
| EN | in | VDD logic | 1: pump and regulate; 0: discharge VOUT, power down. Asynchronous to CLK; high and low for at least 50 ns each (two CLK periods), since jb_clkgen takes EN directly and a shorter pulse or gap reaches CKA and CKB (review C-3, B-1); low until VDD is valid and one CLK cycle has run (B-8) |
| VREF | in | 1.2 V | comparator reference (gate input) |
| IBIAS | in | 2 uA | bias current into an NMOS diode; the comparator's only bias |
| VOUT | out | 0-6.7 V | program voltage; 20 pF + 10 uA (20 uA stated) |

## Operating conditions

VDD 1.62-1.98 V, -40 to 125 C. Corners: tt 1.8 V 27 C; ss 1.62 V -40 C,
resistors and capacitors low; ff 1.98 V 125 C, resistors and capacitors high.
Crossings of these (doc/crossings.md) were run outside CI.

## Characteristics (whole IP, extracted pump core, other blocks schematic)

| Parameter | Condition (bench) | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Mean VOUT in regulation | 10 uA (regulate) | 6.479 V | 6.471 V | 6.498 V | 6.3-6.7 V |
| Mean VOUT less / plus 3 sigma of offset, mismatch and noise | 10 uA (model) | 6.440 / 6.518 V | 6.431 / 6.510 V | 6.458 / 6.537 V | 6.3 / 6.7 V |
| Ripple, peak to peak | 10 uA (regulate) | 93 mV | 68 mV | 149 mV | <= 400 mV |
| Supply current | 10 uA (regulate; ss, ff from the model bench's regulate run) | 177 uA | 223 uA | 167 uA | <= 450 uA (tt) |
| First 6.3 V crossing | from EN (ramp) | 1.485 us | 2.785 us | 1.082 us | <= 3 us; 1.5 us at tt (stretch) |
| Crossing after a 1 us disable | (restart) | 1.475 us | 2.774 us | 1.074 us | <= 3 us |
| Mean VOUT at 20 uA | ss at -40 / 125 C (load20) | | 6.465 / 6.463 V | | >= 6.3 V |
| Efficiency at 20 uA | (load20) | 26.3 % | | | >= 25 % (stretch) |
| VOUT below 0.5 V after disable | (disable) | 0.180 us | 0.238 us | 0.159 us | <= 2 us |
| Power-down supply current | 125 C, clock running (powerdown) | 0.028 uA | 0.014 uA | 0.139 uA | <= 2 uA |
| Worst device or MIM voltage / rating | regulation, disable, re-enable (stress) | | | 0.82 | <= 1 |
| Worst well-junction forward bias | ramp, regulation, disable, restart (stress) | 1.25 V | 1.26 V | 1.16 V | <= 0.3 V (not met) |
| Worst share of rating, junctions included | (stress) | | | 3.88 | <= 1 (not met) |

The well-junction rows are not met: the wells forward at the clock edges
and at every start (design note W1, review R10-R13, W-1 to W-8; three
recorded attempts in doc/attempts/). They stand in signoff/pending.

![VOUT, regulate bench at tt, ss, ff](plots/regulate.png)

![VOUT, disable bench at tt](plots/disable.png)

![VOUT, restart bench at tt](plots/restart.png)

## Regulation window

The loop is bang-bang: the comparator stops GCLK when FB passes VREF plus
half its hysteresis and lets it run again below VREF less half, so VOUT
runs in a limit cycle whose size is the ripple row above. There is no
linear feedback amplifier and so no phase margin to state. The trip point
is VREF times the divider's ratio, 6.49 V nominal; the regulated mean sits
a little below it, as the pump's charge per burst and the comparator's
delay set the cycle.

The window about that mean is the model bench's, at each corner: 30
fixed-seed mismatch draws of the comparator (offset) and of the divider
(ratio), each on its block bench, and the noise estimate below, added in
quadrature and referred to VOUT.

| Figure (model bench) | tt | ss | ff |
|---|---|---|---|
| Comparator offset, 1 sigma at FB | 1.66 mV | 1.72 mV | 1.73 mV |
| Divider ratio, 1 sigma | 0.143 % | 0.143 % | 0.143 % |
| Noise at FB, rms (estimate) | 100 uV | 92 uV | 112 uV |
| 3 sigma at VOUT, all three | 38.9 mV | 39.5 mV | 39.7 mV |
| Transistors' mean (regulate run) | 6.479 V | 6.471 V | 6.498 V |
| Mean less / plus 3 sigma | 6.440 / 6.518 V | 6.431 / 6.510 V | 6.458 / 6.537 V |

Noise is an estimate, not a transient result: the comparator's
input-referred noise from .noise on its block bench (comparator_noise.sp:
98.0 / 89.6 / 110.0 uV rms at tt / ss / ff) and the divider's thermal noise
computed as 4kT Re(Z) at FB from an AC run (divider_noise.sp: 20.0 / 18.8 /
21.7 uV), because the kit's res_xhigh_po makes no noise in ngspice's .noise
(design note K7). At VOUT it is 1.5-1.8 mV at 3 sigma, small beside offset
and mismatch (27-28 mV each).

## The model against the transistors

javboost/model.py steps the five pump nodes, N6 and the output diode through
each clock cycle with I-V laws fitted at the corner (the switches, start-up
diodes, pairs, bootstrap and output diode of circuit/jb_pump.sp and
jb_output.sp), C and Cpar per node from the extracted pump netlist, VCLK and
the edges from jb_clkgen's block bench, VIN behind MPIN, and the comparator's
delay and hysteresis from its block bench. The stage-gain equation, dV =
VCLK*C/(C+Cpar) - Io/(f*(C+Cpar)), is its first term (1.78 / 1.60 / 1.96 V a
stage unloaded at tt / ss / ff).

| Figure (model bench) | tt | ss | ff |
|---|---|---|---|
| Ramp to 6.3 V, model / transistors | 1.450 / 1.485 us | none within 5.1 us / 2.785 us | 1.048 / 1.082 us |
| Ramp error (row model_ramp_agree, <= 10 %) | 2.3 % | >= 83 % (not met) | 3.1 % |
| Mean VOUT, model / transistors | 6.521 / 6.479 V | - / 6.471 V | 6.573 / 6.498 V |
| Ripple, model / transistors | 135 / 93 mV | - / 68 mV | 243 / 149 mV |
| Supply current, model / transistors | 149 / 177 uA | - / 223 uA | 143 / 167 uA |
| Drawn pump at 0.5 us, model / transistors (pump_start) | 2.83 / 2.71 V | 1.93 / 1.51 V | 3.63 / 3.66 V |

At ss the model levels off near 6.0 V and never crosses 6.3 V: its switches
turn off too late at the top of the ramp (design note M3; attempts in M2).
The row stays in signoff/pending. The limit cycle from both:

![VOUT from EN, transistors and model, model bench at tt](plots/limit_cycle.png)

The model's sweeps against load, supply and temperature are in
doc/model-records.md (`make records`, model figures only, none from the
transistors):

![model: ramp, mean and efficiency against load](plots/model_records.png)

## Start-up and bias

No block is self-biased. The comparator's only bias is IBIAS, a current
into an NMOS diode that CEN passes to its gate line; jb_clkgen and jb_ctrl
are logic, and jb_ctrl's one flop is cleared while EN is low, so no
power-up state outlives EN = 0 (its reset test, with EN low and with EN high
from time 0); the divider is passive; the pump starts from EN through its VIN
switch and its start-up diodes, which carry the first 0.5 us before the
switches' gates have drive. jb_ctrl samples EN at a CLK fall and lets the
first GCLK phase start, whole, at a CLK rise 12.5-38 ns after EN by EN's
phase (design note L9); CKB stands high from EN until then. EN low discharges VOUT and leaves no path from
VDD through the pump.

## Blocks (block benches, schematic)

From tools/blockrun on each deck in benches/blocks/, schematic; limits are
the plan's block budgets. The pump's schematic holds no wire loads (the
drawn core's extraction carries them) and its well junctions are at the
drawn areas, with the junction models of design note K9 (pump_ramp rerun
after it; the other rows are of blocks it does not touch).

| Block: figure (deck) | tt | ss | ff | Budget |
|---|---|---|---|---|
| pump: ramp to 6.3 V, open loop, 20 pF + 11 uA (pump_ramp) | 1.31 us | 2.06 us | 0.96 us | <= 2.2 us at ss |
| pump: drawn core, same bench, extracted (pump_ramp_drawn, jb_pump.toml) | 1.387 us | | | |
| pump: reverse charge per cycle, share of forward (pump_ramp) | 6.9-15.8 % | 5.3-15.0 % | 7.3-16.4 % | <= 5 % (not met) |
| pump: worst well forward bias, whole run (pump_ramp) | 1.20 V | 1.19 V | 1.06 V | <= 0.3 V (not met) |
| pump: worst MIM voltage up to VOUT = 6.7 V (pump_ramp) | 4.02 V | 3.97 V | 3.95 V | <= 5.0 V |
| clkgen: dead time, rise / fall (clkgen) | 0.39 / 0.39 ns | 0.64 / 0.64 ns | 0.35 / 0.35 ns | 0.2-1 ns |
| clkgen: driver edge 10-90 %, slower edge (clkgen) | 0.70 ns | 0.77 ns | 0.81 ns | <= 1 ns at ss |
| clkgen behind jb_ctrl: shortest CKA / CKB phase after an EN rise (clkgen_whole) | 12.06 / 12.16 ns | 11.78 / 11.94 ns | 12.08 / 12.22 ns | no phase shorter than the dead time (L1) |
| clkgen behind jb_ctrl: partial pulses after an EN rise (clkgen_whole) | none | none | none | none (L1) |
| clkgen behind jb_ctrl: shortest CKA phase at an EN fall, cut by jb_clkgen's own EN input (clkgen_whole) | 0.049 ns | 0.14 ns | 0.018 ns | none stated: the pump is being disabled at that edge (design note L9) |
| clkgen: power-down current, GCLK toggling (clkgen_pd) | 0.0014 uA | 0.0014 uA | 0.065 uA | <= 0.8 uA at ff 125 C |
| output: diode drop at 20 uA (output) | 0.75 V | 0.81 V | 0.62 V | |
| output: discharge 6.7 V to 0.5 V, 20 pF + 5 pF at N5 (output) | 0.22 us | 0.29 us | 0.19 us | <= 1 us at ss |
| output: off-leakage, VDD + VOUT (output) | 0.019 uA | 0.010 uA | 0.039 uA | <= 0.1 uA at ff 125 C |
| output: worst PWO forward bias, pump stand-in (output) | 0.11 V | 0.39 V | 0.23 V | <= 0.3 V (not met at ss) |
| divider: ratio VOUT/FB (divider) | 5.409 | 5.409 | 5.409 | 65/12 = 5.417 |
| divider: tap lag on a 5 V/us ramp (divider) | -9.4 ns | -10.2 ns | -9.5 ns | within 10 ns (not met at ss) |
| divider: current at 6.5 V (divider) | 1.00 uA | 1.17 uA | 0.87 uA | ~1 uA |
| comparator: hysteresis at the input (comparator) | 4.9 mV | 2.9 mV | 7.6 mV | 3-8 mV (not met at ss) |
| comparator: delay at 10 mV overdrive, rise / fall (comparator) | 13.4 / 12.8 ns | 13.2 / 11.8 ns | 14.5 / 14.7 ns | <= 15 ns |
| comparator: supply current (comparator) | 52.4 uA | 52.1 uA | 52.3 uA | <= 60 uA |
| comparator: current with CEN low (comparator_off) | 0.00006 uA | 0.00002 uA | 0.050 uA | <= 0.1 uA at ff 125 C |

## Mismatch (block benches, schematic)

From the whole sign-off run's comparator_offset and divider_ratio benches,
30 fixed-seed samples of the kit's mismatch at each corner, given as the
mean less and plus 3 sigma.

| Figure (deck) | tt | ss | ff | Limit |
|---|---|---|---|---|
| comparator: input offset (comparator_offset) | -4.64 to +5.35 mV | -4.46 to +5.84 mV | -5.40 to +4.97 mV | within 6 mV |
| divider: ratio error against 12/65 at 0.65 V (divider_ratio) | -0.41 to +0.45 % | | | within 0.5 % |

The divider's ratio and its spread are the same at every corner (each
unit's mismatch scales its body alone); the model bench's 30 draws give
0.143 % at 1 sigma at all three. At 6.5 V the ratio sits a further +0.14 %
high on nominal devices, from the units' substrate voltage coefficient,
which the regulated mean already contains. ngspice drops res_xhigh_po's
temperature coefficient, so the ratio and the divider's current show no
temperature dependence from it.

## Layout

jb_pump is drawn by layout/draw_jb_pump.py (443 x 106 um): zero DRC errors,
an LVS match and a capacitance-only extraction (`signoff run
signoff/jb_pump.toml`). The other blocks are not drawn.

![jb_pump layout](plots/jb_pump_layout.png)

## Not run or not met

- Well and body junctions forward by up to 1.26 V against 0.3 V (rows
  well_forward, rating_ff): out of reach after three recorded attempts.
- model_ramp_agree at ss: the model does not cross 6.3 V.
- At an EN fall jb_clkgen's own EN input still cuts the CKA phase in
  progress (0.018-0.14 ns, partial pulses up to 0.80 V, clkgen_whole), at
  the edge where the pump's input switch opens; GCLK itself now starts and
  stops on whole phases (design note L9, review L1).
- jb_clkgen, jb_output, jb_divider and jb_comparator are not drawn; every
  whole-IP figure has them as schematics with estimated wire loads.
- The crossings (doc/crossings.md) were run before the drawn core and the
  junction models of design note K9, and not rerun.
- The plots are drawn by `make plots` (tools/plot.py) from the raw files of
  the whole sign-off run named above.
