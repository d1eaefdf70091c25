# kiepair

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all cells test signoff clean

all: cells

cells:
	$(PYTHON) -m kiepair.build build/gds cells

test: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/dac6.toml

clean:
	rm -rf build
