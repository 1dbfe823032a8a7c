# Trim readings of the wanted tone

The first tester's algorithm read TEST on the wanted tone and took the phase correction with the sign of the reading's phase error. That sign is right for an LO-path error, which reads in the wanted ratio opposite to the image ratio that the trim must null. An IF-path error reads alike in both ratios, so the same correction doubles it.

A trim search on mismatch samples showed which of the two holds the spread. The run was `make trim-montecarlo` on commit cf37351 (tt, core extracted), a batch of 48 samples that was stopped after its first 20 had finished. Its trimmed IRR ranged from 34.2 to 54.9 dB, mean 42.6 dB, and 9 of the 20 samples stayed below 40 dB.

| figure over the 20 samples | mean | standard deviation |
|---|---|---|
| I/Q phase error at the mixer nodes (wanted tone) | -1.73 degrees | 0.16 degrees |
| I/Q phase error at the amplifier outputs | -1.69 degrees | 0.47 degrees |
| I/Q phase error of the observe readings | -1.68 degrees | 0.62 degrees |
| single-ended reading less the differential in the same windows | 0.04 degrees | 0.22 degrees |

The mean error lies in the LO path, where the offset from the tt run takes it out, but most of the spread arises in the amplifiers, whose phase at 16 MHz follows their loop gain. Against the correction that nulls each sample's image, worked out in place from its untrimmed chain, the algorithm's phase correction was off by 1.05 degrees in standard deviation. With the reading's sign opposed it would have been off by 0.34 degrees.

The tester now reads the image tone (2.424 GHz). Its Q-to-I ratio is the one that the trim nulls, so the correction opposes the reading wherever the error lies, and no assumption about the path is needed. meas/trim.tcl takes the tone from its nominal phase, -90 degrees for the image and +90 for the wanted tone, and keeps the mirrored sign for a reading of the wanted tone. The single-ended reading's own error of about 0.22 degrees stays, because TEST shows one output of each amplifier.

## Readings of the image tone

The same search with readings of the image tone ran on 24 samples (`make trim-montecarlo TRIM_SAMPLES=24` on commit 4f371ea, tt, core extracted, doc/records/trim_montecarlo.txt). Its trimmed IRR ranged from 38.3 to 57.4 dB, mean 48.1 dB and standard deviation 5.4 dB, against an untrimmed 29.9 to 38.0 dB, mean 34.2 dB. Two samples stayed below 40 dB, sample 11 at 38.3 dB and sample 16 at 39.7 dB. No code clipped.

What is left is the reading itself. TEST shows IFIP or IFQP alone, and over the 24 samples the single-ended I/Q error differs from the differential one in the same windows by 0.22 degrees and 0.050 dB in standard deviation. On sample 11 the gain error read 0.096 dB where the differential error was 0.002 dB, which leaves about 0.16 dB of gain error after the trim. The trim row therefore stays open after these two attempts (signoff/pending, trimmed_irr_samples). A third attempt would read IFIN and IFQN as well, so that the tester takes the differential ratio, at twice the reading time.

## Differential readings in each sideband

The third attempt reads all four amplifier outputs at TEST in turn, IFIP and IFIN and then IFQP and IFQN, at the reset codes and stepped, and meas/trim.tcl subtracts each pair coherently, so the readings are differential and each output carries the tester's load once. A common-mode part at an output, which a single-ended reading takes for I/Q error, cancels in the subtraction (tests/trim.test, trim-10.2 and trim-10.3). The tester trims in each sideband on that sideband's image tone, and each sideband keeps its own phase code and combiner offset. In the lower sideband the inverted Q is turned back before the error is taken.

Without mismatch at tt, the searches on the cells with the modes (`signoff sim signoff/sulharmix.toml trim --corner tt --samples 0` and the same for trim_lower, run with the untrimmed windows on commit a52c29b, core extracted) read:

| figure | upper sideband | lower sideband |
|---|---|---|
| I/Q error of the differential readings | +0.041 dB, +1.770 degrees | +0.025 dB, -1.749 degrees |
| I/Q error of the P outputs alone | +0.041 dB, +1.789 degrees | +0.021 dB, -1.745 degrees |
| differential error at the amplifier outputs, same windows | +0.039 dB, +1.748 degrees | +0.023 dB, -1.762 degrees |
| codes, gain and phase | -3, +6 | -11, -5 |
| IRR untrimmed | 33.75 dB | 34.11 dB |
| IRR trimmed | 65.72 dB | 44.48 dB |
| combiner offset found in place | -0.1959 dB, +0.0164 degrees | -0.1922 dB, -0.0064 degrees |
| CPU time of the search, user and system | 48.1 min | 47.4 min |

The phase error of the image reading changes sign between the sidebands, as an error of the LO path must, so one phase code cannot serve both. The gain codes differ too, by 8 codes, although the gain error is the same in both sidebands: the phase trim moves the gain by 0.023 dB a code, and the two phase codes lie 11 codes apart, so the gain code that holds the gain error differs with the phase code. A controller therefore keeps both codes for each sideband, not the gain code alone. meas/trim.tcl can still hold a given gain code and solve the phase code alone.

The combiner offsets above are the constants of meas/trim.tcl. The searches read the gain trim's step back at 0.82 and 0.79 of the trim bench's step, because the bench drives the feedback cells from 300 ohm while the mixer's source impedance in the chain is higher, and the algorithm scales the step accordingly.

The Monte Carlo record of this attempt (`make trim-montecarlo`, both sidebands) was not run in this session: at about 48 CPU-minutes a sample and sideband on the machine as it ran, the 48 samples of both sidebands would take about 77 CPU-hours. The record of the second attempt stands, and the row stays open (signoff/pending, trimmed_irr_samples).
