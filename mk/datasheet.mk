.PHONY: datasheet datasheet-python montecarlo-record

DATASHEET_PYTHON := /usr/bin/python3
DATASHEET_PLOT := $(DATASHEET_PYTHON) doc/plot.py
DATASHEET_OUT := build/datasheet
DATASHEET_SIGNOFF := build/signoff/sulharmix
DATASHEET_ROOT := .
CROSSINGS_COMMIT := 78a9986
MONTECARLO_RECORD := doc/records/montecarlo.txt

LOOP_RUN := $(DATASHEET_OUT)/loop
TESTMODE_RUN := $(DATASHEET_OUT)/testmode
MODEL_RUN := $(DATASHEET_OUT)/model
BENCH_INPUTS := signoff/sulharmix.toml signoff/sulharmix.limits.toml spice/sulharmix.spice \
	benches/sources.spice $(NETLISTS) build/core/sulharmix_core.spice

# the plots that need a sign-off run or the model bench come last
datasheet: doc/montecarlo.png doc/loop.png doc/testmode.png doc/sulharmix_core.png doc/corners.png doc/twotone.png

# matplotlib from Debian's packages, for /usr/bin/python3
datasheet-python:
	@$(DATASHEET_PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || { \
		echo "installing python3-matplotlib"; \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-matplotlib; }
	@$(DATASHEET_PYTHON) -c 'import matplotlib, numpy'

# corners from the sign-off run, crossings from their record
doc/corners.png: $(DATASHEET_SIGNOFF)/report.json doc/crossings.md signoff/sulharmix.limits.toml doc/plot.py | datasheet-python
	$(DATASHEET_PLOT) --root $(DATASHEET_ROOT) corners --report $(DATASHEET_SIGNOFF) \
		--limits signoff/sulharmix.limits.toml --crossings doc/crossings.md \
		--crossings-commit $(CROSSINGS_COMMIT) -o $@

$(DATASHEET_SIGNOFF)/report.json:
	@echo "datasheet: $@ is missing, so run make check first" >&2; exit 1

doc/montecarlo.png: $(MONTECARLO_RECORD) signoff/sulharmix.limits.toml doc/plot.py | datasheet-python
	$(DATASHEET_PLOT) montecarlo --record $(MONTECARLO_RECORD) --limits signoff/sulharmix.limits.toml -o $@

# the record needs the run's command and commit, which the run folder does not hold
montecarlo-record:
	@test -n "$(MONTECARLO_RUN)" || { echo "montecarlo-record: MONTECARLO_RUN must name the run and its commit" >&2; exit 1; }
	@mkdir -p $(dir $(MONTECARLO_RECORD))
	tclsh meas/montecarlo.tcl -samples $(MONTECARLO_SAMPLES) -record $(MONTECARLO_RECORD) \
		-run "$(MONTECARLO_RUN)" $(MONTECARLO_OUT)

# each run folder keeps the commit that it ran on, for its plot's caption
bench_run = commit=$$(git describe --always --abbrev=7 --dirty=' with local changes'); \
	signoff sim signoff/sulharmix.toml $(1) --corner tt --samples $(2) -j 1 --out $(3) && \
	echo "commit $$commit" > $(3)/commit

$(LOOP_RUN)/spec/loop/tt/loop.txt: benches/loop.sp $(BENCH_INPUTS)
	$(call bench_run,loop,0,$(LOOP_RUN))
	@test -s $@

doc/loop.png: $(LOOP_RUN)/spec/loop/tt/loop.txt doc/plot.py | datasheet-python
	$(DATASHEET_PLOT) loop --run $(LOOP_RUN) -o $@

# signoff takes no single sample, so two are run and the first is shown
$(TESTMODE_RUN)/spec/testmode/tt_sample_1/testmode.txt: benches/testmode.tcl benches/testmode_tran.sp \
		benches/testmode_ac.sp benches/testmode_circuit.spice meas/testmode.tcl meas/irr.tcl meas/run.tcl \
		build/seq/sulharmix_seq.vvp $(LAYOUT_GDS) $(BENCH_INPUTS)
	$(call bench_run,testmode,2,$(TESTMODE_RUN))
	@test -s $@

doc/testmode.png: $(TESTMODE_RUN)/spec/testmode/tt_sample_1/testmode.txt doc/plot.py | datasheet-python
	$(DATASHEET_PLOT) testmode --run $(TESTMODE_RUN) --sample tt_sample_1 -o $@

$(MODEL_RUN)/spec/model/tt/twotone.txt: benches/model.tcl benches/model_blocks.sp benches/channel.sp benches/model_tb.sv \
		benches/core.sp benches/chain.sp rtl/sulharmix_model.sv rtl/sulharmix_seq.sv meas/model.tcl \
		meas/run.tcl meas/chain_post.tcl meas/irr.tcl $(LAYOUT_GDS) $(BENCH_INPUTS)
	$(call bench_run,model,0,$(MODEL_RUN))
	@test -s $@

doc/twotone.png: $(MODEL_RUN)/spec/model/tt/twotone.txt doc/plot.py | datasheet-python
	$(DATASHEET_PLOT) twotone --run $(MODEL_RUN) -o $@
