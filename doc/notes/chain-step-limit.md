# Step limit of the chain-type transients

The chain-type transients (chain, idle's LO, the model bench's chains and the trim search) could run at a 20 ps step limit in place of 10 ps if that moved no figure, because the step limit sets most of their run time. The rule for taking it was that a run at tt and at ss_hot moves the IRR by less than 0.05 dB and the conversion gain by less than 0.02 dB against 10 ps.

The chain bench was run on the cells of commit 658c9f5 (core extracted, trims at reset), once as it stands and once with only the step limit of its transient changed to 20 ps in a scratch copy, each by `signoff sim signoff/sulharmix.toml chain --corner C --samples 0`:

| corner | IRR at 10 ps | IRR at 20 ps | gain at 10 ps | gain at 20 ps |
|---|---|---|---|---|
| tt | 33.718 dB | 33.697 dB | 6.4482 dB | 6.4907 dB |
| ss_hot | 33.919 dB | 33.900 dB | 5.6112 dB | 5.6562 dB |

The IRR moves by 0.02 dB, inside its bound, but the gain moves by 0.043 and 0.045 dB, twice its bound, so the 20 ps limit is not taken and every chain-type transient keeps 10 ps. The gain error is of the size that the trapezoidal rule makes on the balun's resonance at 2.44 GHz with 20 points a cycle. The 20 ps run took 234 s of CPU time at tt against 410 s for the 10 ps run, the two side by side with other simulations on the machine.
