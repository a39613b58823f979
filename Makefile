# hookback-dq: lane, tests, sign-off and plots
PYTHON ?= python3
CORNER ?= tt
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: deps lane test signoff sizing channel layout loop plots clean lint synth logic crossed

deps: build/.deps
build/.deps: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is required"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

lane: layout
	signoff sim signoff/dq.toml lane --corner $(CORNER)

test: deps lint synth
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/dfe_unit.toml
	signoff run signoff/dq.toml

sizing: deps
	$(PYTHON) sizing/sweep.py --out build/sizing

channel: deps
	$(PYTHON) benches/tb_channel.py

layout: deps
	$(PYTHON) layout/dfe_unit.py

# the two-unit loop on the extracted DFE unit
loop: layout
	signoff sim signoff/dfe_unit.toml loop --corner $(CORNER)

crossed: deps
	$(PYTHON) benches/crossed.py --dir build/crossed

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots: layout
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py build/gds/dfe_unit.gds doc/plots/dfe_unit_layout.png --width 600
	$(PYTHON) benches/tb_channel.py
	$(PYTHON) doc/plots/lane_eye.py build/signoff/dq.sim.lane/spec/lane/tt doc/plots/lane_eye_tt.png
	$(PYTHON) doc/plots/bathtub.py --prbs 15 tests/cases/slice_tt.json doc/plots/bathtub_tt.png
	$(PYTHON) tb/train.py --slice tests/cases/slice_tt.json --out build/plots/train_tt.json \
		--trace build/plots/trace_tt.csv --dir build/plots/train
	$(PYTHON) doc/plots/training_trace.py build/plots/trace_tt.csv doc/plots/training_trace_tt.png \
		--title "tests/cases/slice_tt.json, tt, schematic pulse responses, PRBS15"

RTL = rtl/dq_pkg.sv rtl/word2to1.sv rtl/prbs_check.sv rtl/regs.sv rtl/train.sv rtl/dq_logic.sv

lint:
	verilator --lint-only -Wall --top-module dq_logic $(RTL)

synth:
	$(PYTHON) tb/synth.py

logic: deps
	$(PYTHON) tb/run_cases.py

clean:
	rm -rf build
