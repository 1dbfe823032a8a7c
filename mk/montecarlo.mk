.PHONY: montecarlo montecarlo-summary

MONTECARLO_SAMPLES := 200
MONTECARLO_SEED := 0
MONTECARLO_CORES := 4
MONTECARLO_OUT := build/montecarlo

# mismatch samples of the chain at tt on the schematic
# the summary still runs when a sample misses its row, and the target fails after it
montecarlo: netlists layout
	@status=0; \
	signoff sim signoff/sulharmix.toml chain --corner tt --samples $(MONTECARLO_SAMPLES) --seed $(MONTECARLO_SEED) \
		--schematic -j $(MONTECARLO_CORES) --out $(MONTECARLO_OUT) || status=1; \
	tclsh meas/montecarlo.tcl -samples $(MONTECARLO_SAMPLES) $(MONTECARLO_OUT) || status=1; \
	exit $$status

montecarlo-summary:
	tclsh meas/montecarlo.tcl -samples $(MONTECARLO_SAMPLES) $(MONTECARLO_OUT)
