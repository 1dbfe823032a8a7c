# Sequencer in d_cosim

The first cosimulation run loaded nothing and every sequencer output stayed low. Two causes were found. An adc_bridge with separate in_low and in_high thresholds passes the band between them as an unknown level, so each clock edge reached Icarus as two rising edges (0 to x, then x to 1) and the shift register moved twice a cycle. A reset held low from time zero gives no event at the Verilog inputs, so the asynchronous reset never fired and every flop stayed x. The input bridges now use one threshold at half the supply, and the testmode transient starts RST_N high and pulses it low before the first clock edge. Note also that Icarus passes vector ports most significant bit first, so the instance line lists ret_on[7] before ret_on[0].
