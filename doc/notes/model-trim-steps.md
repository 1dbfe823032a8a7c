# Model trim steps at the bench's corner

The model's four trim steps (trim_gain_step_db, trim_phase_gain_db, trim_phase_step_deg, trim_gain_phase_deg) held the tt figures of the trim_steps bench at every corner, so a chip simulation at ss or ff stepped the Q path by the typical amounts. The model bench now measures them in its own run. It takes the circuit of benches/trim_steps.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and replaces that deck's control section with the one in benches/model_trim.sp. That section runs four single-point .ac analyses at 16 MHz (each trim at +15 and at -16 with the other at its reset code), and each step is the difference over 31 codes, which is how the trim_steps bench takes its mean step. The deck takes about 3 s of CPU.

Because the circuit is the trim_steps deck itself, the instance lines of the bias, amplifier and feedback cells follow that deck when the cells gain their EN, PD and SIDEBAND pins, and the model bench carries no copy of its own.

The first run of the composed deck by hand, outside signoff, gave a gain step of 0.037902 dB and a phase step of -0.31304 degrees against the bench's 0.037796 dB and -0.31234 degrees at tt. The circuit and the header were the same. The difference was ngspice's compatibility mode: signoff's .spiceinit sets `ngbehavior=hsa`, and with that line the hand run read 0.0377964 dB and -0.312346 degrees. A deck of the model bench must therefore be run through signoff, or with the run folder's .spiceinit, when its figures are compared with a bench's.

## CPU time

`time signoff sim signoff/sulharmix.toml model --corner tt --samples 0` (schematic, core extracted) took 1716 s of user and 7 s of system time, against 389 s alone before these changes. The machine carried a load of five to seven other simulations at the time, and other benches slowed down in step with it: compared with the CI run of commit 12a18a6, the sequencer bench took 3.0 times as long, trim_steps 2.9 times, the testmode bench 2.4 times and the model bench 3.6 times. Within the run the channel transient and the transistor chain took about 12 minutes of wall time each, and the trim deck about 1 s. A second run under a load of about seven was stopped by signoff after 30 minutes. The model bench's CPU within 7 minutes a corner has therefore not been shown on this tree, and needs a run on a quiet machine.
