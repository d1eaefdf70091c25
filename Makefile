# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find kiepair -name '*.py')

.PHONY: all packages cells cells-dac6 cells-primitives update-cells check-rings check-centroid check-acm study-array study test \
	signoff clean

all: cells

# Install the pinned Python packages when one is missing or at another version
packages:
	@$(PYTHON) -m kiepair.packages requirements.txt; status=$$?; \
	if [ $$status -eq 1 ]; then \
		$(PYTHON) -m pip install --disable-pip-version-check -r requirements.txt && \
		$(PYTHON) -m kiepair.packages requirements.txt; \
	else \
		exit $$status; \
	fi

# Draw layouts into build/gds and write schematics into build/cells, one stamp a configuration
cells: cells-dac6 cells-primitives

cells-dac6: packages build/dac6.stamp

cells-primitives: packages build/primitives.stamp

build/%.stamp: $(SOURCES)
	$(PYTHON) -m kiepair.build build/gds build/cells $*
	touch $@

# Copy freshly written schematics over the committed ones
update-cells: cells
	cp build/cells/*.spice cells/

# Check the guard ring of every library cell
check-rings: cells-primitives
	$(PYTHON) -m kiepair.blocks.primitives rings build/gds

# Check that every group of the 5 x 5 array is centred on its dummy ring
check-centroid: cells-primitives
	$(PYTHON) -m kiepair.verify.centroid build/gds/nfet_array5.gds nfet_array5 D0 D1 D2 D3 D4

# Compare common-centroid and row-order errors under gradients
study-array: cells-primitives
	$(PYTHON) -m kiepair.study.array build/gds/nfet_array5.gds doc/array_study.rst

# Fit the ACM model to ngspice and compare it with the mirror runs
study: packages
	$(PYTHON) -m kiepair.study.acm

# Run the short ACM study: the dac6 unit source at tt and five inversion levels
check-acm: packages
	$(PYTHON) -m kiepair.study.acm --short

# Run the tests on the cells that make drew
test: cells check-rings check-centroid check-acm
	KIEPAIR_BUILD=$(CURDIR)/build $(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml
	signoff run signoff/primitives.toml

clean:
	rm -rf build
