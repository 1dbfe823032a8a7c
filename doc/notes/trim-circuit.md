# Q path gain and phase trim

The trims sit in sulharmix_iffb, so both IF amplifiers carry the same network. The Q instance takes GAIN_TRIM0..4 and PHASE_TRIM0..4 from the top level, and the I instance has its trim pins tied to VSS. Each code is two's complement, with bit 4 as the sign. An inverter in the cell turns the sign bit into the offset-binary MSB, so code 0 switches on the sign-bit element alone, which is half scale. The reset code therefore leaves both paths with the same half-scale network, and the benches' tied-low pins give the untrimmed chip.

| code | meaning |
|---|---|
| 0 | no trim, half scale in both paths |
| +1 to +15 | Q gain up, or Q delayed |
| -1 to -16 | Q gain down, or Q advanced |

## Gain

Five branches are placed in parallel with each Rin (MP to XP, ahead of the 30 pF). Each branch is a res_high_po segment of W 0.35 in series with an nfet_01v8 switch of L 0.15. The segments are binary in conductance (162, 80.8, 40.4, 20.2 and 10.1 kohm), and the switch widths are binary too (1, 2, 4, 8 and 16 um), so every switch is about 1% of its segment at tt and 2% at ss_hot. The ratio of switch to segment is then the same in every branch, and the switch's spread over the corners scales the whole trim instead of moving one step. The main Rin is 1.11 kohm, so Rin with the sign-bit branch on is 1 kohm, as before the trim. Every node of the network sits near 0.59 V, which leaves the switches about 1.2 V of gate drive at 1.8 V.

## Phase

Five binary arrays of cap_mim_m3_1 units are placed across each Rf, from the amplifier output to a switch node, and an nfet switch joins that node to the amplifier input, where the swing is smallest. The unit is 1.8 um square (7.6 fF), which clears the 1 um minimum width of capm.1, and the units must be drawn at least 0.84 um apart (capm.2a). Magic's generator defaults to a 2 um minimum, so the layout script must pass wmin and lmin of 1 with the size. The bottom plate is on the amplifier output and the top plate on the switch node, which a minimum nfet holds at CMS while the trim switch is off (Sideband select and the phase-trim hold switches, section Hold switches). The switches are binary from W 0.5, so each stays under 0.5% of its array's reactance at 16 MHz and adds no gain step of its own. At the reset code the 16-unit array (122 fF) is on in both paths, which delays both by about 4.8 degrees at 16 MHz and leaves the I/Q phase as it was.

The range is set by ff_cold, where res_high_po is 16% low and the small MIM units 20% low, so the delay per code is a third below tt. The tt range is about 9.7 degrees, which holds 7.1 degrees at ff_cold against the 6 degree row. A tt range of 8 degrees would have left about 5.4 degrees there.

## Coupling between the trims

A capacitor across Rf delays the closed-loop gain and also lowers it, because the loop gain at 16 MHz is only a few times unity and its phase turns the change. The phase trim therefore moves the Q gain by about 0.07 dB a degree at tt and 0.09 dB a degree at ss_hot, which over the full phase range is comparable to the gain range. A gain step moves the delay by 0.02 to 0.05 degrees a code, the other way at ff_cold. Both cross terms are printed by the trim_steps bench at every corner. Fitted with a straight line over the 32 codes of each sweep, every response departs from its line by less than one step (from the sweeps that the bench writes to trim_sweeps.txt):

| response | largest departure at tt | at ss_hot |
|---|---|---|
| gain over the gain codes | 0.025 dB | 0.026 dB |
| delay over the phase codes | 0.12 degrees | 0.26 degrees |
| gain over the phase codes | 0.017 dB | 0.023 dB |
| delay over the gain codes | 0.007 degrees | 0.016 degrees |

## Figures

From `signoff sim signoff/sulharmix.toml trim_steps --corner CORNER --samples 0`, one corner at a time, on commit f141abc. The bench holds the bias, both amplifiers with their feedback cells, the combiner with the IF load and the open test mux, all schematic, driven through 300 ohm and the 2 pF mixer shunts. Gain is Q against I at 16 MHz, and delay is positive when Q lags.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain step, mean (dB) | 0.0378 | 0.0388 | 0.0364 | 0.0376 |
| gain step, least and largest over the mean | 0.89, 1.13 | 0.89, 1.14 | 0.87, 1.16 | 0.89, 1.12 |
| gain range, +15 against -16 (dB) | 1.17 | 1.20 | 1.13 | 1.17 |
| delay step, mean (degrees) | 0.312 | 0.410 | 0.401 | 0.228 |
| delay step, least and largest over the mean | 0.92, 1.07 | 0.90, 1.10 | 0.87, 1.12 | 0.96, 1.04 |
| delay range (degrees) | 9.68 | 12.7 | 12.4 | 7.07 |
| delay over the gain range (degrees) | 0.61 | 0.74 | 1.45 | -0.60 |
| gain over the phase range (dB) | -0.67 | -0.91 | -1.12 | -0.35 |
| Q against I at the reset code (dB, degrees) | 0.0004, 0.004 | -0.005, -0.022 | -0.010, -0.038 | 0.008, -0.025 |

## Rows at the reset code

Each run is `signoff sim signoff/sulharmix.toml BENCH --corner tt` on commit f141abc. The chain, idle, testmode and model benches ran with the core extracted and the other cells schematic, and the loop bench holds no core and is schematic. The "before" column is commit 804d1d2, from this work's own runs for loop and testmode and from the README's CI figures for chain and idle.

| figure | before | with the trim at reset |
|---|---|---|
| chain irr_db | 33.72 dB | 33.72 dB |
| chain gain_db | 6.77 dB | 6.45 dB |
| loop dm_margin_deg | 72.1 degrees | 81.8 degrees |
| loop cm_margin_deg | 61.3 degrees | 61.3 degrees |
| idle power_mw | 4.16 mW | 4.16 mW |
| idle startup_mv | | 3.7 mV |
| chain irr_db, worst of 12 samples | 30.94 dB | 29.82 dB |
| testmode agreement_db, worst of 12 samples | 0.057 dB | 0.088 dB |
| model irr_error_db | | 0.39 dB |

The half-scale capacitor costs 0.32 dB of IF gain through the loop. The capacitor across Rf adds phase lead to the feedback, so the differential margin rises. At ss_cold, ss_hot and ff_cold the loop bench read 87.5, 84.3 and 79.8 degrees (differential) and 68.4, 63.5 and 58.9 degrees (common mode). The loop bench runs at the reset code alone. Scratch copies of its tt deck with the I amplifier's codes at the ends of their ranges read 70.3 to 90.9 degrees (differential) and 60.2 to 60.5 degrees (common mode). The lowest differential margin is at phase code -16, where no capacitor is on, as before the trim. The worst samples moved because the new devices change the order of the mismatch draws (doc/notes/testmode-mux-pole.md). The 12-sample chain run read gains of 6.36 to 6.65 dB.
