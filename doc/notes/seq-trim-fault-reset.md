# Planted trim swap and the reset bench

The first run of the sequencer bench on a copy with tests/faults/seq_trim_swap.patch applied counted 1019 failures in seq_tb, but signoff reported the sequencer rows as not measured. The reset bench had also printed "reset_errors = 1", so `make seq-test` stopped on its reset_errors check and exited non-zero.

The reset bench loads a word with both trims off zero before its second reset, to give the reset something to clear, and it compared the loaded trims with that word bit by bit. With the fields swapped the comparison failed, which made the precondition a reset error. Judging the decode is the main bench's work, and a reset error is meant to fail the run rather than to count.

The precondition now requires only that test mode has started and that both trims are non-zero. With that change the fault reads 1019 failures in `signoff sim signoff/sulharmix.toml sequencer`, with reset_errors = 0 and unknown_outputs = 0, and the row is missed as intended.
