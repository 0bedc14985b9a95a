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

# A stamp, because the environment's python is a link whose time is the
# interpreter's own.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlist: $(VENV)/installed
	$(PYTHON) tools/netlist.py $(LEAVES)

cosim:
	bash tools/build_cosim.sh

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: netlist cosim
	$(PYTHON) -m pytest -q -n auto tests

loop tuning ta: netlist cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block fits of the model at one corner, kept in build/fit_CORNER, and the
# model bench's runs on that fit, which the bench refuses if the corner's
# header or netlist has changed since. The fit alone measures no row, so
# signoff sim exits 1 after it and the fit file, written only by a whole fit,
# decides.
FIT := build/fit_$(CORNER)/spec/model/$(CORNER)/fit.json

fit: netlist cosim
	rm -rf build/fit_$(CORNER)
	-MODEL_FIT_ONLY=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/fit_$(CORNER)
	test -f $(FIT)

model: netlist cosim
	test -f $(FIT) || $(MAKE) fit CORNER=$(CORNER)
	MODEL_FIT_FROM=$(abspath $(FIT)) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER)

signoff: netlist cosim
	signoff run $(CONFIG)

# Not built yet: each stands in signoff/pending.
budget wireload-x2 datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
