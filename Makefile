# ------------------------------------------------------------------------------
# Makefile    snepll build, benches and tests
# ------------------------------------------------------------------------------

CORNER  ?= tt
CONFIG  := signoff/snepll.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
LEAVES  := refbuf ta_cell ta_enable pfd cp lf vco_stage div23 bias outbuf dutydet lockdet track

# Benches started by signoff call python3, so the environment's comes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlist cosim test loop tuning ta fit model budget wireload-x2 datasheet signoff clean

all: netlist cosim

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlist: $(PYTHON)
	$(PYTHON) tools/netlist.py $(LEAVES)

cosim:
	bash tools/build_cosim.sh

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: netlist cosim
	$(PYTHON) -m pytest -q tests

loop tuning ta: netlist cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: netlist cosim
	signoff run $(CONFIG)

# Not built yet: each stands in signoff/pending.
fit model budget wireload-x2 datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
