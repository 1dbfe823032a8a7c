# Return selector VBIAS pass

In normal operation each return reaches VBIAS through a transmission gate, which sits in series with the 19 kohm bias resistor of its gate. The testmode bench measures that gate with an AC current into return 0 while every return is at VBIAS. The first selector had a pfet of W 4 and an nfet of W 2 and read 2.8 kohm at tt and 3.5 kohm at ss_cold, 15 to 19% of the bias resistor. VBIAS lay at 1.14 V at tt and 1.22 V at ss_cold in those runs, so the nfet has almost no overdrive left and the pfet carries the current. The pfet is now W 16 in two fingers, which reads 700 ohm at tt and 880 ohm at ss_cold.
