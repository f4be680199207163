# ----------------------------------------------------------------------------
# Makefile: build, test and sign off dac6
# ----------------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/dac6.toml
LIMITS    := signoff/dac6.limits.toml
RECORD    := build/design/dac6.json
DERIVED   := build/design/bias_generator.json
DECODERS  := build/design/decoders.json
CELLS     := current_core unit_cell unit_cell_off dummy_cell bias_generator loads row_decoder column_decoder dac6
SUBCELLS  := $(filter-out current_core dac6,$(CELLS))
STAMP     := build/.installed
SIZING    := $(addprefix woolly_cells/,__init__.py spice.py tables.py pelgrom.py sizing.py drawn.py record.py \
                                    logic.py netlist.py benches/__init__.py benches/shared.py \
                                    benches/unit_cell_transition.py) \
             $(addprefix woolly_cells/templates/,gmid_sweep.sp.j2 pelgrom_mismatch.sp.j2 resistors.sp.j2 \
                                                 drawn_devices.sp.j2 inverter_bench.sp.j2 current_core.spice.j2 \
                                                 unit_cell.spice.j2 unit_cell_bench.sp.j2 unit_cell_sources.sp.j2)
NETLISTER := woolly_cells/netlist.py woolly_cells/record.py
LAYOUTER  := $(filter-out woolly_cells/layout/dac6.py,$(wildcard woolly_cells/layout/*.py)) woolly_cells/floorplan.py \
             woolly_cells/record.py
BENCHER   := woolly_cells/benches/__init__.py woolly_cells/benches/shared.py

NETLISTS  := $(CELLS:%=build/netlist/%.spice)
LAYOUTS   := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BENCH     := $(addprefix build/bench/,current_core.json bias_generator.json loads.json unit_cell.json decoders.json)

export PYTHONHASHSEED := 0

# A recipe that fails part-way must not leave a view that looks finished.
.DELETE_ON_ERROR:

.PHONY: all install tables pelgrom record decoders netlist layout extract bench doc rate steps test signoff clean

all: extract

# ---- installs --------------------------------------------------------------

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

install: $(STAMP)

# ---- sizing ----------------------------------------------------------------

tables: $(STAMP)
	$(PYTHON) -m woolly_cells.tables

pelgrom: $(STAMP)
	$(PYTHON) -m woolly_cells.pelgrom

$(RECORD): $(STAMP) $(SIZING) $(LIMITS)
	$(PYTHON) -m woolly_cells.sizing

record: $(RECORD)

# ---- views -----------------------------------------------------------------

# Each view is a file made from the record and its own generator, so that a
# stage remakes it only when one of them has changed.
build/netlist/%.spice: woolly_cells/templates/%.spice.j2 $(NETLISTER) $(RECORD)
	$(PYTHON) -m woolly_cells.netlist $(RECORD) $*

build/gds/%.gds: $(LAYOUTER) $(RECORD)
	$(PYTHON) -m woolly_cells.layout $(RECORD) $*

build/netlist/unit_cell_off.spice: woolly_cells/templates/unit_cell.spice.j2 $(NETLISTER) $(RECORD)
	$(PYTHON) -m woolly_cells.netlist $(RECORD) unit_cell_off

# The bias generator's capacitors are sized from the extracted current core,
# so it is drawn from the record that the decoupling step extends.
$(DERIVED): $(RECORD) build/extracted/current_core.spice woolly_cells/decoupling.py woolly_cells/drawn.py
	$(PYTHON) -m woolly_cells.decoupling $(RECORD)

build/netlist/bias_generator.spice: woolly_cells/templates/bias_generator.spice.j2 $(NETLISTER) $(DERIVED)
	$(PYTHON) -m woolly_cells.netlist $(DERIVED) bias_generator

build/gds/bias_generator.gds: $(LAYOUTER) $(DERIVED)
	$(PYTHON) -m woolly_cells.layout $(DERIVED) bias_generator

# The decoder strips drive the extracted cells' inputs, so they are sized from
# the extracted unit cell into a record of their own.
$(DECODERS): $(RECORD) build/extracted/unit_cell.spice woolly_cells/decoders.py woolly_cells/matrix.py \
             woolly_cells/benches/decoder_strip.py $(BENCHER) $(LAYOUTER) \
             $(addprefix woolly_cells/templates/,cell_inputs.sp.j2 decoder_bench.sp.j2 decoder_strip.spice.j2 \
                                                 row_decoder.spice.j2 column_decoder.spice.j2 inverter_bench.sp.j2)
	$(PYTHON) -m woolly_cells.decoders $(RECORD) $@

decoders: $(DECODERS)

build/netlist/row_decoder.spice build/netlist/column_decoder.spice: build/netlist/%.spice: \
        woolly_cells/templates/%.spice.j2 woolly_cells/templates/decoder_strip.spice.j2 $(NETLISTER) $(DECODERS)
	$(PYTHON) -m woolly_cells.netlist $(DECODERS) $*

build/gds/row_decoder.gds build/gds/column_decoder.gds: build/gds/%.gds: $(LAYOUTER) woolly_cells/matrix.py $(DECODERS)
	$(PYTHON) -m woolly_cells.layout $(DECODERS) $*

# The top places the drawn subcells and takes its sizes from all three records.
build/netlist/dac6.spice: woolly_cells/templates/dac6.spice.j2 $(NETLISTER) woolly_cells/matrix.py \
                          $(SUBCELLS:%=build/netlist/%.spice) $(DERIVED) $(DECODERS)
	$(PYTHON) -m woolly_cells.netlist $(DERIVED) $(DECODERS) dac6

build/gds/dac6.gds: woolly_cells/layout/dac6.py $(LAYOUTER) woolly_cells/matrix.py $(SUBCELLS:%=build/gds/%.gds) \
                    $(DERIVED) $(DECODERS)
	$(PYTHON) -m woolly_cells.layout $(DERIVED) $(DECODERS) dac6

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(CONFIG) $(LIMITS)
	signoff extract $(CONFIG) $*

build/bench/current_core.json: build/extracted/current_core.spice build/netlist/current_core.spice \
                               woolly_cells/benches/current_core.py $(BENCHER) woolly_cells/drawn.py \
                               woolly_cells/templates/current_core_bench.sp.j2 $(RECORD)
	$(PYTHON) -m woolly_cells.benches.current_core

build/bench/bias_generator.json: $(addprefix build/extracted/,bias_generator.spice current_core.spice loads.spice) \
                                 woolly_cells/benches/bias_generator.py $(BENCHER) woolly_cells/decoupling.py \
                                 woolly_cells/drawn.py \
                                 $(DERIVED) $(wildcard woolly_cells/templates/bias_*.sp.j2)
	$(PYTHON) -m woolly_cells.benches.bias_generator $(DERIVED)

build/bench/loads.json: build/extracted/loads.spice woolly_cells/benches/loads.py $(BENCHER) \
                        woolly_cells/templates/loads_bench.sp.j2 $(RECORD) $(LIMITS)
	$(PYTHON) -m woolly_cells.benches.loads

build/bench/unit_cell.json: build/extracted/unit_cell.spice $(wildcard woolly_cells/benches/unit_cell*.py) $(BENCHER) \
                            $(NETLISTER) $(RECORD) $(wildcard woolly_cells/templates/unit_cell*.j2) \
                            woolly_cells/templates/current_core.spice.j2
	$(PYTHON) -m woolly_cells.benches.unit_cell

build/bench/decoders.json: $(addprefix build/extracted/,row_decoder.spice column_decoder.spice) \
                           build/bench/unit_cell.json woolly_cells/benches/decoders.py \
                           woolly_cells/benches/decoder_strip.py $(BENCHER) $(DECODERS) \
                           woolly_cells/templates/decoder_bench.sp.j2 woolly_cells/templates/decoder_strip.spice.j2
	$(PYTHON) -m woolly_cells.benches.decoders

netlist: $(NETLISTS)

layout: $(LAYOUTS)

extract: $(EXTRACTED)

bench: $(BENCH)

doc: $(BENCH) $(DECODERS)
	$(PYTHON) -m woolly_cells.document $(DERIVED) $(DECODERS)

# ---- rate ------------------------------------------------------------------

# One transient and one DC sweep of the extracted top, timed on this machine.
# A rate is taken afresh at every call, and no other target depends on it.
rate: build/extracted/dac6.spice
	$(PYTHON) -m woolly_cells.benches.top_rate

# Each transient of the top at every largest time step of the study, outside CI.
steps: build/extracted/dac6.spice
	$(PYTHON) -m woolly_cells.benches.top_steps

# ---- checks ----------------------------------------------------------------

test: $(EXTRACTED)
	$(PYTHON) -m pytest -q

signoff: $(LAYOUTS) $(NETLISTS)
	signoff run $(CONFIG)

clean:
	rm -rf build
