# ============================================================================
# Makefile                   far: build, trim, test, records
# ============================================================================
#   make trim     the main job: the whole circuit powers up and trims itself at tt_1v80_27C
#   make test     the tests: pytest, then the sign-off run whole on signoff/far.toml and far_core.toml
#   make cosim    the search logic as a Verilator library for ngspice's d_cosim
#   make layout   far_core's layout from its Magic script (build/layout/far_core.gds)
#   make crossings   longer sweeps, outside CI; their results, failures too, go to runs/
#   make plots       the datasheet's plots (doc/img) from the last sign-off run
#   make model-yield the trim's yield over 1000 model draws at ss_1v62_70C and ff_1v98_0C (runs/)
#   make lever-table the trim's levers under mismatch, costed (runs/lever_table.txt)
#   make temp-drift  R against temperature with the code trimmed at 27 C held (runs/temp_drift.txt)
#   make cmp-mismatch the comparator's thresholds over 60 samples, two corners (runs/cmp_mismatch.txt)
#   make mc-trim-ff  mc_trim's 30 samples at ff_1v98_0C, recorded (runs/mc_trim_ff_1v98_0C.txt)
#   make mc-trim-ss  the same at ss_1v62_70C (runs/mc_trim_ss_1v62_70C.txt)
SHELL := /bin/bash
.DEFAULT_GOAL := help
PYTHON ?= python3

.PHONY: help setup trim test pytest signoff dac-cell check-generated crossings plots model-yield \
        lever-table temp-drift cmp-mismatch mc-trim-ff mc-trim-ss

help:
	@sed -n 's/^#   //p' Makefile

setup:
	@sh tools/setup.sh

include rtl/Makefile.inc
include flow/Makefile.inc
include layout/Makefile.inc

trim: setup cosim layout
	signoff sim signoff/far.toml trim --corner tt_1v80_27C

pytest: setup cosim layout
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	signoff run signoff/far.toml
	signoff run signoff/far_core.toml

test: pytest signoff

# far_dac.spice is written by its generator; the committed cell must equal what it writes
dac-cell:
	$(PYTHON) tools/gen_far_dac.py

check-generated:
	$(PYTHON) tools/gen_far_dac.py && git diff --exit-code cells/far_dac.spice

# the core's and the trim's benches at the specification's crossings (recorded in runs/)
crossings: setup cosim layout
	sh tools/sweep.sh crossings

# block samples of the model's parameters at each corner, then 1000 draws trimmed by the model (about
# 15 minutes a corner on two cores); the records, misses too, go to runs/model_yield_CORNER.txt
model-yield: setup layout
	$(PYTHON) tools/model_yield.py

# budgets by device, each lever's phase and supply, and the model's yield for each change, from the
# samples of make model-yield (about 15 minutes); the record goes to runs/lever_table.txt
lever-table: setup layout
	$(PYTHON) tools/lever_table.py

# the core rig at tt_1v80_27C, its code found at 27 C and held from 0 to 70 C (about 3 minutes)
temp-drift: setup layout
	$(PYTHON) tools/temp_drift.py

# model_err's 60 samples at ss_1v62_70C and ff_1v98_0C (about 20 minutes on two cores); the
# comparator's thresholds, misses too, go to runs/cmp_mismatch.txt
cmp-mismatch: setup layout
	$(PYTHON) tools/cmp_mismatch.py

# mc_trim's fixed-seed samples at one corner, two at a time; the record, misses too, goes to runs/
JOBS ?= 2
mc-trim-ff: setup cosim layout
	$(PYTHON) tools/mc_trim_record.py ff_1v98_0C --samples 30 -j $(JOBS)

mc-trim-ss: setup cosim layout
	$(PYTHON) tools/mc_trim_record.py ss_1v62_70C --samples 30 -j $(JOBS)

# the datasheet's plots, from build/signoff/far/spec (run `make signoff` first); matplotlib only here
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py
