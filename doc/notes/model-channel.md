# Model across the IF channel

The model stood for each IF amplifier by one pole through its 16 MHz gain and for the combiner by its two sequence gains at 16 MHz, applied through a first-order all-pass section. Its image rejection was therefore right at 16 MHz only. Driven with the channel stimulus below (Icarus, parameters of the model bench at tt, outside CI), that model read an IRR of 25.5 dB at 14 MHz and 22.5 dB at 18 MHz and a gain of 7.97 and 7.43 dB, where the transistor chain reads 35.2 and 34.7 dB and 7.70 and 7.78 dB.

## Amplifiers

Each amplifier, from the mixer node MIP/MIN to IFIP/IFIN with the combiner as its load, is fitted to its .ac response from 1 to 40 MHz (33 points) by Sanathanan-Koerner iteration. The model takes two zeros over four poles, two of them real and two as a pair, because a phase error that differs between the two amplifiers goes straight into the I/Q error. The fourth-order denominator is split into two quadratics by Ferrari's method. One of them must have real roots, which include the high-pass pole of Rin with its 30 pF. Where both have real roots, the two lowest form the pair. The band cannot place a pole far above it, and the iteration, which sees only the denominator's magnitude, can leave such a pole in the right half plane, as it did for the Q amplifier at ff_cold near 380 MHz. That pole is reflected into the left half plane, which keeps its magnitude, and the numerator is fitted again by linear least squares. At tt the fit leaves 0.028 dB and 0.15 degrees, with real poles at 6.0 and 21 MHz, a pair at 219 MHz with a Q of 0.76 and a zero at 135 MHz (doc/notes/ifamp-open-source-margin.md gives the fits at the other corners). The band starts at 1 MHz so that the test-mode readings at 1 MHz come from the fitted response as well. The model steps each section by the trapezoidal rule.

## Combiner

The combiner is the nodal network of its schematic, with sixteen arms, RD and CD, loaded by 10 kohm and 1 pF with 30 fF at each output, and is stepped by the trapezoidal rule. Its eighteen values are fitted to the four responses with one input driven at a time. The four responses at OP-ON fix only thirteen combinations of the eighteen values, and five directions are left free. The fit therefore first fits one arm for all four to the antisymmetric part of the responses and then frees every arm, each pass pulling weakly (a weight of 1e-4 on the logarithm of each value) towards its start. At tt the fit is exact to 4e-10 dB. The values of RD and CD stay near their start of 10 kohm and 1 pF, since they are among the free directions, and only the responses should be read from the fit. Without the pull, the fit of the planted combiner fault stopped with CD near zero and 0.006 dB of error.

## Test-mode switch gain

testmode_switch_gain is now read in the model bench's channel deck as the mixer node over the RF pins at 1 MHz with one gate fully on, the mean over the eight test states (0.942 at tt). The former tt default of 0.650 was the testmode bench's reading per volt of the tester's source over the one-pole amplifier gain at 1 MHz. It mixed the tester's 50 ohm and 100 pF source with the chip's RF pins, which is why it is lower than the pin-referred value.

## Channel comparison

benches/channel.sp runs the set-up of the chain bench with two tones of -30 dBm available each, at 14 and 18 MHz above twice the LO from 0.2 to 0.7 us and at their images from 0.8 to 1.3 us, each tone fitted over the 500 ns window. The model runs the same stimulus in Icarus.

| figure | tt, 14 MHz | tt, 16 MHz | tt, 18 MHz | ss_hot, 14 MHz | ss_hot, 16 MHz | ss_hot, 18 MHz |
|---|---|---|---|---|---|---|
| IRR, model | 35.47 dB | 34.19 dB | 35.07 dB | 33.62 dB | 34.01 dB | 30.61 dB |
| IRR, transistors | 35.15 dB | 33.83 dB | 34.67 dB | 32.93 dB | 34.12 dB | 31.42 dB |
| gain, model | 7.787 dB | 7.780 dB | 7.669 dB | 7.506 dB | 7.484 dB | 7.330 dB |
| gain, transistors | 7.698 dB | 7.797 dB | 7.777 dB | 7.381 dB | 7.503 dB | 7.485 dB |

The figures are from `signoff sim signoff/sulharmix.toml model --corner tt --samples 0` and the same command at ss_hot (model, and transistors with the core extracted). The largest differences at 14 and 18 MHz are 0.40 dB in IRR and 0.11 dB in gain at tt, and 0.81 dB and 0.15 dB at ss_hot (model_channel_irr, at most 2 dB, and model_channel_gain, at most 0.5 dB). The other corners were not run. The remaining gain error comes from the mixer, which the model still carries as its 16 MHz gain with two poles at 100 MHz. The transistors' gain rises by about 0.1 dB from 14 to 18 MHz, where the model's falls by 0.1 to 0.2 dB.

With the planted combiner fault, the fit finds R10 at 2.0 times R12, and irr_model reads 20.83 dB at tt against 21.88 dB on the transistors.

## Cost

The channel transient takes about 175 s a corner and the two fits about 5 s. A model bench run took 389 s of user and system time at tt and 370 s at ss_hot, within the 7 CPU-minutes a corner of the plan. The model steps at 10 ps at about 0.4 simulated microseconds per CPU second in Icarus (irr run of 0.8 us in 1.88 s, channel run of 1.3 us in 3.34 s), against 1.0 before. Icarus steps scalars about ten times faster than array elements, so the combiner's step matrices are copied into scalars.
