# Sign of the Q phase in the observe cases

The first run of the sequencer bench with the observe cases counted one failure: "observe Q against I 88.252 deg, expected -88.274 deg". TEST matched the model's own IFIP and IFQP, and both levels were within 0.03% of the model's conversion gain.

The bench had taken the core's Q phase as a lag at the IF. The model forms the Q product with cos(2 theta - core_q_phase_deg), and for the wanted upper sideband the difference product keeps the sign of that offset, so at the IF the Q path leads I by core_q_phase_deg (plus the two amplifiers' phase difference). The expected phase now adds core_q_phase_deg, and the same run reads 88.2519 degrees against 88.2519 expected.
