XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists clean

all: netlists seq layout

netlists: $(NETLISTS) build/core/sulharmix_core.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# schematic of the drawn core, the leaf netlists under its own level
build/core/sulharmix_core.spice: build/xschem/sulharmix_octature.spice build/xschem/sulharmix_mixer.spice spice/sulharmix_core.spice
	@mkdir -p build/core
	cat $^ > $@

clean:
	rm -rf build

include mk/seq.mk
include mk/layout.mk
include mk/montecarlo.mk
include mk/crossings.mk
include mk/twotone.mk
include mk/trim.mk
include mk/combiner.mk
include mk/datasheet.mk

.PHONY: check core chain model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := chain idle loop testmode noise

core: netlists layout
	signoff sim signoff/sulharmix_core.toml core --corner tt --out build/typical/core

model: netlists seq layout
	signoff sim signoff/sulharmix.toml model --corner tt --samples 0 --out build/typical/model

# each bench at tt on the schematic, in its own folder
chain: netlists seq
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/sulharmix.toml $$bench --corner tt --samples 0 --out build/typical/$$bench || exit 1; \
	done

# The configurations run side by side, so the core's DRC, LVS and benches fill the cores that the long
# model and trim runs leave idle. Each log is printed whole once both have ended.
check: netlists seq layout
	@mkdir -p build/check; pids=; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "pending:"
	@cat signoff/pending
	tclsh tests/all.tcl
