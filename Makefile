# Build products for the simulations, all under build/

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

SEQUENCER_RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: build cosim-check test-rtl

build: build/sequencer_cosim.vvp cosim-check build/gds/pixel_tile.gds

# The deck reaches this file as $ROOT/build/sequencer_cosim.vvp. Keep its name in lower
# case, because ngspice lowers the case of sim_args.
build/sequencer_cosim.vvp: $(SEQUENCER_RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_RTL)

# d_cosim loads ivlng and libvvp from ngspice's own lib folder. A missing one would abort
# ngspice in the middle of a run, so report it here instead.
cosim-check:
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
		test -f $(NGSPICE_LIB)/$$file || { echo "missing $(NGSPICE_LIB)/$$file: ngspice needs Icarus support for d_cosim"; exit 1; }; \
	done

build/tb_sequencer_cosim.vvp: $(SEQUENCER_RTL) tests/rtl/tb_sequencer_cosim.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s tb_sequencer_cosim -o $@ $(SEQUENCER_RTL) tests/rtl/tb_sequencer_cosim.sv

test-rtl: build/tb_sequencer_cosim.vvp
	$(VVP) -n build/tb_sequencer_cosim.vvp

# Sequencer bench against its row table, and the reset test
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# Pixel tile layout, drawn under a Python that has the klayout module

PYTHON_EXE ?= python3

.PHONY: gds tile-png

gds: build/gds/pixel_tile.gds

build/gds/pixel_tile.gds: layout/pixel_tile.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/pixel_tile.py $@

tile-png: build/gds/pixel_tile.gds layout/plot_tile.py
	$(PYTHON_EXE) layout/plot_tile.py build/gds/pixel_tile.gds doc/pixel_tile.png

# Set-up, the typical column run and the whole check

PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COLUMN_RUN = build/signoff/readout.sim.column/spec/column/tt_3v3_27c

.PHONY: deps column test pytest signoff

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# signoff prints nothing until the run ends, about 3 minutes later.
column: build deps
	@echo "column bench at tt_3v3_27c, about 3 minutes"
	signoff sim signoff/readout.toml column --corner tt_3v3_27c --samples 0
	$(PYTHON) -m readout.plot $(COLUMN_RUN)/column.txt build/column_frames.png
	@echo "plot: build/column_frames.png"

# High-gain gain against the reset pedestal over the column bench's 30 samples at tt
# (about 12 minutes on 8 cores, outside CI)
.PHONY: column-spread
column-spread: build deps
	signoff sim signoff/readout.toml column --corner tt_3v3_27c --samples 30
	$(PYTHON) -m benches.column_spread build/signoff/readout.sim.column

# Regenerates model/column_spread.json, the column's gain sigma over the same samples,
# which the model bench compares its own with at tt. JOBS=N limits signoff's cores.
.PHONY: column-spread-reference
column-spread-reference: build deps
	$(PYTHON) -m benches.column_spread --reference $(if $(JOBS),--jobs $(JOBS))

# Short benches at the crossings of the corners, outside CI, on 3 cores at most
.PHONY: crossings
crossings: build
	$(PYTHON) -m benches.crossings --jobs 3

# Supplied levels, reference current, load and detector of the column at the three
# corners, outside CI, on 3 cores at most. RECORDS names the whole run whose model
# and noise records the model figures use.
.PHONY: interface
interface: build deps
	$(PYTHON) -m benches.interface --jobs 3 $(if $(RECORDS),--records $(RECORDS))

# Long integrations and an array of rows, outside CI on 3 cores. RECORDS is the whole
# run whose model and noise benches give the full wells and the read noise.
RECORDS ?= build/signoff/readout
RECORDS_NAME ?= $(RECORDS)

.PHONY: drift column-line pixel-rows
drift: build deps
	$(PYTHON) -m benches.drift --records $(RECORDS) --records-name "$(RECORDS_NAME)"

column-line: build deps
	$(PYTHON) -m benches.column_line

# The further rows of column-line, regenerated from spice/pixel.spice
pixel-rows:
	$(PYTHON) -m benches.pixel_rows

pytest: build deps
	$(PYTHON) -m pytest -q tests

signoff: build deps
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# Sequencer through the stock OpenROAD flow, run under build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# Model sweeps and the datasheet, from the records of the last whole runs
# (signoff run on both configurations, or make signoff)
.PHONY: model model-reference datasheet
model: deps
	$(PYTHON) -m model.sweeps build/signoff/readout

# Regenerates model/typical.json, the typical range ratio of the stretch row
model-reference: build deps
	$(PYTHON) -m model.reference

# Parameters of the behavioural column model (model/column.sv) from the model bench at the
# three corners and the noise bench of the last whole run, and the records they come from,
# trimmed, for the test that writes the file again
.PHONY: behavioural-parameters
# The revision is taken before the old records go, which would mark the tree dirty.
behavioural-parameters: deps
	revision=$$(git describe --always --dirty) && rm -rf tests/cases/behavioural_run && \
	$(PYTHON) -m model.export_sv build/signoff/readout model/column_parameters.svh --revision $$revision \
		--records tests/cases/behavioural_run

datasheet: model tile-png
	$(PYTHON) -m doc.datasheet build/signoff/readout build/signoff/tile
	$(PYTHON) -m readout.plot build/signoff/readout/spec/column/tt_3v3_27c/column.txt doc/column_frames.png
