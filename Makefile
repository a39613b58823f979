# hookback-dq: lane, tests, sign-off and plots
PYTHON ?= python3
CORNER ?= tt
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: deps lane test signoff sizing channel loop plots clean

deps: build/.deps
build/.deps: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is required"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

lane: deps
	signoff sim signoff/dq.toml lane --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run signoff/dq.toml

sizing: deps
	$(PYTHON) sizing/sweep.py --out build/sizing

channel: deps
	$(PYTHON) benches/tb_channel.py

loop: deps
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop/$(CORNER)

plots: deps
	$(PYTHON) benches/tb_channel.py
	$(PYTHON) doc/plots/lane_eye.py build/signoff/dq.sim.lane/spec/lane/tt doc/plots/lane_eye_tt.png

clean:
	rm -rf build
