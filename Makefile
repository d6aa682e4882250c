# field-doubler: benches, recorded runs and the sign-off test
SIGNOFF ?= signoff
CONFIG := signoff/field_doubler.toml
IQ_CONFIG := signoff/field_doubler_iq.toml
# Every configuration in signoff/, the I/Q pair's included, is signed off by make test.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

# A recipe that fails leaves no half-written record behind.
.DELETE_ON_ERROR:

# Every layout/fd_*.tcl draws one block into build/layout/BLOCK.gds, and signoff/BLOCK.toml extracts it.
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/fd_*.tcl))

BENCHES := conv p1db psrr leak lo_range cmloop startup prodtest noise model ctrl_tb ctrl_flow blk_ifbuf blk_testsw blk_bias
CORE_BENCHES := core
IQ_BENCHES := iq iq_p1db iq_cmloop iq_startup
RUNS := runs/vth_length_ss_cold.txt runs/trim_sweep.txt runs/trim_bleed.txt runs/lo_level_sweep.txt \
	runs/crossings.txt runs/prodtest_mismatch.txt runs/p1db_tt.txt runs/two_tone_tt.txt runs/model_tt.txt \
	runs/model_lo_bias_fault_tt.txt runs/model_sweeps_tt.txt runs/lo_power_tt.txt runs/iq_window_tt.txt \
	runs/iq_lo_inductor_tt.txt runs/field_doubler_iq_signoff.txt

.PHONY: all test unit rules signoff pending $(BENCHES) $(CORE_BENCHES) $(IQ_BENCHES) runs crossings prodtest_mismatch clean

all: conv

# ONE BENCH AT ONE CORNER
# Every bench simulates the drawn core, so the layout is built and extracted first.
$(BENCHES): extracted rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

$(CORE_BENCHES): layout
	$(SIGNOFF) sim signoff/fd_core.toml $@ --corner $(CORNER)

# The I/Q pair's benches, every drawn block extracted.
$(IQ_BENCHES): extracted
	$(SIGNOFF) sim $(IQ_CONFIG) $@ --corner $(CORNER)

# SIGN-OFF TEST
# The core is drawn and extracted first, because every configuration simulates it.
# The pending list is printed even when a run fails, and the failure is kept for the exit status.
test:
	@status=0; \
	$(MAKE) --no-print-directory extracted || status=1; \
	$(MAKE) --no-print-directory rtl || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

rules:
	@status=0; for block in $(DRAWN); do \
	  $(PYTHON) layout/check_rules.py build/layout/$$block.gds --top $$block || status=1; \
	done; exit $$status

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items, printed whole)"
	@cat signoff/pending

# RECORDED ONE-OFF RUNS
runs: extracted rtl $(RUNS)

# The tester's lines in prodtest, generated from the script's settle counts and waits.
benches/include/prodtest_tester.sp: scripts/tester_timeline.py
	$(PYTHON) scripts/tester_timeline.py

scripts/vth_length.sp: scripts/vth_length.py
	python3 scripts/vth_length.py

runs/vth_length_ss_cold.txt: scripts/vth_length.sp scripts/run_deck.sh
	scripts/run_deck.sh scripts/vth_length.sp ss -40 1.08 > $@

runs/trim_sweep.txt: scripts/trim_sweep.sh benches/conv.sp cells/*.spice
	scripts/trim_sweep.sh > $@

runs/trim_bleed.txt: scripts/trim_bleed.sp scripts/run_deck.sh cells/fd_trim.spice
	{ scripts/run_deck.sh scripts/trim_bleed.sp ss -40 1.08; scripts/run_deck.sh scripts/trim_bleed.sp ff 85 1.08; } > $@

runs/lo_level_sweep.txt: scripts/lo_level_sweep.sh benches/prodtest.sp benches/include/prodtest_tester.sp cells/*.spice build/rtl/fd_test_ctrl.vvp
	scripts/lo_level_sweep.sh > $@

# DATASHEET PLOTS, COMMITTED
# Drawn from the recorded runs in runs/. matplotlib is installed here when it is missing.
PLOTS := doc/compression_tt.png doc/two_tone_tt.png doc/lo_power_tt.png
.PHONY: plots
plots: $(PLOTS) doc/fd_core_layout.png doc/drawn_blocks.png
$(PLOTS) &: scripts/datasheet_plots.py runs/model_sweeps_tt.txt runs/p1db_tt.txt runs/two_tone_tt.txt runs/lo_power_tt.txt
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py runs/model_sweeps_tt.txt runs/p1db_tt.txt runs/two_tone_tt.txt runs/lo_power_tt.txt doc

# LAYOUT PICTURES, COMMITTED
doc/fd_core_layout.png: layout/plot_blocks.py build/layout/fd_core.gds
	$(PYTHON) layout/plot_blocks.py $@ build/layout/fd_core.gds

doc/drawn_blocks.png: layout/plot_blocks.py $(DRAWN:%=build/layout/%.gds)
	$(PYTHON) layout/plot_blocks.py $@ $(DRAWN:%=build/layout/%.gds)

# The recorders keep their output when a case misses, so that the miss is recorded too.
crossings: runs/crossings.txt
runs/crossings.txt: scripts/crossings.py scripts/crossings.toml benches/*.sp cells/*.spice build/rtl/fd_test_ctrl.vvp
	$(PYTHON) scripts/crossings.py > $@ || echo "crossings: a row missed or a run failed, see $@"

# Supply rejection of the drawn blocks against their schematics, and at 1, 2 and 4 MHz on 12 samples at every corner.
.PHONY: psrr_shares psrr_frequencies
psrr_shares: runs/psrr_shares_slow_cold.txt
runs/psrr_shares_slow_cold.txt: scripts/psrr_shares.sh benches/psrr.sp cells/*.spice
	scripts/psrr_shares.sh slow_cold > $@

psrr_frequencies: runs/psrr_frequencies.txt
runs/psrr_frequencies.txt: benches/psrr.sp benches/include/supply.sp cells/*.spice
	{ echo "# Written by make psrr_frequencies. psrr with 20 mV at 1, 2 and 4 MHz, 12 fixed-seed samples at every corner, drawn blocks extracted, through signoff sim"; \
	  $(SIGNOFF) sim $(CONFIG) psrr --corner tt,slow_cold,fast_hot --at fripple=1e6,2e6,4e6 -j 5 --out build/psrr_frequencies 2>&1 | grep -v '_sample_'; \
	  echo "# every sample"; cat build/psrr_frequencies/spec/values.csv; } > $@

prodtest_mismatch: runs/prodtest_mismatch.txt
runs/prodtest_mismatch.txt: scripts/prodtest_mismatch.toml benches/prodtest.sp benches/include/prodtest_tester.sp cells/*.spice build/rtl/fd_test_ctrl.vvp
	{ echo "# Written by make prodtest_mismatch. prodtest on 12 fixed-seed mismatch samples at tt, schematic, through signoff sim"; \
	  $(SIGNOFF) sim scripts/prodtest_mismatch.toml prodtest --corner tt -j 4 --out build/prodtest_mismatch 2>&1; \
	  echo "# every sample"; cat build/prodtest_mismatch/spec/values.csv; } > $@

# DATASHEET RECORDS
# One-off runs at tt with the drawn blocks extracted, and the model's sweeps, which are too long for CI.
runs/p1db_tt.txt: benches/p1db.sp cells/*.spice build/layout/fd_core_merged.spice
	{ echo "# Written by make runs/p1db_tt.txt. p1db at tt, drawn blocks extracted with merged fingers, through signoff sim"; \
	  $(SIGNOFF) sim $(CONFIG) p1db --corner tt --out build/p1db_tt 2>&1; } > $@

runs/lo_power_tt.txt: benches/conv.sp cells/*.spice build/layout/fd_core_merged.spice
	{ echo "# Written by make runs/lo_power_tt.txt. conv at tt with the LO from -6 to +6 dBm, drawn blocks extracted, through signoff sim"; \
	  $(SIGNOFF) sim $(CONFIG) conv --corner tt --at plo=-6,-3,0,3,6 -j 3 --out build/lo_power 2>&1; \
	  echo "# every run"; cat build/lo_power/spec/values.csv; } > $@

runs/two_tone_tt.txt: scripts/two_tone.sp scripts/two_tone.toml cells/*.spice build/layout/fd_core_merged.spice
	{ echo "# Written by make runs/two_tone_tt.txt. Two tones of -30 dBm at 905 and 906 MHz, tt, drawn blocks extracted, through signoff sim"; \
	  $(SIGNOFF) sim scripts/two_tone.toml two_tone --corner tt --out build/two_tone 2>&1; } > $@

runs/model_tt.txt: model/*.sv model/model_bench.py cells/*.spice build/layout/fd_core_merged.spice
	{ echo "# Written by make runs/model_tt.txt. The model bench at tt, drawn blocks extracted, through signoff sim"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_tt 2>&1; \
	  echo "# every figure the bench printed"; grep -E '^[a-z0-9_]+ = ' build/model_tt/spec/model/tt/command.log; } > $@

# The LO pair biased from the RF bias line, planted in a copy as signoff's fault run does.
runs/model_lo_bias_fault_tt.txt: tests/faults/lo_bias_from_rf_line.patch model/*.sv model/model_bench.py cells/*.spice
	rm -rf build/fault_copy && mkdir -p build/fault_copy/build
	git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C build/fault_copy
	cp -r build/layout build/fault_copy/build/
	cd build/fault_copy && patch -p1 < ../../tests/faults/lo_bias_from_rf_line.patch
	{ echo "# Written by make runs/model_lo_bias_fault_tt.txt. The model bench at tt with tests/faults/lo_bias_from_rf_line.patch applied to a copy"; \
	  cd build/fault_copy && $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_fault 2>&1; \
	  echo "# every figure the bench printed"; grep -E '^[a-z0-9_]+ = ' build/model_fault/spec/model/tt/command.log; } > $@

runs/model_sweeps_tt.txt: scripts/model_sweeps.py runs/model_tt.txt model/*.sv
	$(PYTHON) scripts/model_sweeps.py runs/model_tt.txt > $@

# I/Q PAIR RECORDS
# The pair's whole sign-off, as make test runs it, kept with the table and every sample's figures.
.PHONY: iq_signoff
iq_signoff: runs/field_doubler_iq_signoff.txt
runs/field_doubler_iq_signoff.txt: $(IQ_CONFIG) benches/iq*.sp benches/include/iq_*.sp benches/measure.py cells/*.spice tests/faults/iq_*.patch $(DRAWN:%=build/layout/%_merged.spice)
	{ echo "# Written by make iq_signoff. signoff run $(IQ_CONFIG) -v, drawn blocks extracted"; \
	  $(SIGNOFF) run $(IQ_CONFIG) -v 2>&1; status=$$?; \
	  echo "# table"; cat build/signoff/field_doubler_iq/spec/table.md; \
	  echo "# every run"; cat build/signoff/field_doubler_iq/spec/values.csv; exit $$status; } > $@

# The CI window of 400 to 600 ns beside one of 1.6 to 2.4 us on the same nominal tt pair, and the Q LO
# inductors at plus and minus 1%, both too long for CI.
.PHONY: iq_window iq_lo_inductor
iq_window: runs/iq_window_tt.txt
runs/iq_window_tt.txt: benches/iq.sp benches/include/iq_*.sp cells/*.spice $(DRAWN:%=build/layout/%_merged.spice)
	{ echo "# Written by make iq_window. iq at tt, no mismatch, drawn blocks extracted, through signoff sim: the 400 to 600 ns window of CI, then 1.6 to 2.4 us"; \
	  $(SIGNOFF) sim $(IQ_CONFIG) iq --corner tt --samples 0 --out build/iq_window_short 2>&1 && \
	  $(SIGNOFF) sim $(IQ_CONFIG) iq --corner tt --samples 0 --at window_start=1.6e-6 --at window_stop=2.4e-6 --out build/iq_window_long 2>&1; } > $@

iq_lo_inductor: runs/iq_lo_inductor_tt.txt
runs/iq_lo_inductor_tt.txt: scripts/iq_lo_inductor.sh benches/iq.sp benches/include/iq_*.sp cells/*.spice $(DRAWN:%=build/layout/%_merged.spice)
	scripts/iq_lo_inductor.sh > $@

clean:
	rm -rf build spec

# TEST CONTROLLER FOR D_COSIM
# prodtest loads this compiled controller into ngspice, so it is rebuilt before every sign-off run.
.PHONY: rtl
rtl: build/rtl/fd_test_ctrl.vvp
build/rtl/fd_test_ctrl.vvp: rtl/fd_test_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# DRAWN BLOCKS
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout extracted FORCE
layout: $(DRAWN:%=layout-%)
layout-%: FORCE
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl
	$(PYTHON) layout/add_extblock.py build/layout/$*.gds

# Every bench of field_doubler.toml simulates each drawn block with its parallel fingers merged,
# which keeps every capacitor of Magic's extraction and costs about a third less time.
extracted: $(DRAWN:%=extracted-%)
extracted-%: layout-%
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/layout/$*_merged.spice

# One imbalance at a time on the schematic, to rank what turns supply ripple into IF ripple.
.PHONY: psrr_sensitivity
psrr_sensitivity: runs/psrr_sensitivity_slow_cold.txt
runs/psrr_sensitivity_slow_cold.txt: scripts/psrr_sensitivity.py benches/psrr.sp cells/*.spice
	$(PYTHON) scripts/psrr_sensitivity.py slow_cold > $@

# ONE DRAWN BLOCK ALONE
# DRC, LVS, extraction and the block's own row at every corner, for example `make signoff-fd_trim`.
signoff-%: extracted-%
	$(SIGNOFF) run signoff/$*.toml
