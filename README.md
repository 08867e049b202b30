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
sky130_fd_sc_hd and simulated as the kit's transistor netlists). The review
table is doc/design_review.rst, the design failures met so far are in
doc/design-notes.md, and the crossing corners are in doc/crossings.md. The
pump core is drawn (layout/draw_jb_pump.py, 443 x 106 um):

![jb_pump layout](doc/plots/jb_pump_layout.png)

## Results

Every figure below is from one whole sign-off run (`signoff run
signoff/javboost.toml`, as .ci/run calls it, with the circuits, benches and
configuration of this commit). jb_pump is the drawn core's capacitance-only
extraction (build/layout/jb_pump.gds from layout/draw_jb_pump.py, extracted
by signoff); jb_clkgen, jb_output, jb_divider and jb_comparator are their
schematics with junction areas, and the logic is the kit's cell netlists.
signoff labels these rows "on the schematic" because not every block is
drawn. Corners (signoff/javboost.limits.toml): tt 1.8 V 27 C; ss 1.62 V
-40 C, res and cap low; ff 1.98 V 125 C, res and cap high.

| Row (bench.figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Mean output at 10 uA (regulate.vout_mean_v) | 6.3-6.7 V | 6.479 | 6.471 | 6.498 | met (main_tt, main_all) |
| Mean less 3 sigma of offset, mismatch and noise (model.vout_low_3sigma_v) | >= 6.3 V | 6.440 | 6.431 | 6.458 | met |
| Mean plus 3 sigma (model.vout_high_3sigma_v) | <= 6.7 V | 6.518 | 6.510 | 6.537 | met |
| Ripple at 10 uA, p-p (regulate.ripple_mv) | <= 400 mV | 93.0 | 68.0 | 148.6 | met |
| Supply current at 10 uA (regulate.idd_ua) | <= 450 uA | 177.0 | | | met at tt, the row's corner |
| First 6.3 V crossing (ramp.t_cross_us) | <= 3 us | 1.485 | 2.785 | 1.082 | met, extracted core |
| Crossing after a 1 us disable (restart.t_cross_us) | <= 3 us | 1.475 | 2.774 | 1.074 | met |
| Mean output at 20 uA (load20.vout_mean_v) | >= 6.3 V | | 6.465 (-40 C), 6.463 (125 C) | | met |
| Below 0.5 V after disable (disable.t_below_0v5_us) | <= 2 us | 0.180 | 0.238 | 0.159 | met |
| Power-down current, 125 C (powerdown.idd_ua) | <= 2 uA | 0.028 | 0.014 | 0.139 | met |
| Worst device or MIM voltage over rating (stress.device_ratio) | <= 1 | | | 0.818 | met (restart_device_rating) |
| Worst share of rating (stress.rating_ratio) | <= 1 | | | 3.88 | **not met**: well junctions forward |
| Worst well or body junction forward bias (stress.well_fwd_v) | <= 0.3 V | 1.251 | 1.257 | 1.164 | **not met**, out of reach after three attempts (design note W1) |
| Model ramp against transistors (model.ramp_error_pct) | <= 10 % | 2.3 | >= 83.2 | 3.1 | **not met at ss**: the model stays below 6.3 V (design note M3) |
| Comparator offset, mean -+ 3 sigma of 30 samples (comparator_offset.offset_mv) | +-6 mV | -4.64 / +5.35 | -4.46 / +5.84 | -5.40 / +4.97 | met |
| Divider ratio error at 0.65 V, mean -+ 3 sigma of 30 samples (divider_ratio.ratio_err_pct) | +-0.5 % | -0.41 / +0.45 | | | met (tt, the row's corner) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | met (Icarus, RTL and netlist) |
| Stock flow of jb_ctrl: violations; slack slow/fast setup, hold (5 % derate) | 0; >= 0 ns | 0; 4.76 / 5.20, 0.69 / 0.81 | | | met (OpenROAD, sky130hd) |
| Stretch: efficiency at 20 uA (load20.efficiency_pct) | >= 25 % | 26.3 | | | met (gates nothing) |
| Stretch: crossing at tt (ramp.t_cross_us) | <= 1.5 us | 1.485 | | | met, extracted core (gates nothing) |

Six planted faults, each a patch under tests/faults/ that says it is a
deliberate test bug, are caught in the same runs: the pump's input switch
gated by EN instead of its inverse, in netlist and layout
(powerdown_125c), a divider tap moved one unit up the string
(divider_ratio_3sigma), three in jb_ctrl (logic_bench: the clock gate
replaced by an AND, the synchroniser bypassed so that EN reaches the clock
gate directly, the synchroniser's clear taken from CLK), and three stacked
pump capacitor arrays left without their metal4 exit in the layout
(jb_pump.toml's pump_ramp_tcross).

The drawn pump (signoff/jb_pump.toml, its own run in CI) has zero DRC
errors in KLayout's and Magic's decks, matches its schematic in LVS, and
crosses 6.3 V at 1.387 us on its own bench at tt (pump_ramp_drawn.t_cross_us,
extracted core, schematic jb_clkgen and jb_output). The datasheet
(doc/datasheet.md) holds the regulation window, the noise estimate, the
model against the transistors and the block figures; the model's sweeps
are in doc/model-records.md and the crossing corners outside CI in
doc/crossings.md. What is not met or not built, and why, is in
signoff/pending.

![VOUT in the regulate bench at tt, ss and ff](doc/plots/regulate.png)

## Sign-off

`signoff` is installed on the project's machines (`signoff help` describes
it). It runs the benches of signoff/javboost.toml at the corners of the
locked limits (signoff/javboost.limits.toml, an unchanged copy of the lock)
and judges every row. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Until then the run ends SIGNOFF OPEN, and
everything not met or not built stands in signoff/pending with its reason.

## Use

On a fresh machine with the kit, ngspice, Yosys and signoff, two commands do
all the set-up. Each installs the Python packages it needs from PyPI, and
`make main` also builds the logic netlist.

    make main     # the regulate bench at tt: prints its figures, writes build/main/vout.png
    make test     # the project's tests

Other targets: `make bench B=ramp C=ss` (one whole-IP bench at one corner),
`make block D=divider C=ff` (one block bench, benches/blocks/), `make blocks`
(every block bench at every corner), `make layout` (draws jb_pump into
build/layout/jb_pump.gds and prints its well areas), `make crossings` (the
crossing corners of doc/crossings.md, outside CI), `make records` (the
model's sweeps against load, supply and temperature, doc/model-records.md,
outside CI), `make plots` (the datasheet's plots from the last whole
sign-off run), `make signoff` (what CI runs) and `make cases` (regenerates
the ngspice raw files in tests/cases/ that the tests read). CI runs .ci/run, which installs pytest and matplotlib,
builds the logic and the pump layout, runs `make test` and `signoff run` on
each configuration in signoff/ (javboost.toml, the whole IP; jb_pump.toml,
the drawn pump's DRC, LVS, extraction and its own row), then prints
signoff/pending and the run's wall time.

## Layout of the repository

circuit/ (SPICE, one block a file, top javboost.sp), layout/ (the klayout.db
script that draws jb_pump, and its plot), logic/ (SystemVerilog, synthesis
script), benches/ (whole-IP ngspice decks and their shared
fixture; benches/blocks/ the block benches), javboost/measure.py (reads the
raw files, prints the figures), javboost/model.py (the error-budget model
and its command bench), tools/ (block bench runner, logic netlister,
plots), tests/ (tests of measure.py and model.py on known waveforms and
closed forms and, in tests/cases/, on small ngspice runs), tests/faults/
(the planted faults), signoff/, doc/.
