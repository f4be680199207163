# ----------------------------------------------------------------------------
# Makefile: build, test and sign off dac6
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/dac6.toml
RECORD  := build/design/dac6.json
CELLS   := current_core dummy_cell
STAMP   := build/.installed
SIZING  := $(addprefix woolly_cells/,spice.py tables.py pelgrom.py sizing.py record.py)

export PYTHONHASHSEED := 0

.PHONY: all install tables pelgrom record netlist layout extract bench doc test signoff clean

all: layout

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

$(RECORD): $(STAMP) $(SIZING) signoff/dac6.limits.toml
	$(PYTHON) -m woolly_cells.sizing

record: $(RECORD)

# ---- views -----------------------------------------------------------------

netlist: $(RECORD)
	$(PYTHON) -m woolly_cells.netlist $(RECORD)

layout: netlist
	$(PYTHON) -m woolly_cells.layout $(RECORD)

extract: layout
	signoff extract $(CONFIG) $(CELLS)

bench: extract
	$(PYTHON) -m woolly_cells.bench

doc: bench
	$(PYTHON) -m woolly_cells.document $(RECORD)

# ---- checks ----------------------------------------------------------------

test: extract
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
