# Sequencer restart in the testmode bench

The testmode bench first ran the sequencer transient and the eight .ac analyses in one ngspice process, so that every reading came from one mismatch sample. Every analysis after the first printed "This VVP simulation has already run and can not be reused", followed by "mismatched XSPICE/co-simulator input counts: 4/0" for the d_cosim instance, and signoff voided the run. The same happened with alterparam and reset, with alter and no reset, and with the .ac analyses placed before the transient, where the first operating point took the engine and the transient ran with a dead sequencer.

The cause is in Icarus. The ivlng library runs libvvp, whose engine is global to the process and starts only once, while XSPICE initialises every code model again at the start of each analysis.

The bench is now a command bench (benches/testmode.tcl) that writes two decks around one shared circuit (benches/testmode_circuit.spice). The transient deck holds the sequencer and its bridges, and the .ac deck holds fixed logic levels for each state and no d_cosim instance. Both decks take the corner, seed and cell netlists of the run from signoff, so they draw the same mismatch sample. The transient writes its VBIAS, the .ac deck writes VBIAS beside each state's reference, and the post code fails the run when any of them differs by more than 0.1 mV. On 12 samples at tt the largest difference was 10 uV while VBIAS was printed to six digits, and below the print resolution once it was printed to twelve, while VBIAS itself spread over 21 mV between samples.
