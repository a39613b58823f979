# hookback-dq: lane, tests, sign-off and plots
PYTHON ?= python3
CORNER ?= tt
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: deps lane test signoff sizing channel layout loop plots datasheet clean lint synth logic crossed flow

deps: build/.deps
build/.deps: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is required"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# signoff keeps a bench's output in its run folder, so the lane's progress is followed there
LANE_LOG = build/signoff/dq.sim.lane/spec/lane/$(CORNER)/command.log

lane: layout
	@signoff sim signoff/dq.toml lane --corner $(CORNER) & sim=$$!; \
	tail --pid=$$sim -F $(LANE_LOG) 2>/dev/null & \
	wait $$sim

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

# plots and the datasheet are drawn from the folders of one whole sign-off run
RUN ?= build/signoff/dq
UNIT_RUN ?= build/signoff/dfe_unit
RUN_NAME ?= sign-off run in $(RUN)

plots: layout
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py build/gds/dfe_unit.gds doc/plots/dfe_unit_layout.png --width 600
	$(PYTHON) benches/tb_channel.py
	for corner in tt ss ff; do \
		$(PYTHON) doc/plots/lane_eye.py $(RUN)/spec/lane/$$corner doc/plots/lane_eye_$$corner.png || exit 1; \
	done
	$(PYTHON) doc/plots/bathtub.py $(RUN)/spec/blocks/tt/slice.json doc/plots/bathtub_tt.png
	$(PYTHON) tb/train.py --slice $(RUN)/spec/blocks/tt/slice.json --out build/plots/train_tt.json \
		--trace build/plots/trace_tt.csv --dir build/plots/train
	$(PYTHON) doc/plots/training_trace.py build/plots/trace_tt.csv doc/plots/training_trace_tt.png \
		--title "tt, the slice measured in $(RUN_NAME), model, PRBS15"

datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) $(UNIT_RUN) --name '$(RUN_NAME)'

RTL = rtl/dq_pkg.sv rtl/word2to1.sv rtl/prbs_check.sv rtl/regs.sv rtl/train.sv rtl/dq_logic.sv

lint:
	verilator --lint-only -Wall --top-module dq_logic $(RTL)

synth:
	$(PYTHON) tb/synth.py

logic: deps
	$(PYTHON) tb/run_cases.py

# the logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
