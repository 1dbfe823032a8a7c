# Lower-impedance mixer interface

This is the second recorded attempt at the noise figure and IIP3 stretch rows. The switches were widened and Rin, Rf and the octature network were scaled down by the same factor, so that the IF gain (Rf over Rin plus the mixer's source resistance) and the poles of the octature network hold. The coupling capacitors follow the gate load. The IF shunt capacitors and the bias resistors were left as they are. The lever was tried at factors of 1.5 and 2 on the schematic. It was not adopted, and the core was not redrawn.

## Sizes

Every resistor is res_high_po, and its length was chosen from an operating-point run of the kit model so that its resistance, heads included, is the baseline value divided by the factor. Every capacitor is a square cap_mim_m3_1 of the side given.

| device | baseline | factor 1.5 | factor 2 |
|---|---|---|---|
| switches MS0P..MS7N | W 10 in 2 fingers | W 15 in 3 fingers | W 20 in 4 fingers |
| coupling CG0..CG7 | 15.5 um, 0.49 pF | 19.02 um, 0.73 pF | 21.98 um, 0.98 pF |
| RINP, RINN (W 1.41) | L 7.45, 1.99 kohm | L 4.56, 1.33 kohm | L 3.12, 1.00 kohm |
| RFP, RFN (W 1.41) | L 48.7, 11.5 kohm | L 32.06, 7.66 kohm | L 23.75, 5.75 kohm |
| R10..R13 (W 5.73) | L 2.30, 203 ohm | L 1.11, 136 ohm | L 0.51, 102 ohm |
| R20..R23 | L 5.82, 402 ohm | L 3.45, 268 ohm | L 2.27, 201 ohm |
| R30..R33 | L 16.4, 1.00 kohm | L 10.50, 668 ohm | L 7.56, 501 ohm |
| R40..R43 | L 41.1, 2.40 kohm | L 26.97, 1.60 kohm | L 19.91, 1.20 kohm |
| R50..R53, R60..R63 | L 23.66, 1.41 kohm | L 15.34, 942 ohm | L 11.19, 707 ohm |
| C10..C13 | 16 um, 0.52 pF | 19.63 um, 0.78 pF | 22.69 um, 1.04 pF |
| C20..C23 | 14.1 um, 0.41 pF | 17.30 um, 0.61 pF | 20 um, 0.81 pF |

## Results

All runs are at tt on the schematic (`--schematic`), one run each, with the sizes of the table in place of the cells' own. The gate amplitude is the smallest of the eight "gate" lines of the noise bench's noise.txt. The last column repeats the baseline of the last CI run, on the extracted core, for reference. Its IIP3 is the two-tone run recorded in the README.

| figure | command | baseline | factor 1.5 | factor 2 | CI run, extracted |
|---|---|---|---|---|---|
| DSB noise figure, estimate (nf_dsb_db) | `signoff sim signoff/sulharmix.toml noise --corner tt --samples 0 --schematic` | 26.26 dB | 25.90 dB | 25.66 dB | 25.9 dB |
| transistor IIP3 at -20 dBm a tone (iip3_dbm) | `signoff sim mk/twotone.toml twotone --corner tt --samples 0 --schematic` | -2.37 dBm | -2.69 dBm | -3.16 dBm | -3.1 dBm |
| IM3 at MIP/MIN (mixer_im3_dbc) | same run | -35.98 dBc | -35.25 dBc | -34.21 dBc | -34.3 dBc |
| conversion gain (chain gain_db) | `signoff sim signoff/sulharmix.toml chain --corner tt --samples 0 --schematic` | 7.67 dB | 7.54 dB | 7.28 dB | 7.80 dB |
| mixer conversion (chain mixer_db) | same run | -6.71 dB | -6.68 dB | -6.84 dB | -6.58 dB |
| IRR (chain irr_db) | same run | 33.23 dB | 36.15 dB | 37.02 dB | 33.83 dB |
| I/Q phase error (chain phase_error_deg) | same run | -2.00 | -0.98 | -0.60 | -1.76 |
| supply power (idle power_mw) | `signoff sim signoff/sulharmix.toml idle --corner tt --samples 0 --schematic` | 4.30 mW | not run | no figure, see below | 4.30 mW |
| loop phase margins, DM and CM | `signoff sim signoff/sulharmix.toml loop --corner tt --samples 0 --schematic` | 61.2, 60.4 | not run | 66.2, 60.8 | 61.2, 60.4 (schematic) |
| gate amplitude at tt | noise run above | 0.405 V | 0.357 V | 0.313 V | 0.36 V |
| gate amplitude at ss_cold, ss_hot | noise run at those corners | not run | not run | 0.319, 0.322 V | not recorded |

The output offset on the 12 mismatch samples was not run. Rf over Rin is unchanged at both factors, so the DC noise gain stays at 6.75 and the offset is estimated at the 8.8 mV of the last CI run.

## Why the lever falls short

The LO source is 50 ohm on each side and is fixed by the specification. Scaling the octature network down halves its input impedance at a factor of 2, so the source divides the LO further and the gate amplitude falls by about a quarter, although the network's poles hold. The extraction of the baseline core lowered the amplitude by a factor of 0.89 (0.407 V on the schematic against 0.363 V extracted), so a drawn factor-2 core would be near 0.28 V at tt, below the 0.30 V floor of the plan's budget. This is the limit that the design review's finding R5 put on the network, where a near-matched network leaves 0.28 V at the gates.

The mixer's conversion is not set by the switch resistance. Scratch runs of the noise bench's own deck, with the gate forcing edited, showed this at tt on the schematic:

| change to the forced gates | DSB NF | conversion, source to IF |
|---|---|---|
| factor 2 as sized above | 25.66 dB | 5.38 dB |
| factor 2, amplitude times 1.22 (0.387 V) | 26.44 dB | 4.96 dB |
| factor 2, bias 50 mV lower | 24.69 dB | 5.89 dB |
| factor 2, bias 100 mV lower | 24.20 dB | 5.62 dB |
| baseline, amplitude times 0.8 | 25.76 dB | 6.53 dB |
| baseline, bias 100 mV lower | 24.73 dB | 7.45 dB |

A larger swing or a higher bias lowers the conversion. That points to the overlap of the conduction windows of adjacent phases, during which the direct and crossed switches of a pair conduct together, rather than to the on-resistance. Wider switches therefore cut only the Rin share of the noise, and the smaller swing takes back part of it. A factor-2 array on the unscaled network (0.387 V) read 26.49 dB.

The factor-2 idle run failed its own settling check (VBIAS moves by 3.40 mV across the window). The coupling capacitors are charged from VBIAS, and their doubled capacitance slows its last approach to about a 110 ns time constant. That would need a faster bias before the lever could be adopted.

The I/Q phase error fell from 2.0 to 0.6 degrees at a factor of 2, which raised the IRR by almost 4 dB, and the differential margin rose by 5 degrees. The cause of the smaller phase error was not traced. Neither gain is worth the lost conversion, the lower IIP3 and the gate amplitude.

## Switch bias

The bias was moved with the width of the replica switch MREP, in 5 um fingers at L 0.15 like the switches, with its 20 uA unchanged. All runs are at tt on the schematic with the baseline core.

| replica | density | VBIAS | DSB NF | gain | IRR | IIP3 |
|---|---|---|---|---|---|---|
| W 10 in 2 fingers | 2 uA/um | 1.158 V | 27.16 dB | 7.10 dB | 33.15 dB | -1.99 dBm |
| W 20 in 4 fingers (baseline) | 1 uA/um | 1.129 V | 26.26 dB | 7.67 dB | 33.23 dB | -2.37 dBm |
| W 80 in 16 fingers | 0.25 uA/um | 1.074 V | 25.06 dB | 8.45 dB | 33.37 dB | -3.06 dBm |
| W 160 in 32 fingers | 0.125 uA/um | 1.048 V | 24.71 dB | not run | not run | not run |

Raising the bias by 29 mV gains 0.4 dB of IIP3 for 0.9 dB of noise figure and 0.6 dB of gain, so more overdrive at the window's peak does not reach the IIP3 row. Lowering it shortens the windows, which raises the gain and lowers the noise figure at some cost in IIP3. This continues the fix of the design review's finding R1, which put VBIAS below threshold to cut the overlap.

## Replica at 0.25 uA/um

The replica is now W 80 in 16 fingers (0.25 uA/um), which puts VBIAS at 1.074 V at tt. The core is unchanged, so every run below is on the extracted core at tt, except the loop bench, which simulates the amplifiers as schematics and holds no bias block. The baseline is the last CI run, and its noise and two-tone figures were repeated with the same commands on the baseline tree.

| figure | command | baseline | replica W 80 |
|---|---|---|---|
| DSB noise figure, estimate (nf_dsb_db) | `signoff sim signoff/sulharmix.toml noise --corner tt --samples 0` | 25.94 dB | 24.91 dB |
| the same at ss_cold, ss_hot | the noise command with `--corner ss_cold` and `--corner ss_hot` | 25.4, 26.2 dB (CI) | 24.40, 25.56 dB |
| transistor IIP3 at -20 dBm a tone (iip3_dbm) | `signoff sim mk/twotone.toml twotone --corner tt --samples 0` | -3.13 dBm | -3.72 dBm |
| IM3 at MIP/MIN (mixer_im3_dbc) | same run | -34.33 dBc | -33.23 dBc |
| conversion gain (chain gain_db) | `signoff sim signoff/sulharmix.toml chain --corner tt --samples 0` | 7.80 dB | 8.32 dB |
| mixer conversion (chain mixer_db) | same run | -6.58 dB | -6.06 dB |
| IRR (chain irr_db) | same run | 33.83 dB | 33.85 dB |
| IRR of the drawn core alone (core irr_db) | `signoff sim signoff/sulharmix_core.toml core --corner tt --samples 0` | 36.31 dB | 36.69 dB |
| supply power (idle power_mw) | `signoff sim signoff/sulharmix.toml idle --corner tt --samples 0` | 4.30 mW | 4.30 mW |
| LO leakage (idle lo_leakage_db) | same run | 101.6 dB | 101.3 dB |
| output common mode after the ramp (idle startup_mv) | same run | 3.64 mV | 3.63 mV |
| loop phase margins, DM and CM | `signoff sim signoff/sulharmix.toml loop --corner tt --samples 0` (schematic) | 61.2, 60.4 | 61.2, 60.4 |
| gate amplitude at tt, ss_cold, ss_hot | noise runs above | 0.36 V at tt | 0.363, 0.359, 0.357 V |

The switches carry no DC current and Rf over Rin is unchanged, so the output offset on the 12 mismatch samples is estimated at the 8.8 mV of the CI run. It was not run, and neither were the other corners.

## Verdict

The lower-impedance interface is not adopted. It gains 0.6 dB of noise figure at a factor of 2 (less than the 1 dB that would justify a redraw), loses 0.4 dB of gain and 0.8 dB of IIP3, takes the gate amplitude below its floor after extraction, and slows the bias. The core was not redrawn, so no area or net capacitance is given, and the core keeps its baseline sizes.

The replica at 0.25 uA/um is adopted. It gains 1.0 dB of noise figure and 0.5 dB of gain on the extracted core at tt for 0.6 dB of IIP3, and every binding row that was run still holds, with its margin unchanged or larger except 0.3 dB less LO leakage. Both stretch rows stay unmet (24.9 dB against 15 dB and -3.7 dBm against +5 dBm). The IIP3 row is limited by the RF voltage that swings each switch's gate-source voltage, which neither lever changes.
