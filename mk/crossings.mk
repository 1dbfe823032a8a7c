.PHONY: crossings crossings-table

CROSSINGS := ss_cold_low,ff_hot_high,ff_hot_low
CROSSINGS_BENCHES := combiner loop idle chain core
CROSSINGS_OUT := build/crossings

# each bench at the crossings on the schematic, then one table
# the core runs in its own configuration, where its row is judged
crossings: netlists layout
	@mkdir -p $(CROSSINGS_OUT); \
	status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
		config=mk/crossings.toml; \
		if [ $$bench = core ]; then config=mk/crossings_core.toml; fi; \
		echo "$$bench at $(CROSSINGS)"; \
		nice -n 10 signoff sim $$config $$bench --corner $(CROSSINGS) --samples 0 --schematic -j 3 \
			--out $(CROSSINGS_OUT)/$$bench > $(CROSSINGS_OUT)/$$bench.log 2>&1 || status=1; \
	done; \
	tclsh meas/crossings.tcl $(CROSSINGS_OUT) $(CROSSINGS_BENCHES) || status=1; \
	exit $$status

crossings-table:
	tclsh meas/crossings.tcl $(CROSSINGS_OUT) $(CROSSINGS_BENCHES)
