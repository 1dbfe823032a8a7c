# Sequencer register

The sequencer holds one 19-bit shift register. Bits are shifted in on the rising CLK edge while SEN is high, most significant bit first, and SDO is the register's most significant bit, so the previous word can be read back while a new one is shifted in. The fields update together on the first rising CLK edge with SEN low after SEN was high, and the state counter restarts at state 0 on that edge.

| bits | field | meaning |
|---|---|---|
| 18 | TEST_EN | 0 normal operation, 1 test mode |
| 17:15 | MUX | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 path of the active gate, 7 open |
| 14:11 | DWELL | each state lasts 2^DWELL CLK cycles |
| 10 | OBSERVE | with TEST_EN, every return at VBIAS and the mux on its code |
| 9:5 | GAIN_TRIM | Q path gain, two's complement, 0 is no trim |
| 4:0 | PHASE_TRIM | Q path phase, two's complement, 0 is no trim |

In test mode state k (0 to 7) sets ret_on[k] and the other seven ret_off bits. With MUX = 6 the mux follows the active gate: states 0 and 4 select IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN. With TEST_EN clear every return and mux output is low, whatever MUX and OBSERVE hold, so the returns sit at VBIAS and the mux is open. RST_N is asynchronous and clears the shift register and every field, which is normal operation with both trims at zero.

With TEST_EN and OBSERVE both set the returns stay at VBIAS, so the LO drives the gates through their normal bias, and mux_sel follows MUX. The state counter is held at state 0 there, so MUX = 6 selects IFIP. gain_trim and phase_trim carry their fields as loaded in every mode.

A readback is itself a load, because the 19 clocks that shift the word out end with SEN falling. The tester feeds SDO back to SDI during the readback, so the word that is loaded at the end is the one that was read.

| output | bit k high |
|---|---|
| ret_on[7:0] | return k at VDD |
| ret_off[7:0] | return k at VSS |
| mux_sel[4:0] | 0 IFIP, 1 IFIN, 2 IFQP, 3 IFQN, 4 VBIAS to TEST |
| gain_trim[4:0], phase_trim[4:0] | the fields, most significant bit 4 |
