.PHONY: combiner-residue

COMBINER_OUT := build/combiner_residue

# the combiner alone on 12 mismatch samples at tt, each judged by what its mismatch adds to the
# nominal unwanted-sequence response
combiner-residue: netlists
	signoff sim signoff/sulharmix.toml combiner --corner tt --samples 0 --out $(COMBINER_OUT)/nominal
	signoff sim signoff/sulharmix.toml combiner --corner tt --samples 12 --out $(COMBINER_OUT)/samples
	tclsh meas/combiner_residue.tcl $(COMBINER_OUT)/nominal/spec/combiner/tt $(COMBINER_OUT)/samples/spec/combiner
