# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all packages cells update-cells check-rings test signoff clean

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

test: cells check-rings
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml
	signoff run signoff/primitives.toml

clean:
	rm -rf build
