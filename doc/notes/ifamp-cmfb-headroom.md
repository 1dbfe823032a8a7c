# IF amplifier common-mode loop and CMFB headroom

The common-mode loop first had 25 to 53 degrees of margin. Its unity-gain frequency lay within a factor of three of two poles near 150 MHz, one at CMB (the CMFB diode and the load gates) and one at CMS (the sense resistors and the sense-pair gates). Larger loads, wanted for offset, moved the CMB pole down and left 36 to 43 degrees.

The loop gain of the CMFB is set by the load current over the effective overdrive of the sense pair, so it was reduced by degenerating a wide sense pair (pfet_01v8_lvt W 72, L 1, 3.3 kohm in each source). The CMB diode carries the same current as each load to keep CMB fast, and the sense resistors were cut to 5 kohm to move the CMS pole up. The common-mode margin is now 58 to 66 degrees over the four corners.

The first degenerated version used a narrow sense pair (W 18, L 2). Its gate-source voltage and the degeneration drop put CTAIL within 0.1 V of VDD at ss_cold, the CMFB tail left saturation, and the output common mode fell 76 mV below VCM. The wide pair runs near weak inversion, and the bias diode was doubled in width (W 16) with every pfet source scaled to match, which lowers each source's saturation voltage to about 0.11 V at ss_cold. The output common mode now sits within 4 mV of VCM at every corner.
