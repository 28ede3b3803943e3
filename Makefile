# ---------------------------------------------------------------------------
# Makefile  nerve-split build, tests and sign-off
# ---------------------------------------------------------------------------
CONFIG  := signoff/nerve_split.toml

# Every target runs in the project's own virtual environment, made from
# requirements.txt on first use. Bench post scripts call python3 from the
# PATH, so the environment goes first there too.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlists layout plots-layout plots-model plots model-params offset-campaign test pattern logic cellsizing tables flow signoff clean

all: netlists layout test

# ---------------------------------------------------------------- environment
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- generated files
netlists: venv
	$(PYTHON) -m nerve_split.netlists spice/ns_macro.sp
	$(PYTHON) -m nerve_split.sequence benches/stimulus

# ---------------------------------------------------------------- layout
layout: venv
	$(PYTHON) layout/ns_layout.py build/gds

plots-layout: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc

# ---------------------------------------------------------------- read-failure model
# The model bench at typical over the supply grid and at the other corners
# on their own conditions; each run leaves its fitted parameters, and
# collect writes one committed table a corner. One run at a time, since each
# runs its decks side by side on the machine's cores.
MODEL_SUPPLIES := 0.8,0.9,1.0,1.08,1.2,1.32
MODEL_CORNERS  := slow,fast,sf,fs
MODEL_RUNS     := build/model-params

model-params: venv
	rm -rf $(MODEL_RUNS)
	signoff sim $(CONFIG) model --corner typ --at vdd=$(MODEL_SUPPLIES) -j 1 --out $(MODEL_RUNS)/typ
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 1 --out $(MODEL_RUNS)/corners
	$(PYTHON) -m nerve_split.model collect nerve_split $(MODEL_RUNS)

plots-model: venv
	$(PYTHON) -m nerve_split.modelplot doc/model_failure.png

# ---------------------------------------------------------------- sense amplifier offset
# 200 mismatch samples of the in-place offset bench at the two corners where
# the offset is largest against the bitline differential. Each corner's pair
# is its worst read '0' and read '1' differential over the bitline bench's
# samples (mV); offsetstats fails on a failed or missing sample and on one
# that reaches half of its read's differential. signoff sim's own status is
# ignored, because it judges every corner's offset row on these two corners.
OFFSET_CORNERS := fast,fs
OFFSET_SAMPLES := 200
OFFSET_LIMITS  := fast=123.0,206.7 fs=156.9,147.8
OFFSET_RUNS    := build/offset-campaign

offset-campaign: venv
	-signoff sim $(CONFIG) offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES) --out $(OFFSET_RUNS)
	$(PYTHON) -m nerve_split.offsetstats $(OFFSET_RUNS) $(OFFSET_SAMPLES) $(OFFSET_LIMITS)

# ---------------------------------------------------------------- datasheet plots
plots: venv plots-layout plots-model
	$(PYTHON) -m nerve_split.plots doc

# ---------------------------------------------------------------- checks
test: venv
	$(PYTHON) -m pytest -q

pattern: layout
	@echo "pattern: three whole-macro runs at typical (1.2, 1.08 and 0.9 V), about 20 minutes on three cores"
	signoff sim $(CONFIG) pattern --corner typ

logic: venv
	$(PYTHON) tb/run_logic.py

cellsizing: venv
	$(PYTHON) -m nerve_split.cellsizing

tables: venv
	$(PYTHON) -m nerve_split.tables build/tables

# ---------------------------------------------------------------- self-test controller
flow: venv
	$(PYTHON) flow/run_flow.py

# The transistor self-test on a copy of the project with a planted weak
# cell, which must end in FAIL at the address that March C- gives for it.
# The copy shares this environment. signoff sim's own status is ignored,
# because the failing run misses the self-test row by design.
WEAKCELL         := build/selftest-weakcell
WEAKCELL_PATCH   := tests/faults/selftest_weak_cell.patch
WEAKCELL_ADDRESS := 1

.PHONY: selftest-weakcell
selftest-weakcell: venv
	rm -rf $(WEAKCELL)
	mkdir -p $(WEAKCELL)
	git ls-files -z | rsync -a --from0 --files-from=- ./ $(WEAKCELL)/
	patch -p1 -d $(WEAKCELL) < $(WEAKCELL_PATCH)
	$(MAKE) -C $(WEAKCELL) layout VENV=$(abspath $(VENV))
	-cd $(WEAKCELL) && signoff sim $(CONFIG) selftest --corner typ --out build/run
	$(PYTHON) -m nerve_split.selftest expect-fail $(WEAKCELL_ADDRESS) $(WEAKCELL)/build/run/spec/selftest/typ/command.log

# ---------------------------------------------------------------- sign-off
signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
