BUILD     := build
IVERILOG  := iverilog -g2012 -Wall
VERILATOR := verilator --binary --timing --quiet -Wno-ZERODLY -j 2

RTL := rtl/petal_cal.sv

.PHONY: rtl logic-test deps layout run test forced-offset crossings ripple-phases

PYTHON  := python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CALIBRATION LOGIC FOR D_COSIM
rtl: $(BUILD)/rtl/petal_cal.vvp

$(BUILD)/rtl/petal_cal.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL)

# LOGIC TESTBENCHES
LOGIC_TESTS := $(BUILD)/logic/petal_cal_tb.vvp $(BUILD)/logic/petal_cal_reset_tb.vvp $(BUILD)/logic/verilator/petal_cal_tb

logic-test: $(LOGIC_TESTS)
	vvp -n $(BUILD)/logic/petal_cal_tb.vvp
	vvp -n $(BUILD)/logic/petal_cal_reset_tb.vvp
	$(BUILD)/logic/verilator/petal_cal_tb

$(BUILD)/logic/%.vvp: tests/logic/%.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(BUILD)/logic/verilator/petal_cal_tb: tests/logic/petal_cal_tb.sv $(RTL)
	$(VERILATOR) --top-module petal_cal_tb -Mdir $(@D) -o petal_cal_tb $^

# DRAWN CORE
# One Magic run draws every block and writes one GDS for each. Only the GDS is judged. Magic exits
# 0 after a Tcl error in batch mode, so the old GDS goes first, and a run that stops half-way
# leaves none.
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN  := $(patsubst %,$(BUILD)/layout/%.gds,petal_cds petal_tdac petal_cmp)

layout: $(DRAWN)

$(DRAWN) &: layout/petal_core.tcl
	rm -rf $(DRAWN) $(BUILD)/layout/core
	mkdir -p $(BUILD)/layout/core
	cd $(BUILD)/layout/core && $(MAGIC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 || { rm -f $(DRAWN); tail -30 magic.log; exit 1; }
	for gds in $(DRAWN); do test -s $$gds || { rm -f $(DRAWN); tail -30 $(BUILD)/layout/core/magic.log; exit 1; }; done

# PYTHON PACKAGES
deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# CALIBRATE AND READ AT TT
run: deps rtl layout
	$(SIGNOFF) sim signoff/petal.toml channel --corner tt --samples 0 --out $(BUILD)/run
	@cat $(BUILD)/run/spec/channel/tt/post.log

# WHAT CI RUNS
# Each configuration is judged whole; the pending list is printed after every verdict. Four runs
# at a time at most, because more slow each other down and CI's CPU time grows by a third.
JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

test: deps rtl layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# OUTSIDE CI: CALIBRATION AGAINST A LARGE FORCED OFFSET
# The case patch goes into a copy of the tracked tree, never into the product.
forced-offset: deps rtl layout
	rm -rf $(BUILD)/forced_offset
	mkdir -p $(BUILD)/forced_offset/build/rtl $(BUILD)/forced_offset/build/layout
	git ls-files -z | xargs -0 cp --parents -t $(BUILD)/forced_offset
	cp $(BUILD)/rtl/petal_cal.vvp $(BUILD)/forced_offset/build/rtl/
	cp $(DRAWN) $(BUILD)/forced_offset/build/layout/
	cd $(BUILD)/forced_offset && patch -p1 < tests/cases/forced_offset.patch
	cd $(BUILD)/forced_offset && $(SIGNOFF) sim signoff/petal.toml channel --corner tt --samples 0 --out build/run
	@cat $(BUILD)/forced_offset/build/run/spec/channel/tt/post.log

# OUTSIDE CI: CROSSINGS
# Each block's shortest bench once at the crossings that no locked corner pairs.
CROSSING_BENCHES := cds_lin settle loop trim cmp_os lsup startup

crossings: deps rtl layout
	$(SIGNOFF) sim signoff/crossings/petal_crossings.toml $(CROSSING_BENCHES) \
	  --corner ss_hot,ff_low,ss_bcs,ff_wcs --samples 0 -j $$(nproc) --out $(BUILD)/crossings \
	  > $(BUILD)/crossings.log 2>&1 || { tail -20 $(BUILD)/crossings.log; exit 1; }
	$(PYTHON) doc/crossings.py $(BUILD)/crossings.log doc/crossings.md

# OUTSIDE CI: CALIBRATION UNDER SUPPLY RIPPLE AT EIGHT PHASES
# Finds the worst phase that the calibration_under_ripple row is held at.
RIPPLE_DELAYS := 0,12.5n,25n,37.5n,50n,62.5n,75n,87.5n

ripple-phases: deps rtl layout
	$(SIGNOFF) sim signoff/petal.toml channel --corner tt,ss,ff --samples 0 --at ripple=0.1 \
	  --at ripple_delay=$(RIPPLE_DELAYS) -j $$(nproc) --out $(BUILD)/ripple_phases \
	  > $(BUILD)/ripple_phases.log 2>&1 || { tail -20 $(BUILD)/ripple_phases.log; exit 1; }
	grep -E '^channel ' $(BUILD)/ripple_phases.log
