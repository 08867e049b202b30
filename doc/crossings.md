# javboost at the crossings

The CI corners pair slow transistors with low supply, cold and low passives,
and fast transistors with high supply, hot and high passives. The
specification's ranges also allow crossings that those corners do not reach,
and each block's shortest bench that shows it working is run once at each of
them, outside CI:

- ss_passives_high: ss, 1.62 V, -40 C, resistors and capacitors high;
- ff_low_supply: ff, 1.62 V, 125 C, resistors and capacitors high;
- ff_passives_low: ff, 1.98 V, 125 C, resistors and capacitors low.

`make crossings` runs every deck below through tools/blockrun on the
schematic netlists with nominal devices, and logs to
build/crossings/results.txt. The limits are the block budgets of the
architecture, applied at every crossing. The comparator holds no resistor or
capacitor, so at the two passives crossings it reads as at ss and ff.
jb_ctrl has no transistor-level bench of its own and runs inside the stress
bench.

These runs predate two later changes and were not rerun: the drawn pump
core (the pump rows below are on jb_pump's schematic) and the well-junction
models of design note K9 (before it, ngspice gave a junction's sidewall a
negative capacitance once it was forward by more than about 0.27 V, which
the pump and stress rows below reach).

| Block | Bench | Crossing | Netlist | Figures (limit) | Status |
|---|---|---|---|---|---|
| jb_clkgen | clkgen | ss_passives_high | schematic | dead time 0.76 / 0.76 ns (0.2-1 ns); slower driver edge 0.95 ns (<= 1 ns) | met (1.06 ns before C4) |
| jb_output | output | ss_passives_high | schematic | discharge to 0.5 V 0.29 us (<= 1 us); off-leakage 0.0096 uA (<= 0.1 uA); PWO forward 0.39 V (<= 0.3 V) | not met: PWO, as at ss |
| jb_comparator | comparator | ss_passives_high | schematic | hysteresis 2.90 mV (3-8 mV); delay 13.2 / 11.8 ns (<= 15 ns); supply 52.1 uA (<= 60 uA) | not met: hysteresis, as at ss |
| jb_divider | divider | ss_passives_high | schematic | ratio 5.409 (65/12 = 5.417); ramp lag -9.3 ns (within 10 ns); current 0.87 uA (about 1 uA) | met |
| jb_pump, whole IP | stress | ss_passives_high | schematic | crossing 2.134 us (<= 3 us); regulated mean 6.473 V, 60 mV p-p (first 1 us after the crossing); worst device 0.79 of rating; well forward 1.20 V (<= 0.3 V) | not met: well forward, as at every corner |
| jb_pump | pump_ramp | ss_passives_high | schematic | crossing 2.012 us open loop (<= 3 us); well forward 1.23 V; reverse charge 5.8-21.4 % | not met: well forward |
| jb_clkgen | clkgen | ff_low_supply | schematic | dead time 0.46 / 0.46 ns (0.2-1 ns); slower driver edge 0.95 ns (<= 1 ns) | met |
| jb_output | output | ff_low_supply | schematic | discharge to 0.5 V 0.28 us (<= 1 us); off-leakage 0.025 uA (<= 0.1 uA); PWO forward 0.09 V (<= 0.3 V) | met |
| jb_comparator | comparator | ff_low_supply | schematic | hysteresis 6.97 mV (3-8 mV); delay 14.6 / 14.1 ns (<= 15 ns); supply 51.5 uA (<= 60 uA) | met |
| jb_divider | divider | ff_low_supply | schematic | ratio 5.409 (5.417); ramp lag -9.5 ns (within 10 ns); current 0.87 uA (about 1 uA) | met |
| jb_pump, whole IP | stress | ff_low_supply | schematic | crossing 1.712 us; regulated mean 6.481 V, 112 mV p-p; worst device 0.80 of rating; well forward 0.99 V | not met: well forward, as at every corner |
| jb_pump | pump_ramp | ff_low_supply | schematic | crossing 1.613 us open loop; well forward 1.02 V; reverse charge 6.7-19.5 % | not met: well forward |
| jb_clkgen | clkgen | ff_passives_low | schematic | dead time 0.29 / 0.29 ns (0.2-1 ns); slower driver edge 0.66 ns (<= 1 ns) | met |
| jb_output | output | ff_passives_low | schematic | discharge to 0.5 V 0.19 us (<= 1 us); off-leakage 0.039 uA (<= 0.1 uA); PWO forward 0.24 V (<= 0.3 V) | met |
| jb_comparator | comparator | ff_passives_low | schematic | hysteresis 7.62 mV (3-8 mV); delay 14.5 / 14.7 ns (<= 15 ns); supply 52.3 uA (<= 60 uA) | met |
| jb_divider | divider | ff_passives_low | schematic | ratio 5.409 (5.417); ramp lag -10.5 ns (within 10 ns); current 1.17 uA (about 1 uA) | not met: lag |
| jb_pump, whole IP | stress | ff_passives_low | schematic | crossing 1.208 us; regulated mean 6.476 V, 118 mV p-p; worst device 0.81 of rating; well forward 1.13 V | not met: well forward, as at every corner |
| jb_pump | pump_ramp | ff_passives_low | schematic | crossing 1.161 us open loop; well forward 1.15 V; reverse charge 7.3-18.6 % | not met: well forward |

The stress bench's figures are read from its raw file by `javboost/measure.py stress` (ratings) and from VOUT and the bench timer (crossing, mean and ripple over the first microsecond of regulation). The pump block bench has no regulation loop.

The DC ratio of 5.409 is the nominal string at 6.5 V, where the units'
substrate voltage coefficient lifts the tap by 0.14 %. The regulated mean is
set on that ratio.

Every block works at every crossing. The misses are against block budgets
and stay open in doc/design-notes.md: PWO on the output bench's pump stand-in at ss (O3), the
comparator's hysteresis at ss (P6) and the divider's lead with low resistors
(D4, which reads -10.2 ns at the CI corner ss too). The well junctions forward at every crossing as at the CI corners (design note W1); every other pump and whole-IP figure is met there, and the IP regulates at all three.
