# Noise figure estimate

The noise bench estimates the DSB noise figure from .noise at sixteen static LO states. Each gate is held at VBIAS plus its LO value, taken from an .ac run of the octature network at 1.22 GHz, and the IF response at 16 MHz is Fourier-analysed at twice the LO to give the wanted and image conversion. The balun is replaced by its passband impedance of 100 ohm differential, which the static states see at every frequency.

The first run at tt on the schematic gave 26.2 dB against the stretch limit of 15 dB, with 54.7 nV/rtHz at IFP and IFN and a conversion of 6.4 dB from the source voltage. A run with noiseless stand-ins for the amplifiers (scratch only) gave 31 nV/rtHz and 21 dB, so the resistive interface alone costs about 21 dB and the amplifier input pair adds the rest. The mixer passes the signal at about -7 dB, while the 2 kohm Rin in each IF line adds its thermal noise behind it at full IF gain. Rin cannot be lowered much, because it must stay at least four times the mixer's source resistance to keep the DC noise gain of the amplifier offset near six. The row stays printed as unmet. Closing it needs a lower-impedance mixer (wider switches with more LO swing) or a current-mode IF interface, which changes the plan and needs its own review.

The estimate leaves out the noise that the switches fold from the LO harmonics, the gate noise of the bias resistors (the gates are forced by ideal sources in the static states), and the noise of the 10 kohm IF load and the tester load, which belong to the next stage.
