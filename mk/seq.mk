SEQ_RTL   := rtl/sulharmix_seq.sv
MODEL_RTL := rtl/sulharmix_model.sv

.PHONY: seq seq-test

# vvp image for the ngspice d_cosim instance (simulation="ivlng")
seq: build/seq/sulharmix_seq.vvp

build/seq/sulharmix_seq.vvp: $(SEQ_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $(SEQ_RTL)

build/seq/%.vvp: tests/seq/%.sv $(SEQ_RTL) $(MODEL_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -s $* -o $@ $(SEQ_RTL) $(MODEL_RTL) $<

# The rows judge failures and unknown_outputs, so a count above zero still exits 0 and a planted fault
# reads as a failing figure. A missing summary line, a simulator error or a reset error fails the run.
seq-test: build/seq/seq_tb.vvp build/seq/seq_reset_tb.vvp
	vvp -n build/seq/seq_tb.vvp > build/seq/seq_tb.log; status=$$?; cat build/seq/seq_tb.log; exit $$status
	vvp -n build/seq/seq_reset_tb.vvp > build/seq/seq_reset_tb.log; status=$$?; cat build/seq/seq_reset_tb.log; exit $$status
	grep -qx 'failures = [0-9][0-9]*' build/seq/seq_tb.log
	grep -qx 'unknown_outputs = [0-9][0-9]*' build/seq/seq_reset_tb.log
	grep -qx 'reset_errors = 0' build/seq/seq_reset_tb.log
