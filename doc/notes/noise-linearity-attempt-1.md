# Attempt 1: a quieter IF amplifier

The noise budget put two thirds of the output noise in the amplifiers' first stage, and most of that in its nfet loads, whose gm was two thirds of the pair's. This attempt buys gm in the input pair and takes it out of the loads, and pays for the pair current with the output stages by raising the combiner's impedance level.

## Changes

| device | before | after | reason |
|---|---|---|---|
| MTAIL | W 128, 80 uA | W 512, 300 uA | four times the pair current |
| MINP, MINN | W 256 L 1 | W 512 L 0.5 | same area for the same offset, gm/Id near weak inversion (2.2 mS at 150 uA) |
| MLOADP, MLOADN | W 9.3 L 2, 45 uA | W 16.8 L 1 in four fingers, 155 uA | four fingers of the diode, so the ratio holds at every corner |
| MCMB, MCMR | W 9.3 L 2 | W 4.2 L 1 | one finger of each load |
| MCTAIL | W 148, 92 uA | W 132.7, 82 uA | twice the diode current |
| MOUTP, MOUTN | W 736, 440 uA | W 520, 310 uA | the lighter combiner needs less |
| CMILP, CMILN | 0.25 pF | 0.88 pF | holds the loop unity gain near 40 MHz with the pair's gm tripled |
| combiner R10..R13, C10..C13 | 1 kohm, 7.96 pF | 2 kohm, 3.99 pF | twice the impedance, same poles |
| combiner R20..R23, C20..C23 | 2 kohm, 6.12 pF | 4 kohm, 3.06 pF | twice the impedance, same poles |

Two intermediate cuts failed and were not kept. Loads four times the diode at L 2 and 0.45 V of overdrive gave 21.9 dB at tt, but at ss_hot the CMFB ran out of range (output common mode 220 to 475 mV below VCM) because the CMB node rose with the overdrive until the sense pair left saturation. A fixed sink beside a smaller CMB-controlled load kept the common-mode loop gain, but it latched the amplifier off at power-up, because the 5 uA keeper cannot lift D1P against a fixed sink of 119 uA. Unit fingers at L 1 hold the output common mode 8 to 10 mV from VCM at all four corners.

## Figures

Runs at tt on the tree of commit 99c4bcd with this attempt's cells, extracted core, each by `signoff sim signoff/sulharmix.toml BENCH --corner tt --samples 0` and `make twotone`.

| figure | before | attempt 1 |
|---|---|---|
| NF, DSB estimate | 25.94 dB | 23.45 dB |
| transistor IIP3 at -20 dBm a tone | -3.13 dBm | -2.83 dBm |
| conversion gain | 7.80 dB | 4.97 dB |
| IRR | 33.83 dB | 33.79 dB |
| supply power | 4.30 mW | 4.16 mW |
| loop margins, differential and common mode | 61.2 and 60.4 degrees | 67.5 and 60.9 degrees |
| input pair group share | 63.8% | 34.6% |

The loop bench gives the margins at the other corners: 66.9 to 68.1 degrees differential and 58.2 to 68.7 degrees common mode, with the tail margin at least 382 mV (ss_cold). The combiner alone passes the wanted sequence at -2.89 dB and rejects the other by 38.8 dB, as before, so the gain falls by 2 dB through the 10 kohm load on a combiner of twice the impedance.

## Verdict

The amplifier is 2.5 dB quieter with every binding row held at tt, and IIP3 does not suffer. It is taken into the adopted design together with attempt 3.
