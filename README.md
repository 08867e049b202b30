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
project's own review table is docs/review.md and its design failures are in
docs/design-notes.md.

## Results

RESULTS_TABLE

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
plots), tests/ (known-waveform tests of measure.py), signoff/, docs/.
