# javboost datasheet (preliminary: schematic figures)

6.5 V EEPROM program-voltage generator for SKY130: a five-stage all-NMOS
charge-transfer-switch pump with backward control, regulated in skip mode by
a comparator on a res_xhigh_po/MIM divider.

Every figure names its bench and netlist. "Whole IP" figures come from the
whole sign-off run of .ci/run (`signoff run signoff/javboost.toml`) on a clean
clone, schematic netlists; block figures from `make blocks`
(tools/blockrun, schematic). No layout is drawn yet: nothing here is
extracted.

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

## Characteristics (whole IP, schematic)

| Parameter | Condition | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Mean VOUT in regulation | 10 uA, regulate bench | 6.476 V | 6.472 V | 6.494 V | 6.3-6.7 V |
| Ripple, peak to peak | 10 uA, regulate bench | 91 mV | 78 mV | 145 mV | <= 400 mV |
| Supply current | 10 uA, regulate bench | 171 uA | 194 uA | 162 uA | <= 450 uA (tt) |
| First 6.3 V crossing | from EN, ramp bench | 1.43 us | 2.31 us | 1.06 us | <= 3 us |
| Crossing after a 1 us disable | restart bench | 1.42 us | 2.30 us | 1.05 us | <= 3 us |
| Mean VOUT at 20 uA | load20 bench, ss at -40 / 125 C | | 6.466 / 6.465 V | | >= 6.3 V |
| Efficiency at 20 uA | load20 bench | 27.9 % | | | >= 25 % (stretch) |
| VOUT below 0.5 V after disable | disable bench | 0.18 us | 0.24 us | 0.16 us | <= 2 us |
| Power-down supply current | 125 C, clock running | 0.027 uA | 0.017 uA | 0.120 uA | <= 2 uA |
| Worst device voltage / rating | stress bench | | | 0.82 | <= 1 |
| Worst well-junction forward bias | stress bench | | | 1.45 V | <= 0.3 V (not met) |

Not yet characterised: the regulation error with 3-sigma comparator offset
and divider mismatch (the model bench is not built); extracted-layout
figures.

![VOUT, regulate bench at tt, ss, ff](plots/regulate.png)

![VOUT, disable bench at tt](plots/disable.png)

![VOUT, restart bench at tt](plots/restart.png)

The plots are drawn by `make plots` (tools/plot.py) from the raw files of
the whole sign-off run named above.

## Blocks (block benches, schematic)

BLOCK_TABLE
