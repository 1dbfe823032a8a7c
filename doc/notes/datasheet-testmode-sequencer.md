# Testmode bench without the sequencer image

The first testmode run for the datasheet plot was made with `signoff sim signoff/sulharmix.toml testmode --corner tt --samples 2` on commit 5945f2c, in a tree where build/seq/sulharmix_seq.vvp had not been built. The run completed and signoff judged its row, although the sequencer never ran. ngspice printed "Unable to open input file" for the image and "mismatched XSPICE/co-simulator input counts: 4/0" for the d_cosim instance, and went on with the outputs held low. TEST stayed at 18.5 uV, every state read a tone of about 3.5 pV, and the agreement figure was computed from numerical noise: 0.033 dB on seed 1, inside the 0.2 dB limit, and 0.30 dB on seed 2, outside it.

At that commit the bench failed a run only on ngspice lines that begin with "error" or report an interrupted simulation. `make check` builds the image before `signoff run`, so the CI run was not affected. After `make seq` the same command read 0.0843 V in state 0 and 0.00081 dB of agreement on seed 1, as in the CI run.

Since commit 08ea361 the shared run procedure (meas/run.tcl) fails a deck whose log holds either message. The datasheet rule of the testmode run also depends on the image, and the plot refuses a run in which any state reads below 1 mV.
