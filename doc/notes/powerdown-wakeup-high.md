# Wake-up from the outputs held high

The powerdown bench starts its second wake-up from the amplifier outputs held at VDD by initial conditions, with Rf, CMS, the input capacitors and the mixer nodes high with them, and EN rising at time zero. The row holds that wake-up to 5 us at every corner.

In the CI run of commit 9b035f9 it read 3.85 us at tt, 5.17 us at ss_cold, 5.44 us at ss_hot and 2.52 us at ff_cold (schematic), so it misses at both slow corners. The wake-up from power-down, which starts from the outputs at VSS, read 1.85 to 2.08 us, and the supply current with EN low 0.005 to 0.023 uA, both met.

The same bench read 2.37, 3.38, 1.19 and 2.51 us on the power-down branch alone, before the sideband switches, the phase-trim hold switches and the divider switch at L 0.35 were merged. The slowest path from the high state is each input capacitor's charge leaving through the 20 kohm bias resistor and Rf, about 0.6 us a time constant, and from about 1.2 V above its running level the node needs about 5.5 time constants to come within 5 mV. Which of the merged changes added the time was not found in this change: the sideband switches add their junctions at the amplifier inputs, the hold switches join each phase-trim node to CMS, and the longer divider switch charges VCM's node through a larger gate and junction.

The row stays in signoff/pending with these figures. A shorter time constant at the input capacitors during wake-up is the lever to try next, and the merged changes must be taken out one at a time to find the one that added the time.
