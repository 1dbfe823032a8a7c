# Test mux pole for readings at 16 MHz

The trim readings are taken at IFIP and IFQP at 16 MHz with the LO running, and the tester's 10 pF on TEST then sits behind the mux gate. The W 4 taps read 421 ohm at tt in the testmode bench, which puts the pole near 38 MHz, and a 2% spread between the I and Q taps would move the Q-to-I reading by about 0.03 dB. That is as much as the gain step.

The four amplifier taps are now nfet_01v8 of W 14 in two fingers, with the drain on the shared finger, so each amplifier output sees the smaller junction. The testmode bench reads 115 ohm at tt, a pole near 137 MHz, and 169 ohm at ss_hot, a pole near 93 MHz. A 2% spread then moves a 16 MHz reading by about 0.002 dB at tt and 0.005 dB at ss_hot. The four taps stay alike, so the P and N outputs of each amplifier are loaded equally. An open tap now puts about 10 fF on its output (3.9 fF before), from a scratch .ac of one gate at 0.6 V. The loop and model benches already allowed 50 fF a node for wire and the open gate, which still holds. The pfet halves stay at W 2, because near VCM their body effect leaves them all but off.

The wide gate's input is about 25 fF, so each tap has its own driver, an inverter of twice the minimum size fed from the SEL inverter. The sequencer output still sees one minimum inverter, as before, and the flow's 20 fF load estimate for the mux_sel outputs stands. In a scratch transient of the mux alone at tt (SEL0 driven through 500 ohm with 100 ps edges, IFIP held at 0.6 V, TEST loaded by 10 pF and 1 Mohm), TEST reached 90% of IFIP 2.7 ns after SEL0 crossed half the supply, against 9.0 ns with the W 4 taps, and SEL0 itself switched as fast as before.

With the tap on, the tester's 10 pF hangs on one output of the amplifier through the gate. A scratch copy of the loop bench with that load on IFIP (115 ohm and 10 pF) read 74 and 53 degrees for the differential and common-mode margins at tt, and 70 and 48 degrees at ff_cold with 50 ohm, against 82 and 61 degrees unloaded at tt. The single-sided load couples the two loops, so these are estimates, and no bench holds them.

## Figures

| run (`signoff sim signoff/sulharmix.toml testmode --corner tt`) | mux resistance | agreement, worst of 12 samples |
|---|---|---|
| commit 804d1d2, W 4 taps | 421 ohm | 0.057 dB (sample 6) |
| commit f141abc with the W 4 taps put back | 421 ohm | 0.087 dB (sample 8) |
| commit f141abc | 115 ohm | 0.088 dB (sample 8) |

All three runs used `--samples 12` with the core extracted. The new devices of the feedback cell change the order of the mismatch draws, so the samples of the first row are other draws than those of the others. The mux width moves the agreement by 0.0014 dB at most. Why sample 8 reads 0.088 dB is in doc/notes/testmode-window-drift.md.
