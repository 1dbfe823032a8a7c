# IF amplifier at ff, 85 C and 1.7 V

A run of the loop bench at ff with 85 C and 1.7 V, a crossing outside the locked corners, gave 24 dB of differential DC loop gain and 13.2 dB of IF gain. The low threshold of the lvt input pair put its sources only 0.32 V above VCM, while the first-stage outputs sat at the 0.73 V gate voltage of the nfet_01v8 drivers, so the pair had 0.17 V across it and was leaving saturation. The drivers are now nfet_01v8_lvt, which lowers the first-stage outputs. The same crossing now gives 33 dB of loop gain and 14.1 dB of IF gain.
