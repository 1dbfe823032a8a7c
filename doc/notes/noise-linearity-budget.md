# Noise and linearity budget

The noise bench splits the output noise at 16 MHz by device group. Each of the sixteen static LO states runs .noise with its per-device summary, and meas/noise.tcl sums each group's generators over the states. The source's share is the balun's 100 ohm converted by the same states. The groups are the switches with everything else in the core, Rin, Rf, the amplifier input pairs with their first-stage loads, the amplifiers' output stages, the CMFB and bias devices, the combiner, and whatever else is left. The generators of every state must add up to the total that .noise prints within 1%, or the run fails.

## Before the attempts

Run: `signoff sim signoff/sulharmix.toml noise --corner tt --samples 0` on the tree of commit 99c4bcd, tt, extracted core. NF (DSB estimate) 25.94 dB.

| group | share of the output noise |
|---|---|
| source | 0.25% |
| switches and core | 3.17% |
| Rin | 23.58% |
| Rf | 5.59% |
| input pairs and their loads | 63.76% |
| output stages | 3.13% |
| CMFB and bias | 0.00% |
| combiner | 0.52% |

Within the input-pair group, the nfet loads make about 41% of the whole and the pfet pair about 22%. The loads ran at 45 uA with an overdrive near 0.23 V, so their gm was two thirds of the pair's. The keepers add 3%.

The two-tone run of the chain (`make twotone`, -20 dBm a tone, same tree, tt, extracted core) reads IM3 at each tap:

| tap | IM3 |
|---|---|
| RF nodes (RFP, RFN) | -52.0 dBc |
| mixer nodes (MIP, MIN) | -34.3 dBc |
| amplifier outputs (IFIP, IFIN) | -33.7 dBc |
| IF output (IFP, IFN) | -33.7 dBc, IIP3 -3.1 dBm |

The third-order products arise in the switches. The RF nodes are 18 dB cleaner than the mixer nodes, and the amplifiers and combiner add almost nothing.

## What the budget says

The amplifiers' share (about two thirds) is the first lever, and most of it is the loads. The rest is the resistive interface. Rin sits in series with the mixer's IF output at full IF gain, and its 2 kohm a side is twenty times the 100 ohm that the balun presents, so even a noiseless amplifier leaves the estimate near 21 dB. A virtual ground at the mixer, the interface that would remove this term, is out of reach at this power, because below 75 ohm at 16 MHz it needs about ten times today's gain-bandwidth (plan review, case R22). The linearity is set by the switches alone, so the levers for IIP3 are in the mixer: its bias and its impedance level.

## The attempts and the adopted design

Every figure below is at tt with the core extracted, unless the row says schematic, from `signoff sim signoff/sulharmix.toml BENCH --corner tt --samples 0` for noise, chain, idle and loop and from `make twotone` for IIP3 (the transistor two-tone at -20 dBm a tone). The first row's gain, IRR, power and margins are the CI run of commit 49d0340, on the same circuits.

| design | NF | IIP3 | gain | IRR | power | margins, DM and CM |
|---|---|---|---|---|---|---|
| before the attempts | 25.94 dB | -3.13 dBm | 7.80 dB | 33.83 dB | 4.30 mW | 61.2, 60.4 degrees |
| attempt 1, quieter amplifier | 23.45 dB | -2.83 dBm | 4.97 dB | 33.79 dB | 4.16 mW | 67.5, 60.9 degrees |
| attempt 2, interface at a factor of 2 (schematic, against 26.26 dB and -2.37 dBm there) | 25.66 dB | -3.16 dBm | 7.28 dB | 37.02 dB | no figure | 66.2, 60.8 degrees |
| attempt 2, replica at 0.25 uA/um alone | 24.91 dB | -3.72 dBm | 8.32 dB | 33.85 dB | 4.30 mW | 61.2, 60.4 degrees |
| attempt 3, DC-decoupled 1 kohm Rin | 24.96 dB | -5.86 dBm | 12.67 dB | 33.84 dB | 4.30 mW | 63.8, 60.7 degrees |
| attempts 1 and 3, Rf 11.5 kohm | 21.73 dB | -3.54 dBm | 9.64 dB | 33.76 dB | 4.16 mW | 74.1, 62.2 degrees |
| attempts 1 and 3, Rf 8 kohm (adopted) | 22.07 dB | -2.36 dBm | 6.77 dB | 33.72 dB | 4.16 mW | 72.1, 61.3 degrees |
| adopted, with the replica at 0.25 uA/um | 21.04 dB | -2.91 dBm | not run | not run | not run | not run |

The adopted design takes the quieter amplifier and the DC-decoupled Rin, with Rf at 8 kohm so that the amplifiers swing about as far as in attempt 1. It improves both stretch figures, by 3.9 dB of noise figure and 0.8 dB of IIP3, within 4.2 mW. Its noise at tt is shared as follows: Rin 33.1%, input pairs and loads 47.9%, Rf 7.6%, switches and core 7.8%, combiner 2.1%, output stages 0.7%, source 0.6%.

The lower replica bias of attempt 2 would take another 1.0 dB of noise figure for 0.55 dB of IIP3. It was not adopted, because it trades one stretch row against the other and lowers VBIAS at ss_cold, where its start-up was not run. Both stretch rows stay unmet, and the three attempts leave the noise figure about 7 dB and the IIP3 about 7 dB short. The noise is set by an interface whose impedance stays well above the balun's 100 ohm, and the IIP3 by the switches, and neither moves by more than a few dB with the levers of the plan.
