# Combiner resistor width

The combiner's own rejection of the unwanted sequence at 16 MHz is 38.8 dB at nominal, set by its poles, and the trim removes it through its fixed combiner offset. What the trim cannot remove is the part that mismatch adds, because the test-mode readings tap the amplifier outputs ahead of the combiner. That part is judged on 12 mismatch samples at tt: each sample's unwanted-sequence response less the nominal one must lie at least 46 dB below the sample's wanted response.

The combiner bench drives one combiner with the wanted sequence and then, by alter in the same run, with the unwanted sequence, so both responses come from the same sample, and prints both as complex values. `make combiner-residue` runs it without mismatch and on 12 samples, and meas/combiner_residue.tcl gives each sample's residue (doc/records/combiner_residue.txt).

With the resistors at W 1 (stage 1 L 4.99, stage 2 L 11.14, dummy L 29.6) the worst sample read 45.98 dB, just short of 46 dB. The resistors were widened to W 2.85, one of the kit's drawn res_high_po widths, with the lengths set for the same resistance at tt (16.35, 33.89 and 86.53 um, from the kit model's 317 ohm/sq body and 143 ohm ends at that width). The worst sample then read 55.64 dB. The nominal wanted response moved from -2.888 to -2.901 dB and the nominal rejection from 38.84 to 38.88 dB. The planted combiner fault, R10 at the second stage's length, was moved to the new lengths.
