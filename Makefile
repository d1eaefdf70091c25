# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find kiepair -name '*.py')

.PHONY: all packages lint cells cells-dac6 cells-primitives extract-dac6 update-cells check-rings check-rings-dac6 check-centroid \
	check-centroid-dac6 check-gate-metal check-gate-metal-dac6 check-supply-dac6 check-acm study-array study-steering study test signoff clean

all: cells extract-dac6

# Install the pinned Python packages when one is missing or at another version
packages:
	@$(PYTHON) -m kiepair.packages requirements.txt; status=$$?; \
	if [ $$status -eq 1 ]; then \
		$(PYTHON) -m pip install --disable-pip-version-check -r requirements.txt && \
		$(PYTHON) -m kiepair.packages requirements.txt; \
	else \
		exit $$status; \
	fi

# Run the linter over the library and its tests
lint: packages
	$(PYTHON) -m pyflakes kiepair tests

# Draw layouts into build/gds and write schematics into build/cells, one stamp a configuration
cells: cells-dac6 cells-primitives

cells-dac6: packages build/dac6.stamp

cells-primitives: packages build/primitives.stamp

build/%.stamp: $(SOURCES)
	$(PYTHON) -m kiepair.build build/gds build/cells $*
	touch $@

# Extract dac6 with signoff and join its VSS pieces into the netlist that sign-off simulates
extract-dac6: build/own/dac6.spice

build/own/dac6.spice: build/dac6.stamp
	signoff extract signoff/dac6.toml dac6 -D own_extraction=
	mkdir -p build/own
	$(PYTHON) -m kiepair.netlist.ground build/extracted/dac6.spice $@

# Copy freshly written schematics over the committed ones
update-cells: cells
	cp build/cells/*.spice cells/

# Check the guard ring of every library cell
check-rings: cells-primitives
	$(PYTHON) -m kiepair.blocks.primitives rings build/gds

# Check the substrate rings of dac6 (array with its bias slice, switch row, driver row) and the drivers' n-well ring
check-rings-dac6: cells-dac6
	$(PYTHON) -m kiepair.rings build/gds/dac6.gds dac6 --implant psdm --rings 3
	$(PYTHON) -m kiepair.rings build/gds/dac6.gds dac6 --implant nsdm --rings 1

# Check that every group of the 5 x 5 array is centred on its dummy ring
check-centroid: cells-primitives
	$(PYTHON) -m kiepair.verify.centroid build/gds/nfet_array5.gds nfet_array5 D0=1 D1=2 D2=4 D3=8 D4=10

# Check that every bit of dac6 is centred on its dummy ring, the switches on the bit nets set aside
check-centroid-dac6: cells-dac6
	$(PYTHON) -m kiepair.verify.centroid build/gds/dac6.gds dac6 N0=1 N1=2 N2=4 N3=8 N4=16 N5=32 --gates IREF ICAS

# Check that every unit of the 5 x 5 array sees the same metal over its gates
check-gate-metal: cells-primitives
	$(PYTHON) -m kiepair.verify.gate_metal build/gds/nfet_array5.gds nfet_array5 D0 D1 D2 D3 D4

# Check that every unit of dac6 sees the same metal over its gates
check-gate-metal-dac6: cells-dac6
	$(PYTHON) -m kiepair.verify.gate_metal build/gds/dac6.gds dac6 N0 N1 N2 N3 N4 N5 --gates IREF ICAS

# Check that every tap, ring and n-well ring of dac6 reaches its supply pin in metal
check-supply-dac6: cells-dac6
	$(PYTHON) -m kiepair.verify.supply build/gds/dac6.gds dac6

# Compare common-centroid and row-order errors under gradients
study-array: cells-primitives cells-dac6
	$(PYTHON) -m kiepair.study.array doc/array_study.rst nfet_array5=build/gds/nfet_array5.gds \
		dac6_array=build/gds/dac6_array.gds

# Size the dac6 switch pairs and choose the latch driver from schematic runs at tt, ss and ff
study-steering: packages cells-dac6
	$(PYTHON) -m kiepair.study.steering

# Size the dac6 unit, weigh its noise, set the mirrors' mismatch beside sign-off runs, then fit the ACM model
study: packages cells
	$(PYTHON) -m kiepair.study.sizing
	$(PYTHON) -m kiepair.study.noise
	$(PYTHON) -m kiepair.study.mirrors --clone . --run
	$(PYTHON) -m kiepair.study.acm

# Run the short ACM study: the 2/8 source of the first dac6 unit at tt and five inversion levels
check-acm: packages
	$(PYTHON) -m kiepair.study.acm --short

# Run the tests on the cells that make drew
test: lint cells check-rings check-rings-dac6 check-centroid check-centroid-dac6 check-gate-metal \
	check-gate-metal-dac6 check-supply-dac6 check-acm
	KIEPAIR_BUILD=$(CURDIR)/build $(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml
	signoff run signoff/primitives.toml

clean:
	rm -rf build
