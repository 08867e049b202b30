# javboost: build the logic netlist, run a bench, run the tests.
#   make logic                  jb_ctrl.sv -> Yosys -> build/logic/jb_ctrl.spice
#   make main                   the regulate bench at tt; prints its figures, writes build/main/vout.png
#   make bench B=ramp C=tt      one whole-IP bench at one corner (signoff sim)
#   make block D=pump C=ss      one block bench (benches/blocks/D.sp) at one corner
#   make blocks                 every block bench at tt, ss and ff, log in build/blocks/results.txt
#   make crossings              each block's shortest bench and the stress bench at the crossing corners (outside CI)
#   make cases                  the test raw files in tests/cases/ from the decks beside them
#   make layout                 build/layout/jb_pump.gds; prints the drawn well areas for javboost.sp
#   make layout-plot            doc/plots/jb_pump_layout.png from that GDS
#   make records                the model's sweeps (load, supply, temperature), doc/model-records.md
#   make test                   the project's tests (pytest)
#   make signoff                the whole sign-off run (what CI runs)
PYTHON ?= python3
CFG    := signoff/javboost.toml
B ?= regulate
C ?= tt

LOGIC := build/logic/jb_ctrl.spice build/logic/bench_cells.spice

.PHONY: logic main bench block blocks crossings test signoff clean pydeps plots cases layout layout-plot records

# the Python packages the project imports (PyPI)
pydeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

logic: $(LOGIC)

build/logic/jb_ctrl.json: logic/jb_ctrl.sv logic/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c logic/synth.tcl

build/logic/jb_ctrl.spice: build/logic/jb_ctrl.json tools/sv2spice.py
	$(PYTHON) tools/sv2spice.py $< jb_ctrl "VDD VSS CLK EN CMP GCLK DIS CEN" $@

build/logic/bench_cells.spice: tools/sv2spice.py
	mkdir -p build/logic
	$(PYTHON) tools/sv2spice.py --cells "sky130_fd_sc_hd__buf_2" $@

main: logic pydeps
	signoff sim $(CFG) regulate --corner tt
	mkdir -p build/main
	$(PYTHON) tools/plot.py vout build/main/vout.png "regulate bench, tt, schematic" build/signoff/javboost.sim.regulate/spec/regulate/tt/regulate.raw

bench: logic
	signoff sim $(CFG) $(B) --corner $(C)

block: logic
	tools/blockrun benches/blocks/$(D).sp $(C)

blocks: logic
	mkdir -p build/blocks
	: > build/blocks/results.txt
	for d in benches/blocks/*.sp; do for c in tt ss ff; do \
	  echo "== $$d $$c" >> build/blocks/results.txt; \
	  tools/blockrun $$d $$c >> build/blocks/results.txt 2>&1 || echo "FAILED $$d $$c" >> build/blocks/results.txt; \
	done; done
	cat build/blocks/results.txt

# crossings of process, supply, temperature and passives (tools/blockrun):
# the shortest deck of each block that shows it working, and the whole-IP
# stress bench with its post script. Three jobs at a time, stress runs first
# because they take longest. Log in build/crossings/results.txt, figures in
# doc/crossings.md.
CROSSING_CORNERS := ss_passives_high ff_low_supply ff_passives_low
CROSSING_DECKS   := benches/stress.sp benches/blocks/pump_ramp.sp benches/blocks/clkgen.sp \
                    benches/blocks/output.sp benches/blocks/comparator.sp benches/blocks/divider.sp

crossings: logic
	mkdir -p build/crossings
	for d in $(CROSSING_DECKS); do for c in $(CROSSING_CORNERS); do echo "$$d $$c"; done; done | \
	  xargs -P 3 -L 1 sh -c 'n=$$(basename $$0 .sp)_$$1; \
	    post=; [ $$0 = benches/stress.sp ] && post="python3 javboost/measure.py stress"; \
	    { echo "== $$0 $$1"; POST="$$post" tools/blockrun $$0 $$1 build/crossings/$$n 2>&1 || echo "FAILED $$0 $$1"; } \
	    > build/crossings/$$n.txt'
	for d in $(CROSSING_DECKS); do for c in $(CROSSING_CORNERS); do \
	  cat build/crossings/$$(basename $$d .sp)_$$c.txt; done; done > build/crossings/results.txt
	cat build/crossings/results.txt

# doc/plots/: the datasheet's curves, drawn from the raw files of the last
# whole sign-off run (make signoff, or CI's) in RUN
RUN ?= build/signoff/javboost/spec
plots: pydeps
	mkdir -p doc/plots
	$(PYTHON) tools/plot.py vout doc/plots/regulate.png "regulate bench (ramp, then 2 us at 10 uA), extracted pump core" \
	  $(RUN)/regulate/tt/regulate.raw:tt $(RUN)/regulate/ss/regulate.raw:ss $(RUN)/regulate/ff/regulate.raw:ff
	$(PYTHON) tools/plot.py vout doc/plots/disable.png "disable bench, tt, extracted pump core" $(RUN)/disable/tt/disable.raw
	$(PYTHON) tools/plot.py vout doc/plots/restart.png "restart bench, tt, extracted pump core" $(RUN)/restart/tt/restart.raw
	$(PYTHON) tools/plot.py cycle doc/plots/limit_cycle.png "model bench, tt: transistors (extracted pump core) and model" \
	  $(RUN)/model/tt/regulate/regulate.raw $(RUN)/model/tt/model_vout.txt

# the drawn pump core; both scripts need the Python that has KLayout's module (PYTHON_EXE)
layout:
	$(PYTHON_EXE) layout/draw_jb_pump.py build/layout/jb_pump.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_jb_pump.py build/layout/jb_pump.gds doc/plots/jb_pump_layout.png

# the model's records: its block fits at the three corners, and at tt against
# supply and temperature (signoff sim --at), three runs at a time, then the
# model's sweeps. The configuration is signoff/javboost.toml's cells with one
# command bench.
MODEL_CELLS := "jb_pump", "jb_clkgen", "jb_output", "jb_divider", "jb_comparator", "jb_ctrl"
records: logic layout pydeps
	mkdir -p build/records
	sed -e '/^\[\[bench\]\]/,$$d' signoff/javboost.toml > build/records/records.toml
	printf '[[bench]]\nname = "model_blocks"\ncommand = "python3 javboost/model.py blocks"\ncell = [%s]\nminutes = 60\n' \
	  '$(MODEL_CELLS)' >> build/records/records.toml
	printf '%s\n' "--corner tt --out build/records/tt" "--corner ss --out build/records/ss" \
	  "--corner ff --out build/records/ff" "--corner tt --at vdd=1.62,1.98 --out build/records/tt_supply" \
	  "--corner tt --at temp=-40,125 --out build/records/tt_temp" | \
	  xargs -P 3 -L 1 signoff sim build/records/records.toml model_blocks || echo "records: a point failed; doc/model-records.md lists it"
	$(PYTHON) javboost/model.py records build/records doc/model-records.md doc/plots/model_records.png

# tests/cases/NAME.raw is written by ngspice from tests/cases/NAME.sp
CASES := rc_cross sawtooth supply bursts

cases:
	mkdir -p build/cases
	cd tests/cases && for d in $(CASES); do \
	  rm -f $$d.raw; \
	  ngspice -b $$d.sp > ../../build/cases/$$d.log 2>&1 && test -s $$d.raw || exit 1; \
	done

test: pydeps
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CFG)

clean:
	rm -rf build
