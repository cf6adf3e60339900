PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
CONFIG := signoff/godohertyarray.toml

.PHONY: all venv tables logic codes typ corners mismatch blocks testmode datasheet check signoff clean

all: tables logic codes

$(PY):
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt

venv: $(PY)

tables: $(PY)
	$(PY) tools/device_tables.py

logic: build/logic/sequencer.vvp

build/logic/sequencer.vvp: logic/sequencer.sv logic/sequencer_cosim.sv logic/code_rows.svh
	mkdir -p build/logic
	iverilog -g2012 -I logic -o $@ logic/sequencer_cosim.sv logic/sequencer.sv

# generated views, rebuilt here and compared with the committed ones by sign-off
codes: $(PY)
	mkdir -p build/logic build/codes
	$(PY) tools/code_table.py --svh build/logic/code_rows.svh > build/codes/table.csv
	$(PY) tools/bench_codes.py --out build/codes

typ: all
	$(PY) tools/run_bench.py sweep --corner tt --record results/typ.csv

corners: all
	$(PY) tools/run_bench.py pa --corner $(CORNERS) --crossed --record results/corners.csv

mismatch: all
	$(PY) tools/run_bench.py pa --corner tt --seeds 1 2 3 4 5 --record results/mismatch.csv

blocks: all
	for bench in combiner bias_step detector cell_tail tout_settle buffer_loop seq_cosim; do \
		$(PY) tools/run_bench.py $$bench --corner $(CORNERS) --record results/blocks/$$bench.csv || exit 1; \
	done

testmode: all
	$(PY) tools/run_bench.py seq_cosim --corner tt
	$(PY) tools/run_bench.py testmode --corner tt --record results/testmode.csv

check: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

datasheet: $(PY)
	$(PY) tools/datasheet.py

clean:
	rm -rf build
