# javboost datasheet (preliminary)

6.5 V EEPROM program-voltage generator for SKY130: a five-stage all-NMOS
charge-transfer-switch pump with backward control, regulated in skip mode by
a comparator on a res_xhigh_po/MIM divider.

Every figure names its bench and netlist. "Whole IP" figures come from the
whole sign-off run of .ci/run (`signoff run signoff/javboost.toml`) on a clean
clone, with the drawn pump core extracted (capacitance only) and the other
blocks as schematics; block figures from `make blocks` (tools/blockrun,
schematic). Only jb_pump is drawn (doc/plots/jb_pump_layout.png).

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | core supply and ground |
| CLK | in | VDD logic | 40 MHz, 50 % |
| EN | in | VDD logic | 1: pump and regulate; 0: discharge VOUT, power down |
| VREF | in | 1.2 V | comparator reference (gate input) |
| IBIAS | in | 2 uA | bias current into an NMOS diode |
| VOUT | out | 0-6.7 V | program voltage; 20 pF + 10 uA (20 uA stated) |

## Operating conditions

VDD 1.62-1.98 V, -40 to 125 C. Corners: tt 1.8 V 27 C; ss 1.62 V -40 C,
resistors and capacitors low; ff 1.98 V 125 C, resistors and capacitors high.

## Characteristics (whole IP, extracted pump core)

| Parameter | Condition | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Mean VOUT in regulation | 10 uA, regulate bench | 6.479 V | 6.472 V | 6.498 V | 6.3-6.7 V |
| Ripple, peak to peak | 10 uA, regulate bench | 92 mV | 73 mV | 145 mV | <= 400 mV |
| Supply current | 10 uA, regulate bench | 178 uA | | | <= 450 uA (tt) |
| First 6.3 V crossing | from EN, ramp bench | 1.48 us | 2.74 us | 1.06 us | <= 3 us |
| Crossing after a 1 us disable | restart bench | 1.47 us | 2.74 us | 1.07 us | <= 3 us |
| Mean VOUT at 20 uA | load20 bench, ss at -40 / 125 C | | 6.464 / 6.464 V | | >= 6.3 V |
| Efficiency at 20 uA | load20 bench | 26.6 % | | | >= 25 % (stretch) |
| VOUT below 0.5 V after disable | disable bench | 0.18 us | 0.24 us | 0.16 us | <= 2 us |
| Power-down supply current | 125 C, clock running | 0.029 uA | 0.018 uA | 0.128 uA | <= 2 uA |
| Worst device voltage / rating | stress bench | | | 0.82 | <= 1 |
| Worst well-junction forward bias | stress bench | 1.18 V | 1.18 V | 1.08 V | <= 0.3 V (not met) |

Not yet characterised: the regulation error with 3-sigma comparator offset
and divider mismatch (the model bench is not built). The ramp at ss is
2.74 us with the drawn core against 2.46 us on the pump's schematic with its
wire estimates, because the drawn wiring and MIM units load every node more.

![VOUT, regulate bench at tt, ss, ff](plots/regulate.png)

![VOUT, disable bench at tt](plots/disable.png)

![VOUT, restart bench at tt](plots/restart.png)

The plots are drawn by `make plots` (tools/plot.py) from the raw files of
the whole sign-off run named above.

## Blocks (block benches, schematic)

From tools/blockrun on each deck in benches/blocks/ (`make blocks`; the pump
and clkgen rows rerun alone after their last change), schematic, this
commit's circuits; limits are the plan's block budgets. The pump's schematic
holds no wire loads (the drawn core's extraction carries them) and its well
junctions are at the drawn areas.

| Block: figure (deck) | tt | ss | ff | Budget |
|---|---|---|---|---|
| pump: ramp to 6.3 V, open loop, 20 pF + 11 uA (pump_ramp) | 1.31 us | 2.06 us | 0.96 us | <= 2.2 us at ss |
| pump: MS1-MS4 / MS5 gate drive while transferring (pump_ramp) | 2.96-3.04 / 1.96 V | 2.49-2.59 / 1.46 V | 3.38-3.43 / 2.48 V | MS5 on (R1) |
| pump: reverse charge per cycle, share of forward (pump_ramp) | 6.9-15.8 % | 5.3-15.0 % | 7.3-16.4 % | <= 5 % (not met) |
| pump: worst well forward bias, whole run / last 300 ns (pump_ramp) | 1.20 / 0.78 V | 1.19 / 0.86 V | 1.06 / 0.83 V | <= 0.3 V (not met) |
| pump: worst MIM voltage up to VOUT = 6.7 V (pump_ramp) | 4.02 V | 3.97 V | 3.95 V | <= 5.0 V |
| clkgen: dead time, rise / fall (clkgen) | 0.39 / 0.39 ns | 0.64 / 0.64 ns | 0.35 / 0.35 ns | 0.2-1 ns |
| clkgen: driver edge 10-90 %, slower edge (clkgen) | 0.70 ns | 0.77 ns | 0.81 ns | <= 1 ns at ss |
| clkgen: power-down current, GCLK toggling (clkgen_pd) | 0.0014 uA | 0.0014 uA | 0.065 uA | <= 0.8 uA at ff 125 C |
| clkgen: parked phases, GCLK stopped low (clkgen_pd) | CKA 0, CKB VDD | same | same | CKA != CKB |
| output: diode drop at 20 uA (output) | 0.75 V | 0.81 V | 0.62 V | |
| output: discharge 6.7 V to 0.5 V, 20 pF + 5 pF at N5 (output) | 0.22 us | 0.29 us | 0.19 us | <= 1 us at ss |
| output: off-leakage, VDD + VOUT (output) | 0.019 uA | 0.010 uA | 0.039 uA | <= 0.1 uA at ff 125 C |
| output: worst PWO forward bias, pump stand-in (output) | 0.11 V | 0.39 V | 0.23 V | <= 0.3 V (not met at ss) |
| divider: ratio VOUT/FB (divider) | 5.409 | 5.409 | 5.409 | 65/12 = 5.417 |
| divider: tap lag on a 5 V/us ramp (divider) | -9.4 ns | -10.2 ns | -9.5 ns | within 10 ns (not met at ss) |
| divider: ratio at 40 MHz against DC (divider) | +4.3 % | +3.8 % | +4.7 % | flat (not met) |
| divider: current at 6.5 V (divider) | 1.00 uA | 1.17 uA | 0.87 uA | ~1 uA |
| comparator: hysteresis at the input (comparator) | 4.9 mV | 2.9 mV | 7.6 mV | 3-8 mV (not met at ss) |
| comparator: delay at 10 mV overdrive, rise / fall (comparator) | 13.4 / 12.8 ns | 13.2 / 11.8 ns | 14.5 / 14.7 ns | <= 15 ns |
| comparator: supply current (comparator) | 52.4 uA | 52.1 uA | 52.3 uA | <= 60 uA |
| comparator: current with CEN low (comparator_off) | 0.00006 uA | 0.00002 uA | 0.050 uA | <= 0.1 uA at ff 125 C |

## Mismatch (block benches, schematic)

From `signoff sim signoff/javboost.toml comparator_offset divider_ratio`,
30 fixed-seed samples of the kit's mismatch at each corner, given as the
mean less and plus 3 sigma.

| Figure (deck) | tt | ss | ff | Limit |
|---|---|---|---|---|
| comparator: input offset (comparator_offset) | -4.64 to +5.35 mV | -4.46 to +5.84 mV | -5.40 to +4.97 mV | within 6 mV |
| divider: ratio error against 12/65 at 0.65 V (divider_ratio) | -0.41 to +0.45 % | -0.41 to +0.45 % | -0.41 to +0.45 % | within 0.5 % |

At 6.5 V the divider's ratio sits a further +0.14 % high on nominal
devices, from the units' substrate voltage coefficient, which the regulated
mean already contains. ngspice drops res_xhigh_po's temperature
coefficient, so the ratio and the divider's current show no temperature
dependence from it.
