# Test mux on-resistance

The first mux had nfet_01v8 pass devices of W 2 in the IF taps. The testmode bench reads the on-resistance from the phase of TEST against the tapped output at 1 MHz, with about 10 pF at TEST, and found 930 ohm at tt and 1430 ohm at ss_hot, where VCM is 0.567 V and the nfet carries the signal with little overdrive left. The IF tap nfets are now W 4, which reads 441 ohm at tt and 652 ohm at ss_hot. The pfet halves stay at W 2 because they hardly conduct near VCM, and the VBIAS tap keeps W 2 because it drives a DC reading into 1 Mohm.
