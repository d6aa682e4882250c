# field-doubler: benches, recorded runs and the sign-off test
SIGNOFF ?= signoff
CONFIG := signoff/field_doubler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

BENCHES := conv p1db psrr leak cmloop startup prodtest noise blk_ifbuf blk_testsw blk_bias
RUNS := runs/vth_length_ss_cold.txt runs/trim_sweep.txt runs/trim_bleed.txt runs/lo_level_sweep.txt

.PHONY: all test unit signoff pending $(BENCHES) runs clean

all: conv

# ONE BENCH AT ONE CORNER
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# SIGN-OFF TEST
# The pending list is printed even when a run fails, and the failure is kept for the exit status.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items, printed whole)"
	@cat signoff/pending

# RECORDED ONE-OFF RUNS
runs: $(RUNS)

scripts/vth_length.sp: scripts/vth_length.py
	python3 scripts/vth_length.py

runs/vth_length_ss_cold.txt: scripts/vth_length.sp scripts/run_deck.sh
	scripts/run_deck.sh scripts/vth_length.sp ss -40 1.08 > $@

runs/trim_sweep.txt: scripts/trim_sweep.sh benches/conv.sp cells/*.spice
	scripts/trim_sweep.sh > $@

runs/trim_bleed.txt: scripts/trim_bleed.sp scripts/run_deck.sh cells/fd_trim.spice
	{ scripts/run_deck.sh scripts/trim_bleed.sp ss -40 1.08; scripts/run_deck.sh scripts/trim_bleed.sp ff 85 1.08; } > $@

runs/lo_level_sweep.txt: scripts/lo_level_sweep.sh benches/prodtest.sp cells/*.spice
	scripts/lo_level_sweep.sh > $@

clean:
	rm -rf build spec
