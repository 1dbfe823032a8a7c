# Sequencer leakage

The sequencer draws only leakage once its clock stops, and no transient of the IP includes it, so its share of the power-down current is taken from the stock flow. The flow bench reads the report_power table that the flow writes at the end of 6_finish.rpt for each of its two corners, and takes the matching finish__power__leakage__total from 6_report.json for the full precision. The figures are at the Liberty corners' own supplies and temperatures, not at the IP's.

| flow corner | Liberty | leakage |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 2.407 µW |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 0.169 µW |

The slow corner leaks most because it is the hot one. Both are from `signoff sim signoff/sulharmix.toml flow` on the 20-bit register (397 cells), which also read 0 violations, 11.659 ns of setup slack and 0.107 ns of hold slack. The flow's corners are those that close timing, so the hot fast case, where leakage is largest (the power-down row's ff 85 °C crossing), has no flow figure. The kit's sky130_fd_sc_hd__ff_100C_1v95 Liberty covers it and was not run.
