# Sideband select and the phase-trim hold switches

SIDEBAND selects the upper sideband when low (the reset value) and the lower sideband when high. The Hartley combiner passes the other sideband when Q changes sign, so the sign is changed in the Q feedback cell, behind the input capacitors, where the amplifier's inputs are a virtual ground and a switch sees only a few millivolts.

## Circuit

sulharmix_iffb has the pin SIDEBAND after PHASE_TRIM4. The amplifier-side plates of CINP and CINN are the nodes YP and YN, and four nfet_01v8 switches join them to the amplifier inputs. Rf, the phase-trim arrays and the gain-trim branches stay where they were, so the crossing changes the sign of the input alone.

| device | from | to | gate | on with |
|---|---|---|---|---|
| MSTRAIGHTP | YP | INP | SIDEBAND_B | SIDEBAND low |
| MSTRAIGHTN | YN | INN | SIDEBAND_B | SIDEBAND low |
| MCROSSP | YP | INN | SIDEBAND | SIDEBAND high |
| MCROSSN | YN | INP | SIDEBAND | SIDEBAND high |
| MSINVP, MSINVN | SIDEBAND | SIDEBAND_B | | minimum inverter |

The Q instance (xfbq) takes SIDEBAND from the top level, and the I instance (xfbi) has it tied to VSS, so the I path carries the same switches in the straight position and both paths see the same resistance and capacitance. Every cell-level testbench ties the pin low.

Each switch is W 120 um in 30 fingers of 4 um at L 0.15. With its channel at VCM and its gate at VDD it measures 21.1 ohm at ss_hot, where Rin (RINP beside the sign-bit gain branch) is about 1160 ohm, so the switch is 1.8% of Rin against the 2% allowed. The same device is 17.6 ohm at ss_cold. These figures are from an operating point of the device alone with the kit's combined models at each corner (channel at VDD/3, 1 mV across it). The switch adds the same resistance to both paths. The chain's gain at tt nevertheless rose by 0.05 dB with the switches in, and the cause was not isolated.

## Hold switches

Each phase-trim array's switch node (PHS0P..PHS4P, PHS0N..PHS4N) floated while its trim switch was off, at a level set by leakage. A minimum nfet (W 0.42, L 0.15) now joins each node to CMS, the output common mode, which is also the DC level of INP and INN through Rf. Its gate is the complement of the trim switch's gate, so it is on exactly when the trim switch is off. Bits 0 to 3 get their complements from four minimum inverters (PHASE_TRIM0_B..PHASE_TRIM3_B), and the sign bit's hold switch takes PHASE_TRIM4, which is already the complement of its trim switch's gate. The hold switch carries only leakage and measures about 10 kohm at ss_cold.

A pfet hold switch gated by the trim bit itself would have saved the eight inverter devices, but with its source at VCM and its body at VDD it measured 1.3 Gohm at ss_cold and 23 Mohm at ff_cold, which holds nothing.

Each feedback cell now holds 48 MOS devices instead of 24: four crossing switches, ten hold switches and six inverters.

## Figures

Every figure below is from `signoff sim signoff/sulharmix.toml BENCH --corner CORNER --samples 0` on the cells of this change, with the core extracted and the other cells as schematics (chain benches), or all schematic (loop and trim_steps). The reference figures are those of the README's CI run.

| figure | before | with the switches |
|---|---|---|
| chain irr_db, tt | 33.72 dB | 33.72 dB |
| chain gain_db, tt | 6.45 dB | 6.50 dB |
| chain irr_iq_db, phase_error_deg, tt | 36.30 dB, -1.75 degrees | 36.30 dB, -1.75 degrees |
| loop dm_margin_deg, cm_margin_deg, tt | 81.8, 61.3 degrees | 76.5, 62.8 degrees |
| loop differential and common-mode unity-gain frequency, tt | 37.2, 39.4 MHz | 36.2, 38.9 MHz |
| loop if_gain_db, tt | 15.06 dB | 15.11 dB |
| trim_steps gain_range_db, phase_range_deg, tt | 1.17 dB, 9.68 degrees | 1.16 dB, 9.67 degrees |
| trim_steps step ratios, gain and phase, tt | 0.89 to 1.13, 0.92 to 1.07 | 0.89 to 1.14, 0.92 to 1.08 |
| trim_steps gain_range_db, phase_range_deg, ff_cold | 1.17 dB, 7.07 degrees | 1.16 dB, 7.06 degrees |
| trim_steps step ratios, gain and phase, ff_cold | 0.89 to 1.12, 0.96 to 1.04 | 0.89 to 1.12, 0.96 to 1.04 |

The differential loop margin falls by 5.3 degrees at tt, because the switches add their junction and gate capacitance at the amplifier's inputs. The other corners of the loop bench were not run.

CPU time. The chain at tt was run side by side with the same bench on the cells before this change (a copy of commit 658c9f5), on a machine shared with other simulations. The run took 798 s of user and system time against 633 s, 26% more, for the signoff command as a whole (extraction of the core included).

## Lower sideband

The chain_lsb testbench is the chain testbench with SIDEBAND at VDD, the wanted tone at 2.424 GHz and the image at 2.456 GHz, in the same windows. Its post is meas/chain_post.tcl with `-sideband lower`, which exchanges the RF tones it fits. The post refuses a window whose RF at the named tone is not ten times its RF at the other tone, so a run read with the wrong sideband fails with no figure. The IF amplifier outputs carry the combiner's wanted sequence in both sidebands, because the crossing has already inverted Q, so irr_iq_db and phase_error_deg are read as in the upper sideband. The phase error changes sign between the sidebands, as an error of the LO path must.

| figure (chain_lsb) | tt | ss_hot |
|---|---|---|
| irr_db (at least 25 dB) | 34.26 dB | 34.39 dB |
| gain_db (at least 0 dB) | 6.50 dB | 5.70 dB |
| irr_iq_db | 36.28 dB | 33.81 dB |
| mismatch_db, phase_error_deg | 0.043 dB, +1.73 degrees | 0.032 dB, +2.33 degrees |
| run time, user and system | 896 s | 876 s |

At ss_cold the same testbench read an IRR of 34.22 dB and a gain of 7.29 dB (869 s). The rows irr_lower_sideband and gain_lower_sideband hold these figures at every corner. ff_cold was not run.

## Settling after a change of SIDEBAND

The sideband_settling testbench drives the chain with the 2.424 GHz tone at -30 dBm throughout and raises SIDEBAND at 400 ns through 1 kohm with a 1 ns edge, so the tone turns from the image into the wanted signal. meas/settling.tcl fits the 16 MHz amplitude at IFP-IFN in windows of one IF cycle, one every 5 ns, and gives the time from the edge to the end of the first window after which every window lies within 0.1 dB of the last. Because each window spans 62.5 ns, the figure includes up to one IF cycle of averaging.

| figure (`signoff sim signoff/sulharmix.toml sideband_settling --corner tt --samples 0`, 1334 s) | value |
|---|---|
| settling to within 0.1 dB, from the SIDEBAND edge | 117.5 ns |
| IF amplitude before the edge (image) | 0.90 mV |
| IF amplitude at the end of the run | 43.97 mV |

The testbench has no row and `signoff run` skips it. The crossing moves no DC level, because INP, INN, YP and YN all sit at the output common mode, so the output settles with the amplifiers' input high-pass and the combiner, not with the 0.6 us time constant of the mixer nodes.
