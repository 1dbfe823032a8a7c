# Attempt 3: a DC-decoupled Rin

Rin had to stay at least four times the mixer's source resistance, because the amplifier's DC noise gain, 1 + Rf/Rin, multiplies its input offset. A capacitor in series with each Rin takes the DC noise gain to one, so Rin can be set by noise alone. Rin sits in series with the mixer's output, so its own noise referred to the mixer falls with its value.

## Changes

| device (sulharmix_iffb) | before | after | reason |
|---|---|---|---|
| RINP, RINN | W 1.41 L 7.45, 2 kohm | W 2.85 L 7.52, 1 kohm | half the noise voltage, wider for matching |
| CINP, CINN | none | cap_mim_m3_1 122 by 122 um, 30 pF | DC block, corner near 4 MHz with Rin and the switch |
| RBP, RBN | none | W 0.69 L 43, 20 kohm to CMS | the mixer nodes lose their DC path through Rin, so they are held at the output common mode, where they sat before |
| RFP, RFN | 11.5 kohm | 11.5 kohm, then 8 kohm in the adopted design | |

The switches carry no DC current, so the mixer nodes stay at the amplifier's common mode and VBIAS keeps its distance from the channel. The common mode of the mixer nodes feeds CMS through 20 kohm, far above the 2.5 kohm of the sense resistors.

## Figures

Runs at tt with the core extracted, the amplifier and combiner as before, by `signoff sim signoff/sulharmix.toml BENCH --corner tt --samples 0` and `make twotone`. The "before" column is the CI run of commit 49d0340 for gain, IRR, power and margins, and this session's runs on the same circuits for NF and IIP3 (doc/notes/noise-linearity-budget.md).

| figure | before | attempt 3, Rf 11.5 kohm |
|---|---|---|
| NF, DSB estimate | 25.94 dB | 24.96 dB |
| transistor IIP3 at -20 dBm a tone | -3.13 dBm | -5.86 dBm |
| IM3 at the mixer nodes and at the amplifier outputs | -34.3 and -33.7 dBc | -36.8 and -28.4 dBc |
| conversion gain | 7.80 dB | 12.67 dB |
| IRR | 33.83 dB | 33.84 dB |
| supply power | 4.30 mW | 4.30 mW |
| loop margins, differential and common mode | 61.2 and 60.4 degrees | 63.8 and 60.7 degrees |
| output common mode after the ramp | 3.6 mV | 15.9 mV |

The lower Rin loads the mixer harder, and its IM3 falls by 2.5 dB. The IF gain rises by 5 dB with Rf unchanged, and the amplifiers then make the stronger products. The amplifier's input pairs carry 74% of the output noise once Rin is halved, so this lever pays only beside a quieter amplifier.

## Verdict

Taken into the adopted design with attempt 1, with Rf lowered to 8 kohm so that the amplifier swings about as far as in attempt 1. Rf of 11.5 kohm with attempt 1 read 21.73 dB and -3.54 dBm, and 8 kohm read 22.07 dB and -2.36 dBm, so the lower Rf costs 0.3 dB of noise figure for 1.2 dB of IIP3. The four capacitors take about 60,000 um2 when drawn, which is more than the core.
