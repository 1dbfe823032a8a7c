SEQ_RTL   := rtl/sulharmix_seq.sv

.PHONY: seq seq-test

# vvp image for the ngspice d_cosim instance (simulation="ivlng")
seq: build/seq/sulharmix_seq.vvp

build/seq/sulharmix_seq.vvp: $(SEQ_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $(SEQ_RTL)

build/seq/%.vvp: tests/seq/%.sv $(SEQ_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $(SEQ_RTL) $<

# a missing summary line counts as a failure
seq-test: build/seq/seq_tb.vvp build/seq/seq_reset_tb.vvp
	vvp -n build/seq/seq_tb.vvp | tee build/seq/seq_tb.log
	vvp -n build/seq/seq_reset_tb.vvp | tee build/seq/seq_reset_tb.log
	grep -qx 'failures = 0' build/seq/seq_tb.log
	grep -qx 'unknown_outputs = 0' build/seq/seq_reset_tb.log
	grep -qx 'reset_errors = 0' build/seq/seq_reset_tb.log
