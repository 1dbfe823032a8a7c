# Corner crossings

The locked corners pair slow transistors with high resistors and capacitors and fast transistors with low ones (tt, ss_cold, ss_hot, ff_cold). The specification's ranges also allow the other pairings, so each block's shortest bench is run at three crossings of process, supply, temperature and passives. They are not part of the locked configuration, because CI runs every configuration in signoff/ and every row would then run at them.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 V | -40 C | low |
| ff_hot_high | ff | 1.7 V | 85 C | high |
| ff_hot_low | ff | 1.7 V | 85 C | low |

## Running them

The crossings are defined in mk/crossings_corners.toml. mk/crossings.toml includes it beside signoff/sulharmix.toml for the combiner, loop, idle and chain benches, and mk/crossings_core.toml includes it beside signoff/sulharmix_core.toml for the core bench, so the core's own row judges it. `make crossings` (mk/crossings.mk) runs each bench with `signoff sim CONFIG BENCH --corner ss_cold_low,ff_hot_high,ff_hot_low --samples 0 --schematic -j 3` under nice -n 10, with the core last, and prints one table with meas/crossings.tcl. Each bench's output goes to build/crossings/BENCH.log and its runs to build/crossings/BENCH/. `--schematic` keeps every run on the schematic once the core has a layout.

Because `--corner` replaces the corners of every row, signoff also judges function_tt and power at the crossings, although the specification bounds them at tt only. `--samples 0` leaves out the mismatch rows (offset, irr_mismatch, test_agreement).

## Results

All figures below are from one run of `make crossings` on the schematic netlists (the core without wire loads, the undrawn cells with their estimated ones) at commit 78a9986, the design with the Miller nulling resistor at 2.4 kohm, the trim cells and the modes. No figure is from an extracted layout or from the model. The loop margins are the lower of the loop bench's two source states, driven and with no mixer switch conducting.

| bench | figure | ss_cold_low | ff_hot_high | ff_hot_low |
|---|---|---|---|---|
| combiner | wanted_db | -2.772 | -2.947 | -2.898 |
| combiner | rejection_db | 37.59 | 43.04 | 48.14 |
| loop | dm_margin_deg | 58.2 | 68.7 | 53.0 |
| loop | cm_margin_deg | 83.2 | 76.4 | 64.7 |
| loop | dm_unity_mhz | 50.1 | 28.4 | 33.1 |
| loop | cm_unity_mhz | 60.6 | 22.9 | 32.1 |
| loop | if_gain_db | 14.57 | 13.34 | 13.95 |
| loop | tail_margin_mv | 379 | 763 | 758 |
| idle | lo_leakage_db | 122.3 | 125.7 | 133.8 |
| idle | startup_mv | 6.83 | 9.05 | 6.02 |
| idle | power_mw | 3.85 | 3.88 | 3.96 |
| chain | irr_db | 35.21 | 32.61 | 37.82 |
| chain | gain_db | 6.22 | 4.72 | 4.82 |
| chain | mismatch_db | 0.046 | 0.013 | 0.061 |
| chain | phase_error_deg | -1.41 | -2.38 | -1.46 |
| core | irr_db | 37.68 | 32.91 | 38.03 |
| core | phase_spread_deg | 1.24 | 1.67 | 0.84 |
| core | gate_amplitude_v | 0.398 | 0.407 | 0.405 |

Every block works at every crossing, and every row that ran is met. The lowest differential loop margin of all corners falls at ff_hot_low (53.0 degrees with no mixer switch conducting, 90.5 degrees with the source driven, and 58.2 and 92.1 degrees at ss_cold_low). The lowest gain falls at ff_hot_high (4.72 dB), where the amplifiers' closed-loop gain is lowest. The idle offset reads zero at every crossing, because a run without mismatch is symmetric, and the offset row is a mismatch row at tt.

The earlier designs were run at the crossings and met every row there too: commit 18900e8, the quieter amplifiers before the trim cells, with a lowest common-mode margin of 49.1 degrees and a lowest gain of 5.48 dB at ff_hot_low, and commit 49308f3, before the quieter amplifiers, with 54.3 degrees and 7.17 dB there.

## Notes on the runs

In three of the fifteen runs of commit 78a9986 (the loop, chain and core runs at ss_cold_low), ngspice reports "Dynamic gmin stepping failed" on an operating point and then completes it by true gmin stepping. No operating point fell back to a transient one.

The combiner deck has no supply, and signoff refuses it over corners of different supplies. The crossings share 1.7 V, so one call serves.
