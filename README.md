# javboost

javboost is the 6.5 V EEPROM program-voltage generator of an automotive
sensor-interface chip, in SKY130 (the kit under `$PDK_ROOT`). From the 1.8 V
core supply (1.62-1.98 V, -40 to 125 C) it pumps VOUT to 6.3-6.7 V within
3 us of enable and holds it there in skip mode, with a 40 MHz clock, a 1.2 V
reference and a 2 uA bias current from the chip. Its core is a five-stage
all-NMOS charge-transfer-switch pump with backward control: each switch's
gate is driven from the next stage's boosted node through an inverter pair,
so no stage loses a threshold.

```
 CLK ──►┌────────────┐ GCLK ┌────────────┐ CKA,CKB ┌──────────────────┐ N5 ┌──────────┐
 EN ───►│  jb_ctrl   ├─────►│ jb_clkgen  ├────────►│ jb_pump (core)   ├───►│jb_output ├──► VOUT
        │ (SV, kit   │ DIS  └────────────┘         │ 5 CTS stages,    │    │diode+dis-│   20 pF
        │  cells)    ├─────────────────────────────┼──────────────────┼───►│charge    │   +10 uA
        │            │ CEN  ┌──────────────┐  FB   └──────────────────┘    └──────────┘
 CMP ◄──┤            ├─────►│jb_comparator │◄──────┬─ jb_divider ◄─────────────── VOUT
        └────────────┘◄─CMP─┤ VREF, IBIAS  │       │ (res_xhigh_po + MIM)
                            └──────────────┘
```

Top level: `.subckt javboost VDD VSS CLK EN VREF IBIAS VOUT` in
circuit/javboost.sp. Blocks, one a file: circuit/jb_pump.sp, jb_clkgen.sp,
jb_output.sp, jb_divider.sp, jb_comparator.sp (hand-written SPICE on the
kit's devices), logic/jb_ctrl.sv (SystemVerilog, synthesised by Yosys onto
sky130_fd_sc_hd and simulated as the kit's transistor netlists). The plan of
record, requirements and review are the project's steering documents; the
project's own review table is doc/design_review.rst and its design failures
are in doc/design-notes.md.

## Results

Every figure below is from one whole sign-off run (`signoff run
signoff/javboost.toml`, as .ci/run calls it, on a clean clone, with the circuits, benches and configuration of this
commit), on the **schematic** netlists: every
analog block as the kit's transistors, resistors and capacitors with junction
areas and estimated wire loads, the logic as the kit's cell netlists. No
layout is drawn yet, so the rows that name the extracted core are met on the
schematic only. Corners (signoff/javboost.limits.toml): tt 1.8 V 27 C; ss
1.62 V -40 C, res and cap low; ff 1.98 V 125 C, res and cap high.

| Row (bench.figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Mean output at 10 uA (regulate.vout_mean_v) | 6.3-6.7 V | 6.480 | 6.472 | 6.497 | met (main_tt, main_all) |
| Ripple at 10 uA, p-p (regulate.ripple_mv) | <= 400 mV | 89.4 | 75.7 | 144.5 | met |
| Supply current at 10 uA (regulate.idd_ua) | <= 450 uA | 170.8 | (196.0) | (162.4) | met at tt, the row's corner |
| First 6.3 V crossing (ramp.t_cross_us) | <= 3 us | 1.456 | 2.457 | 1.058 | met on the schematic |
| Crossing after a 1 us disable (restart.t_cross_us) | <= 3 us | 1.450 | 2.449 | 1.072 | met |
| Mean output at 20 uA (load20.vout_mean_v) | >= 6.3 V | | 6.466 (-40 C), 6.459 (125 C) | | met |
| Below 0.5 V after disable (disable.t_below_0v5_us) | <= 2 us | 0.180 | 0.238 | 0.159 | met |
| Power-down current, 125 C (powerdown.idd_ua) | <= 2 uA | 0.027 | 0.017 | 0.120 | met |
| Worst share of rating (stress.rating_ratio) | <= 1 | | | 3.71 | **not met**: well junctions forward by up to 1.11 V; every device voltage and MIM is within rating (0.82 of it: row restart_device_rating, met) |
| Mean +- 3-sigma offset and mismatch (model.*) | 6.3-6.7 V | | | | not built (model bench) |
| Model ramp against transistors (model.ramp_error_pct) | <= 10 % | | | | not built |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met (Icarus, RTL and netlist) |
| Stock flow of jb_ctrl: violations; slack slow/fast setup, hold (5 % derate) | 0; >= 0 ns | 0; 4.81 / 5.20, 1.02 / 0.93 | | | met (OpenROAD, sky130hd) |
| Stretch: efficiency at 20 uA (load20.efficiency_pct) | >= 25 % | 27.6 | | | met (gates nothing) |
| Stretch: crossing at tt (ramp.t_cross_us) | <= 1.5 us | 1.456 | | | met on the schematic (gates nothing) |

Figures in brackets are printed at corners their row does not name. What is
not met or not built, and why, is in signoff/pending. The curves are in
doc/datasheet.md (doc/plots/, drawn by `make plots` from that run's raw
files).

![VOUT in the regulate bench at tt, ss and ff](doc/plots/regulate.png)

## Sign-off

`signoff` (installed on the project's machines; `signoff help`) is a tool the
project needs: it runs the benches of signoff/javboost.toml at the corners of
the locked limits (signoff/javboost.limits.toml, an unchanged copy of the
lock) and judges every row. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Until then the run ends SIGNOFF OPEN, and
everything not met or not built stands in signoff/pending with its reason.

## Use

On a fresh machine with the kit, ngspice, Yosys and signoff, two commands do
all the set-up (each installs the Python packages it needs from PyPI and
builds the logic netlist):

    make main     # the regulate bench at tt: prints its figures, writes build/main/vout.png
    make test     # the project's tests

Other targets: `make bench B=ramp C=ss` (one whole-IP bench at one corner),
`make block D=divider C=ff` (one block bench, benches/blocks/), `make blocks`
(every block bench at every corner), `make signoff` (what CI runs). CI is
.ci/run: it installs pytest and matplotlib, builds the logic, runs `make test`
and `signoff run` on each configuration in signoff/, then prints
signoff/pending and the run's wall time.

## Layout of the repository

circuit/ (SPICE, one block a file, top javboost.sp), logic/ (SystemVerilog,
synthesis script), benches/ (whole-IP ngspice decks and their shared
fixture; benches/blocks/ the block benches), javboost/measure.py (reads the
raw files, prints the figures), tools/ (block bench runner, logic netlister,
plots), tests/ (known-waveform tests of measure.py), signoff/, doc/.
