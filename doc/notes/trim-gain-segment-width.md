# Gain trim segments of W 0.69

The first gain trim drew its five segments at W 0.69, so the bit-0 segment of 162 kohm was 342 um long. At ss_hot the trim_steps bench read gain steps from 0.027 to 0.045 dB (0.73 to 1.25 of the mean), and every step that turned bit 0 on was about a fifth larger than the steps around it. At tt the pattern was weaker (0.032 to 0.044 dB). The rows were met, but the steps alternated in a way that the conductances alone do not explain, because segment and switch were binary to 0.1%.

The kit's res_high_po carries its poly capacitance to the substrate as two lumps at its ends, about 12.6 fF each for the long segment. While the bit-0 switch is open, its segment hangs from MP with that capacitance at the open end, and at 16 MHz the pair draws an in-phase current of about 5% of the branch's own conductance from MP. The open branch therefore loads the mixer node, and closing it gains less than its conductance. The error grows with R times C squared, so it falls by 16 for every halving of the length and mattered in bit 0 alone.

Every segment is now W 0.35, which quarters the capacitance for the same resistance. The steps read 0.034 to 0.043 dB at tt and 0.032 to 0.042 dB at ss_hot (0.87 to 1.16 of the mean), and what is left is the smooth fall of the step in dB as the conductance rises. Both runs were `signoff sim signoff/sulharmix.toml trim_steps --corner CORNER --samples 0`, schematic. All segments keep one width, so their ratios do not depend on the width bias at the corners.
