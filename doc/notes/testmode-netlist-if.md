# Conditional netlists in the testmode bench

An `.if (fixed == 0)` block was tried in the testmode bench to leave the d_cosim instance out of the .ac analyses. Any `.if` in the deck, even `.if (1 == 1)` around plain instances, makes ngspice stop at once with "Undefined parameter [rrdl]" and similar errors from the kit's combined model library. With a conditional present, ngspice evaluates every .param in file order, and the kit defines parameters such as rrdl in its rescap files, which the header includes after the model files that use them. Conditional netlists cannot be used with this kit header, so the .ac analyses run as a deck of their own with no d_cosim instance (see Sequencer restart in the testmode bench).
