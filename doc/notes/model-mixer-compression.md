# Model IIP3 and the mixer's compression

The first model compressed only in the IF amplifiers, with each amplifier's output level at 1 dB compression (0.764 V differential at tt) taken from its level sweep. Its in-band IIP3 read +2.3 dBm at tt. The transistor two-tone run of the chain (`make twotone`, benches/twotone.sp, -20 dBm available in each tone at 15 and 17 MHz above twice the LO, tt, extracted core) read IM3 of -33.7 dBc at IFP/IFN, -33.7 dBc at IFIP/IFIN and -34.3 dBc already at MIP/MIN, which is an IIP3 of -3.1 dBm. The third-order products therefore come from the pumped switches of the core, and the amplifiers add almost nothing at that level. The model read -44.6 dBc, 11 dB too clean.

The core's gain at tt falls by 0.17 dB at -20 dBm, 0.45 dB at -15 dBm and 1.19 dB at -10 dBm against -30 dBm (the core bench with its source raised, extracted core). The drop at -20 dBm matches the two-tone IM3 as a cubic would (3/4 a3/a1 A^2 in both cases).

The model bench now runs the core bench a second time at -15 dBm, and the model compresses each mixer output with a tanh that loses the same gain at that level (core_i_op1db_v and core_q_op1db_v, 0.077 V at tt). A switch held fully on in test mode is not compressed. The model then reads -33.2 dBc and an IIP3 of -3.4 dBm at tt, against -33.7 dBc and -3.1 dBm on the transistors. The second core run adds about 35 s to each corner of the model bench.
