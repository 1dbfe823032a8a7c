# Loop gain method of the loop bench

The loop bench takes the loop gain by Tian's method (Tian et al., Striving for Small-Signal Stability). Each output carries a 0 V source from the amplifier pin (side a) to the rest of the loop (side b) and a current source into side b. A voltage run and a current run are made for each loop, with alter between them, and the loop gain is

T = (Tv Ti - 1) / (Tv + Ti + 2)

where Tv = -va/vb in the voltage run and Ti = ia/ib in the current run, ia being the current into the amplifier pin and ib the current into side b. The differential loop drives the two probes in antiphase and the common-mode loop drives them in phase, and the differences or sums of the two sides enter the ratios. With this sign convention T is positive at DC for negative feedback, and the phase margin is 180 degrees plus the unwrapped phase of T where its magnitude falls through 1.

## Check on a loop with a known answer

The formulas were checked once on a fully differential two-stage loop built from voltage-controlled current sources and the kit's res_high_po and cap_mim_m3_1, with the same probe placement and the same .control lines as the loop bench. The table lists the loop.

| part | value |
|---|---|
| first stage | 1 mS differential into 19.9 kohm and 2 pF a side |
| common-mode feedback | 0.3 mS from the sense midpoint into both first-stage nodes |
| second stage | 5 mS a side into 2 kohm and 1 pF |
| feedback | 11.5 kohm from each output to the opposite input, 2 kohm from each input to ground |
| sense | 19.9 kohm from each output to the midpoint |

The reference is the return ratio of the two second-stage sources, taken in a copy of the circuit where those sources are controlled by test sources and the returned voltage is read at their control nodes. For a loop through those sources this is exact, so the two answers must agree at every frequency. The deck is benches/loop_check.sp, run with `signoff sim signoff/sulharmix.toml loop_check --corner tt --samples 0`. No locked row uses it, so `signoff run` does not run it.

| figure | Tian probe | return ratio | hand calculation |
|---|---|---|---|
| differential DC loop gain | 33.426 dB | 33.426 dB | 33.43 dB |
| common-mode DC loop gain | 34.281 dB | 34.281 dB | 34.29 dB |
| differential unity-gain frequency | 119.42 MHz | 119.42 MHz | |
| common-mode unity-gain frequency | 122.68 MHz | 122.68 MHz | |
| differential phase margin | 41.235 degrees | 41.235 degrees | |
| common-mode phase margin | 35.482 degrees | 35.482 degrees | |

The largest relative difference of the complex loop gain from 10 kHz to 10 GHz was 9.3e-13 for the differential loop and 3.3e-12 for the common-mode loop. The hand calculation is 2 gm1 R1 gm2 (R2 || 13.5 kohm || 19.9 kohm) Rin/(Rin + Rf) for the differential loop and gmc R1 gm2 (R2 || 13.5 kohm) for the common-mode loop, with the kit resistor values at tt. The voltage ratio Tv alone put the differential unity-gain frequency at 125.9 MHz, 5% high, because the feedback network loads the second stage.

The margins of this check loop were chosen low on purpose so that the crossing lies near the second pole. The check does not cover a loop with positive feedback at DC, which the bench would report as a margin above 180 degrees.
