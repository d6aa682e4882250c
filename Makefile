# field-doubler: benches, recorded runs and the sign-off test
SIGNOFF ?= signoff
CONFIG := signoff/field_doubler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

BENCHES := conv p1db psrr leak cmloop startup prodtest noise blk_ifbuf blk_testsw blk_bias
CORE_BENCHES := core
RUNS := runs/vth_length_ss_cold.txt runs/trim_sweep.txt runs/trim_bleed.txt runs/lo_level_sweep.txt \
	runs/crossings.txt runs/prodtest_mismatch.txt

.PHONY: all test unit rules signoff pending $(BENCHES) $(CORE_BENCHES) runs crossings prodtest_mismatch clean

all: conv

# ONE BENCH AT ONE CORNER
# Every bench simulates the drawn core, so the layout is built and extracted first.
$(BENCHES): extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

$(CORE_BENCHES): layout
	$(SIGNOFF) sim signoff/fd_core.toml $@ --corner $(CORNER)

# SIGN-OFF TEST
# The core is drawn and extracted first, because every configuration simulates it.
# The pending list is printed even when a run fails, and the failure is kept for the exit status.
test:
	@status=0; \
	$(MAKE) --no-print-directory extracted || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

rules:
	$(PYTHON) layout/check_rules.py build/layout/fd_core.gds --top fd_core

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items, printed whole)"
	@cat signoff/pending

# RECORDED ONE-OFF RUNS
runs: extracted $(RUNS)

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

# LAYOUT PICTURE, COMMITTED
doc/fd_core_layout.png: layout/plot_layout.py build/layout/fd_core.gds
	$(PYTHON) layout/plot_layout.py build/layout/fd_core.gds $@

# The recorders keep their output when a case misses, so that the miss is recorded too.
crossings: runs/crossings.txt
runs/crossings.txt: scripts/crossings.py scripts/crossings.toml benches/*.sp cells/*.spice
	$(PYTHON) scripts/crossings.py > $@ || echo "crossings: a row missed or a run failed, see $@"

prodtest_mismatch: runs/prodtest_mismatch.txt
runs/prodtest_mismatch.txt: scripts/prodtest_mismatch.toml benches/prodtest.sp cells/*.spice
	{ echo "# Written by make prodtest_mismatch. prodtest on 12 fixed-seed mismatch samples at tt, schematic, through signoff sim"; \
	  $(SIGNOFF) sim scripts/prodtest_mismatch.toml prodtest --corner tt -j 4 --out build/prodtest_mismatch 2>&1; \
	  echo "# every sample"; cat build/prodtest_mismatch/spec/values.csv; } > $@

clean:
	rm -rf build spec

# DRAWN CORE
.PHONY: layout
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fd_core.tcl
	$(PYTHON) layout/add_extblock.py build/layout/fd_core.gds

# Every bench of field_doubler.toml simulates the core with its parallel fingers merged, which
# keeps every capacitor of Magic's extraction and costs about a third less time.
.PHONY: extracted
extracted: layout
	$(SIGNOFF) extract signoff/fd_core.toml fd_core
	$(PYTHON) layout/merge_fingers.py build/extracted/fd_core.spice build/layout/fd_core_merged.spice
