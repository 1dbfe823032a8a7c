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

All figures below are from one run of `make crossings` on the schematic netlists (the core without wire loads, the undrawn cells with their estimated ones) at commit 18900e8, the design with the quieter amplifiers and the DC-decoupled Rin. No figure is from an extracted layout or from the model.

| bench | figure | ss_cold_low | ff_hot_high | ff_hot_low |
|---|---|---|---|---|
| combiner | wanted_db | -2.757 | -2.937 | -2.899 |
| combiner | rejection_db | 37.06 | 42.90 | 49.72 |
| loop | dm_margin_deg | 71.1 | 77.4 | 75.4 |
| loop | cm_margin_deg | 58.8 | 57.6 | 49.1 |
| loop | dm_unity_mhz | 47.7 | 27.3 | 33.1 |
| loop | cm_unity_mhz | 53.5 | 21.7 | 31.2 |
| loop | if_gain_db | 15.28 | 14.72 | 14.83 |
| loop | tail_margin_mv | 378 | 762 | 757 |
| idle | lo_leakage_db | 122.3 | 125.8 | 133.8 |
| idle | startup_mv | 5.63 | 9.68 | 7.05 |
| idle | power_mw | 3.86 | 3.89 | 3.96 |
| chain | irr_db | 34.96 | 32.69 | 37.91 |
| chain | gain_db | 6.75 | 5.98 | 5.48 |
| chain | mismatch_db | 0.046 | 0.012 | 0.062 |
| chain | phase_error_deg | -1.40 | -2.41 | -1.46 |
| core | irr_db | 37.67 | 32.84 | 38.03 |
| core | phase_spread_deg | 1.24 | 1.67 | 0.84 |
| core | gate_amplitude_v | 0.398 | 0.407 | 0.400 |

Every block works at every crossing, and every row that ran is met. The lowest common-mode loop margin of all corners falls at ff_hot_low (49.1 degrees, against 58.9 at ff_cold in the CI run), which is above the 45 degrees of the specification and just below the plan's 50. The lowest gain also falls there (5.48 dB, against 6.12 dB at ss_hot in the CI run). The idle offset reads zero at every crossing, because a run without mismatch is symmetric, and the offset row is a mismatch row at tt.

The design before the quieter amplifiers was run at the crossings at commit 49308f3 and met every row there too, with a lowest common-mode margin of 54.3 degrees and a lowest gain of 7.17 dB, both at ff_hot_low.

## Notes on the runs

In two of the fifteen runs of commit 18900e8, ngspice reports "Dynamic gmin stepping failed" on an operating point and then completes it by true gmin stepping. No operating point fell back to a transient one.

The combiner deck has no supply, and signoff refuses it over corners of different supplies. The crossings share 1.7 V, so one call serves.
