# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all cells update-cells test signoff clean

all: cells

# Draw layouts into build/gds and write schematics into build/cells
cells:
	$(PYTHON) -m kiepair.build build/gds build/cells

# Copy freshly written schematics over the committed ones
update-cells: cells
	cp build/cells/*.spice cells/

test: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml

clean:
	rm -rf build
