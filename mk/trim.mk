.PHONY: trim-montecarlo trim-temperature

TRIM_SAMPLES := 200
TRIM_SEED := 0
TRIM_CORES := 4
TRIM_OUT := build/trim_montecarlo
TRIM_TEMPERATURE_SAMPLES := 6
TRIM_TEMPERATURE_OUT := build/trim_temperature

# trim search in each sideband on mismatch samples at tt, core extracted
# the summaries still run when a sample misses its row, and the target fails after them
trim-montecarlo: export TRIM_UNTRIMMED = 1
trim-montecarlo: netlists seq layout
	@status=0; \
	for bench in trim trim_lower; do \
		signoff sim signoff/sulharmix.toml $$bench --corner tt --samples $(TRIM_SAMPLES) --seed $(TRIM_SEED) \
			-j $(TRIM_CORES) --out $(TRIM_OUT)/$$bench || status=1; \
		tclsh meas/montecarlo.tcl -bench $$bench -samples $(TRIM_SAMPLES) $(TRIM_OUT)/$$bench || status=1; \
	done; \
	exit $$status

# codes found at 27 C, then applied at -40 C and 85 C on the same sample
trim-temperature: netlists seq layout
	TRIM_TEMPERATURES="-40 85" signoff sim signoff/sulharmix.toml trim --corner tt \
		--samples $(TRIM_TEMPERATURE_SAMPLES) --seed $(TRIM_SEED) -j $(TRIM_CORES) --out $(TRIM_TEMPERATURE_OUT)
