# MIM spacing to the IF channel

The first DRC run of the drawn core failed at every shunt capacitor of the upper row, in both decks: capm.11 in Magic (1.34 um from the capacitor to unrelated met3) and capm.2b_a in KLayout (1.2 um from the bottom plate to other met3). The IF channel's lowest met3 track (MQN) ran 1.1 um above the bottom plates. The channel was moved up by 0.6 um, which leaves 1.7 um to the plates and passes both decks.

The rule covers every met3 shape that is not the plate's own net, so the other capacitor rows keep at least 1.4 um as well: the via3 pads under the octature capacitors, the RFN bus below the coupling capacitors and the phase stacks above them.
