# Sequencer register

The sequencer holds one 8-bit shift register. Bits are shifted in on the rising CLK edge while SEN is high, most significant bit first, and SDO is the register's most significant bit, so the previous word can be read back while a new one is shifted in. The fields update together on the first rising CLK edge with SEN low after SEN was high, and the state counter restarts at state 0 on that edge.

| bits | field | meaning |
|---|---|---|
| 7 | TEST_EN | 0 normal operation, 1 test mode |
| 6:4 | MUX | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 path of the active gate, 7 open |
| 3:0 | DWELL | each state lasts 2^DWELL CLK cycles |

In test mode state k (0 to 7) sets ret_on[k] and the other seven ret_off bits. With MUX = 6 the mux follows the active gate: states 0 and 4 select IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN. With TEST_EN clear every output is low, whatever MUX holds, so the returns sit at VBIAS and the mux is open. RST_N is asynchronous and clears the shift register and every field, which is normal operation.

| output | bit k high |
|---|---|
| ret_on[7:0] | return k at VDD |
| ret_off[7:0] | return k at VSS |
| mux_sel[4:0] | 0 IFIP, 1 IFIN, 2 IFQP, 3 IFQN, 4 VBIAS to TEST |
