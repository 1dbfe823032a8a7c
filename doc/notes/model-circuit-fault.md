# Choice of the model's circuit fault

The planted fault for irr_model was first drawn in the core. Resistor R21 of the second quadrature stage was drawn at the first stage's length (2.30 um instead of 5.82 um) in layout/sulharmix_core.tcl. With the core extracted at tt, the chain still read 33.76 dB against 33.83 dB without the fault, and the model read 35.20 dB, so irr_model passed. The core gains fell by 2% and the I/Q phase error moved by 0.3 degrees. This is the cancellation that the octature plan relies on. The quadrature stages' error reaches every gate pair alike, and the double-balanced sum removes most of it.

The fault is placed in the combiner instead, where the model reads it through the combiner's own bench. One arm of the first stage with the second stage's length (R10 at 4.99 um instead of 1.91 um) lowers the combiner's rejection of the unwanted sequence from 38.8 dB to 21.4 dB at tt (combiner bench, schematic). The opposite slip, a second-stage resistor at the first stage's length (R21 or R20 at 1.91 um), raised that rejection to 42 to 45 dB, so it could not serve as a fault.
