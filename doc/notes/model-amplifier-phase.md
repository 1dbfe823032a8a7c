# Model amplifier realised at one frequency

The first model applied each amplifier's 16 MHz gain g as re(g) x - im(g) y, where y is x through a first-order all-pass section with its pole at 16 MHz. That is exact at 16 MHz and never amplifies the sum product near 4.9 GHz. The amplifier bench then gave g = 5.14 - 2.64j at tt, a lag of 27 degrees, and at 1 MHz the same realisation gives a gain of 7.77 where the amplifier has about 6.5, so the model's test-mode readings would have been 1.6 dB high.

Each amplifier is now one pole, a / (1 + j f / p), fitted to g at 16 MHz (a = |g|^2 / re(g) = 6.50, p = 16 MHz re(g) / -im(g) = 31 MHz at tt). The all-pass realisation stays in the combiner, whose response is only needed near the IF.
