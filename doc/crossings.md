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

All figures below are from the schematic netlists (the core without wire loads, the undrawn cells with their estimated ones) at commit 49308f3, with benches/core.sp at blob a875c3f9 (the core loaded by the IF amplifiers, the combiner and the bias block). The crossing columns are from one run of `make -f mk/crossings.mk crossings`, which took 175 s of wall time and 8.5 CPU-minutes for the 15 runs. The locked-corner columns come from `signoff sim signoff/sulharmix.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic` on the same commit (signoff/sulharmix_core.toml for the core, and the combiner one supply at a time, as explained below). No figure is from an extracted layout or from the model. The core was run again at the crossings on commit 18d7d32, where benches/core.sp (blob 87dd9b35) includes the load's schematics itself and the core configuration lists the core alone, with `make -f mk/crossings.mk crossings CROSSINGS_BENCHES=core CROSSINGS_OUT=build/crossings-head`, and gave the same figures to every printed digit.

| bench | figure | limit | tt | ss_cold | ss_hot | ff_cold | ss_cold_low | ff_hot_high | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|
| core | irr_db | at least 25 dB | 35.18 | 32.82 | 33.01 | 37.56 | 37.57 | 33.01 | 37.92 |
| core | mismatch_db | | 0.028 | 0.026 | 0.034 | 0.025 | 0.023 | 0.035 | 0.025 |
| core | phase_error_deg | | -1.99 | -2.61 | -2.55 | -1.51 | -1.51 | -2.55 | -1.45 |
| core | phase_spread_deg | | 1.33 | 1.26 | 1.64 | 1.20 | 1.24 | 1.67 | 0.84 |
| loop | dm_margin_deg | at least 45 degrees | 61.2 | 62.5 | 62.0 | 60.2 | 61.1 | 63.1 | 61.8 |
| loop | cm_margin_deg | at least 45 degrees | 60.4 | 66.4 | 62.8 | 58.0 | 58.1 | 61.6 | 54.3 |
| loop | dm_unity_mhz | | 34.0 | 36.7 | 27.9 | 44.4 | 43.9 | 27.1 | 32.5 |
| loop | cm_unity_mhz | | 36.7 | 35.9 | 29.0 | 48.1 | 49.2 | 24.9 | 34.0 |
| loop | if_gain_db | | 14.18 | 14.12 | 14.21 | 14.10 | 14.08 | 14.06 | 14.06 |
| loop | tail_margin_mv | | 576 | 331 | 511 | 625 | 327 | 678 | 677 |
| combiner | wanted_db | | -0.85 | -0.81 | -0.84 | -0.79 | -0.76 | -0.86 | -0.84 |
| combiner | rejection_db | | 38.8 | 57.2 | 49.3 | 40.1 | 37.7 | 44.3 | 50.0 |
| idle | lo_leakage_db | at least 25 dB | 121.6 | 136.5 | 125.5 | 123.1 | 122.3 | 125.2 | 133.9 |
| idle | startup_mv | at most 50 mV | 3.64 | 1.38 | 2.49 | 3.62 | 1.23 | 3.49 | 4.27 |
| idle | power_mw | at most 5 mW at tt | 4.30 | 3.92 | 4.00 | 4.62 | 4.00 | 4.02 | 4.09 |
| chain | irr_db | at least 25 dB | 33.22 | 32.71 | 33.00 | 36.14 | 35.14 | 32.86 | 37.92 |
| chain | gain_db | at least 0 dB | 7.67 | 7.93 | 7.52 | 7.84 | 7.41 | 7.71 | 7.17 |
| chain | mismatch_db | | 0.029 | 0.012 | 0.003 | 0.039 | 0.039 | 0.003 | 0.051 |
| chain | phase_error_deg | | -2.00 | -2.60 | -2.53 | -1.42 | -1.39 | -2.51 | -1.39 |

Every block works at every crossing, and every row that ran is met. No run failed and no measure failed. Several of the lowest figures over the seven corners fall at a crossing: the common-mode loop margin (54.3 degrees at ff_hot_low, against 58.0 at ff_cold), the conversion gain (7.17 dB at ff_hot_low, against 7.52 at ss_hot), the tail source margin (327 mV at ss_cold_low, against 331 at ss_cold), the loop unity-gain frequencies (27.1 and 24.9 MHz at ff_hot_high, against 27.9 and 29.0 at ss_hot) and the combiner's rejection of the unwanted sequence (37.7 dB at ss_cold_low, against 38.8 at tt). The image rejection of the chain and of the core stays within the range of the locked corners.

The I/Q phase error follows the passives rather than the transistors. With resistors and capacitors high it reads about -2.5 degrees at either process and temperature, with them low about -1.4 degrees, and the IRR of the core and of the chain follows it (33 dB against 37 to 38 dB).

The idle offset_mv figure reads below 0.002 mV at every corner and crossing, because a run without mismatch is symmetric. The offset row is a mismatch row at tt, and the crossings say nothing about it.

## Notes on the runs

In the loop, core and chain decks, ngspice reports "Dynamic gmin stepping failed" on some operating points and then completes them by true gmin stepping. The same happens at the locked corners (the loop at each of its six analyses, the core and the chain once), so it is not caused by the crossings. No operating point fell back to a transient one.

The combiner deck has no supply, and signoff refuses it over corners of different supplies. The crossings share 1.7 V, so one call serves. The locked corners were run as tt, ss_cold with ss_hot, and ff_cold.

The chain figures at the locked corners on commit 49308f3 read 0.28 to 0.44 dB lower in IRR than the Results section of the project description (33.22 against 33.50 dB at tt, 32.71 against 33.15 at ss_cold), with the gain within 0.04 dB. The table above uses the rerun, so that every column comes from one commit.
