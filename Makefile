SHELL := /bin/bash
.DELETE_ON_ERROR:
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNERS := tt,ss_hot,ss_cold,ff_cold
CONFIG := signoff/godohertyarray.toml
JOBS ?= 4
SIM := signoff sim -j $(JOBS) $(CONFIG)
BLOCK_BENCHES := cell_tail buffer_loop tout_settle seq_cosim code_step bias_loops bias_loop_ac way_isolation detector rfout_term combiner bias_step driver_lag
CROSSED_BENCHES := pa cell_tail buffer_loop tout_settle seq_cosim code_step bias_loops detector rfout_term testmode test_exit trstn_clear

.PHONY: all venv tables logic codes typ corners mismatch blocks crossed testmode steps model evm schematic datasheet record check signoff layout clean

GDS := build/gds/array_main.gds
EXTRACTED := build/extracted/array_main_sim.spice
PREDISTORTION := build/model/predistortion.csv

all: tables logic codes $(EXTRACTED) $(PREDISTORTION)

$(PY):
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt

venv: $(PY)

tables:
	signoff sim $(CONFIG) tables --corner tt --samples 0 --out build/signoff/tables

logic: build/logic/sequencer.vvp

build/logic/sequencer.vvp: logic/sequencer.sv logic/sequencer_cosim.sv logic/code_rows.svh
	mkdir -p build/logic
	iverilog -g2012 -I logic -o $@ logic/sequencer_cosim.sv logic/sequencer.sv

# generated views, rebuilt here and compared with the committed ones by sign-off
codes: $(PY)
	mkdir -p build/logic build/codes
	$(PY) tools/code_table.py --svh build/logic/code_rows.svh > build/codes/table.csv
	$(PY) tools/bench_codes.py --out build/codes

# the code sweep at tt needs the logic, the bench codes and way 1's extraction, not the model. the
# run is one ngspice job of about seven minutes with no output of its own, so the elapsed time is
# printed every minute, and the figures come out as a table
typ: logic codes $(EXTRACTED)
	@echo "typ: the Doherty code sweep at tt, one ngspice run (about 7 minutes on one core)"
	@signoff sim $(CONFIG) sweep --corner tt --samples 0 --out build/signoff/typ > build/typ.log 2>&1 & run=$$!; \
	  start=$$(date +%s); \
	  while kill -0 $$run 2>/dev/null; do sleep 5; elapsed=$$(( $$(date +%s) - start )); \
	    if [ $$(( elapsed % 60 )) -lt 5 ]; then echo "typ: sweep running, $$(( elapsed / 60 )) min"; fi; done; \
	  wait $$run || { cat build/typ.log; exit 1; }
	@grep "^row " build/typ.log
	$(PYTHON) tools/typ_table.py build/signoff/typ/spec/sweep/tt/post.log | tee results/typ.txt
	cp build/signoff/typ/spec/values.csv results/typ.csv

corners: all
	$(SIM) pa --corner $(CORNERS) --samples 0 --out build/signoff/corners | tee results/corners.txt
	cp build/signoff/corners/spec/values.csv results/corners.csv

mismatch: all
	$(SIM) pa --corner tt --samples 5 --out build/signoff/mismatch | tee results/mismatch.txt
	cp build/signoff/mismatch/spec/values.csv results/mismatch.csv

blocks: all
	$(SIM) $(BLOCK_BENCHES) --corner $(CORNERS) --samples 0 --out build/signoff/blocks | tee results/blocks.txt
	cp build/signoff/blocks/spec/values.csv results/blocks.csv

crossed: all
	signoff sim signoff/crossed.toml $(CROSSED_BENCHES) --out build/signoff/crossed | tee results/crossed.txt
	cp build/signoff/crossed/spec/values.csv results/crossed.csv

testmode: all
	$(SIM) seq_cosim testmode --corner tt --samples 0 --out build/signoff/testmode | tee results/testmode.txt
	cp build/signoff/testmode/spec/values.csv results/testmode.csv

# every code step of the table both ways, way 1's carries and a code stream, at tt and ff_cold.
# about 15 to 40 minutes a run; no row reads it, so the record is sign-off's summary in
# results/steps.txt, failures included, and each finished run's figures (every state's peak Vce
# and codes) in results/steps/
STEP_BENCHES := steps_up steps_down steps_carry steps_stream
steps: logic codes $(EXTRACTED)
	-signoff sim -j 8 $(CONFIG) $(STEP_BENCHES) --corner tt,ff_cold --samples 0 --out build/signoff/steps | tee results/steps.txt
	rm -rf results/steps && mkdir -p results/steps
	for log in build/signoff/steps/spec/*/*/post.log; do \
	  run=$${log#build/signoff/steps/spec/}; cp $$log results/steps/$$(dirname $$run | tr / _).txt; \
	done

# the error model at every corner, and the EVM at ss_hot over three mismatch samples
model: all
	$(SIM) model --corner $(CORNERS) --samples 0 --out build/signoff/model | tee build/signoff/model.txt

evm: all
	$(SIM) evm --corner ss_hot --samples 3 --out build/signoff/evm | tee build/signoff/evm.txt

# the whole-amplifier rows with way 1 from its schematic, recorded for the datasheet's second column.
# the combiner is tuned for the drawn array's wiring, so rows may miss here; they are recorded as
# they come, and the sim's own verdict is printed above the record
schematic: all
	-$(SIM) pa idle model --corner $(CORNERS) --samples 0 --schematic --out build/schematic/godohertyarray | tee build/schematic.txt
	$(PY) tools/record.py build/schematic --into results/schematic --config godohertyarray

# the typical-corner predistortion table, from the model's walk at tt on the extracted array;
# sign-off compares it with the committed model/predistortion.csv
$(PREDISTORTION): $(EXTRACTED) build/logic/sequencer.vvp circuit/*.sp benches/lib/*.inc model/*.py tools/code_table.py | $(PY)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model_tt
	$(PY) model/predistortion.py --walk build/signoff/model_tt/spec/model/tt --out $@

# the tests need the venv and nothing simulated
check: $(PY)
	$(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the drawn main-way array and the extraction that the whole-amplifier benches simulate. Magic
# gives each MOS finger as a device of its own, 1,002 in all, which made a pa run two to three
# times slower, so the fingers are merged back into the schematic's multi-finger devices with every
# parasitic capacitor kept, and the npn lines get the schematic's selft = 0. Magic extracts no
# inductance, so the collector buses' ladder estimated from their geometry is written beside it.
# signoff takes only kit devices, resistors and capacitors in an extraction, so the ladder cannot
# go into the netlist that the benches simulate, and the top level carries its lumped equivalent
$(GDS): tools/layout_array_main.py | $(PY)
	$(PY) tools/layout_array_main.py --no-picture

$(EXTRACTED): $(GDS) circuit/array_main.sp tools/merge_fingers.py tools/bus_ladder.py
	signoff extract signoff/array_main.toml array_main
	$(PY) tools/merge_fingers.py build/extracted/array_main.spice > $@
	$(PY) tools/bus_ladder.py $@ > build/extracted/array_main_ladder.spice

layout: $(PY)
	$(PY) tools/layout_array_main.py
	signoff run signoff/array_main.toml

datasheet: $(PY)
	$(PY) tools/datasheet.py

# copies a finished sign-off run's figures into results/signoff/ for the datasheet
RUN ?= build/signoff
record: $(PY)
	$(PY) tools/record.py $(RUN)

clean:
	rm -rf build
