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
