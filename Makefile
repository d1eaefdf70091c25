# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all packages cells update-cells check-rings check-pair test signoff clean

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

# Draw layouts into build/gds and write schematics into build/cells
cells: packages
	$(PYTHON) -m kiepair.build build/gds build/cells

# Copy freshly written schematics over the committed ones
update-cells: cells
	cp build/cells/*.spice cells/

# Check the guard ring of every library cell
check-rings: cells
	$(PYTHON) -m kiepair.blocks.primitives rings build/gds

# Run the pair bench through signoff sim at every corner, because signoff run
# stops a deck that never uses {vdd} and the pair has no supply
check-pair: cells
	@mkdir -p build/check-pair
	@for corner in tt ss ff; do \
		signoff sim signoff/primitives.toml pair --corner $$corner > build/check-pair/$$corner.txt 2>&1; \
		status=$$?; \
		cat build/check-pair/$$corner.txt; \
		if [ $$status -ne 0 ] || ! grep -q "^row pair_offset, met: " build/check-pair/$$corner.txt; then \
			echo "pair offset FAIL at $$corner"; exit 1; \
		fi; \
	done; \
	echo "pair offset PASS at tt, ss and ff"

test: cells check-rings check-pair
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml
	signoff run signoff/primitives.toml

clean:
	rm -rf build
