# Loop margin with no mixer switch conducting

The loop bench drove the I feedback cell through a fixed 300 ohm with the 2 pF mixer shunts, which is the state of a conducting switch. With the LO off, or on a Q state in test mode, no I switch conducts and each input branch (Rin and its 30 pF) ends on the mixer node's 2 pF and its 20 kohm bias resistor. The differential feedback factor is then up to 11 dB higher near 5 MHz and lags by about 40 degrees from 20 to 40 MHz, and the unity crossing moves from 36.6 to 42.9 MHz at tt. The amplifier stayed stable, but the margin fell far below 45 degrees.

The bench now puts a kit nfet_01v8_lvt switch (W 40) in series with each 300 ohm source and repeats each loop run with it off, and dm_margin_deg and cm_margin_deg are the lower of the two states. On the design of commit add4fb8 (`signoff sim` of the loop bench at the four corners and the three crossings of mk/crossings_corners.toml, schematic):

| corner | driven, differential | open, differential | open, common mode |
|---|---|---|---|
| tt | 75.9 | 38.6 | 62.8 |
| ss_cold | 80.3 | 46.8 | 70.1 |
| ss_hot | 78.1 | 42.0 | 65.1 |
| ff_cold | 74.0 | 35.9 | 60.3 |
| ss_cold_low | 72.7 | 35.0 | 60.2 |
| ff_hot_high | 83.2 | 45.2 | 59.0 |
| ff_hot_low | 77.1 | 35.3 | 50.5 |

## Fix

A slower amplifier does not help. Against the driven state, the open-state feedback factor lags by 19 degrees at 9 MHz, 33 to 40 degrees from 14 to 35 MHz and 19 degrees at 90 MHz, between a pole near 5 MHz (Rf against the input and mixer-node capacitance) and the zero of Rin with the mixer node's 2 pF near 80 MHz, so a lower crossover lands in the same lag and loses the loop gain at 16 MHz. The fix is phase lead in the amplifier near the crossover. The Miller nulling resistor was 360 ohm, about 1.6 times the 220 ohm of 1/gm of the output driver at tt, so its zero lay near 850 MHz and gave no lead at the crossover. RZP and RZN are now W 2, L 14 (2.4 kohm), which puts the zero near 80 MHz. The same runs with L 12, 14 and 16 gave the lowest open-state differential margin of all seven corners as 50.4, 53.0 and 55.5 degrees, all at ff_hot_low. L 14 was taken.

| corner | driven, differential | open, differential | common mode, lower state | IF gain at 16 MHz (dB) |
|---|---|---|---|---|
| tt | 96.8 | 63.5 | 86.4 | 14.40 (14.92 before) |
| ss_cold | 109.0 | 79.1 | 99.3 | 14.26 |
| ss_hot | 100.9 | 68.6 | 89.6 | 13.83 |
| ff_cold | 93.6 | 59.6 | 83.0 | 14.73 |
| ss_cold_low | 92.1 | 58.2 | 83.2 | 14.57 |
| ff_hot_high | 102.5 | 68.7 | 76.4 | 13.34 |
| ff_hot_low | 90.5 | 53.0 | 64.7 | 13.95 |

A driven-state margin above 90 degrees means that the loop gain leads -90 degrees at its crossing. The same lead at 16 MHz costs closed-loop gain, since the error term 1/T then adds in phase with the ideal gain, so each amplifier gives about 0.5 dB less. The chain at tt read 33.73 dB of IRR and 5.96 dB of gain against 33.74 and 6.48 dB in the CI run of commit 9b035f9 (`signoff sim signoff/sulharmix.toml chain --corner tt --samples 0`, extracted core). The trim ranges shrink with the loop gain. trim_steps read 1.044 dB of gain range at ss_hot and 6.85 degrees of phase range at ff_cold, against their rows' 1.0 dB and 6 degrees (1.11 dB and 7.06 degrees before).

The trim search in the lower sideband at tt read 44.22 dB trimmed (44.48 dB before), and the powerdown bench at ss_hot read the wake-up from the outputs held high as 5.42 us (5.44 us before).

## Model

The lead changes the amplifier's response near its crossover, and the model's fit of two zeros over three poles no longer held it. In the clean-clone CI run of commit 840f12b the model bench stopped at ss_hot, where the fit left 0.167 dB and 0.465 degrees against the 0.1 dB and 1 degree that the bench allows, and at ff_cold, where the cubic denominator had no stable third pole. Every other row of that run was met but wakeup_outputs_high, which is pending.

The model now carries two zeros over four poles, two of them real and two as a pair, and the fit reflects into the left half plane a pole that the iteration leaves in the right half plane far above the band (doc/notes/model-channel.md). On the .ac records of that CI run the fit leaves the following errors.

| corner | I amplifier | Q amplifier |
|---|---|---|
| tt | 0.028 dB, 0.15 degrees | 0.027 dB, 0.15 degrees |
| ss_cold | 0.020 dB, 0.090 degrees | 0.025 dB, 0.11 degrees |
| ss_hot | 0.028 dB, 0.12 degrees | 0.038 dB, 0.15 degrees |
| ff_cold | 0.022 dB, 0.12 degrees | 0.015 dB, 0.11 degrees, with a pair near 380 MHz reflected |

The model bench then read, at ss_hot and ff_cold, an IRR of 33.70 and 36.16 dB on the model, 0.074 and 0.21 dB from the transistor chain, and channel errors of 0.65 and 0.48 dB in IRR and 0.19 and 0.088 dB in gain (`signoff sim signoff/sulharmix.toml model`, model against the extracted core). The model's defaults in rtl/sulharmix_model.sv are the bench's figures at tt on this design.

The planted Miller fault still fails stability_cm, at 13.9 to 31.8 degrees over the four corners, with the differential margin at 51.9 degrees or more.
