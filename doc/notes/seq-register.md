# Sequencer register

The sequencer holds one 20-bit shift register. Bits are shifted in on the rising CLK edge while SEN is high, most significant bit first, and SDO is the register's most significant bit, so the previous word can be read back while a new one is shifted in. The fields update together on the first rising CLK edge with SEN low after SEN was high, and the state counter restarts at state 0 on that edge.

| bits | field | meaning |
|---|---|---|
| 19 | TEST_EN | 0 normal operation, 1 test mode |
| 18:16 | MUX | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 path of the active gate, 7 open |
| 15:12 | DWELL | each state lasts 2^DWELL CLK cycles |
| 11 | OBSERVE | with TEST_EN, every return at VBIAS and the mux on its code |
| 10:6 | GAIN_TRIM | Q path gain, two's complement, 0 is no trim |
| 5:1 | PHASE_TRIM | Q path phase, two's complement, 0 is no trim |
| 0 | SIDEBAND | 0 upper sideband, 1 lower |

In test mode state k (0 to 7) sets ret_on[k] and the other seven ret_off bits. With MUX = 6 the mux follows the active gate: states 0 and 4 select IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN. With TEST_EN clear every return and mux output is low, whatever MUX and OBSERVE hold, so the returns sit at VBIAS and the mux is open. RST_N is asynchronous and clears the shift register and every field, which is normal operation in the upper sideband with both trims at zero.

With TEST_EN and OBSERVE both set the returns stay at VBIAS, so the LO drives the gates through their normal bias, and mux_sel follows MUX. The state counter is held at state 0 there, so MUX = 6 selects IFIP. gain_trim and phase_trim carry their fields as loaded in every mode.

A readback is itself a load, because the 20 clocks that shift the word out end with SEN falling. The tester feeds SDO back to SDI during the readback, so the word that is loaded at the end is the one that was read.

| output | bit k high |
|---|---|
| ret_on[7:0] | return k at VDD |
| ret_off[7:0] | return k at VSS |
| mux_sel[4:0] | 0 IFIP, 1 IFIN, 2 IFQP, 3 IFQN, 4 VBIAS to TEST |
| gain_trim[4:0], phase_trim[4:0] | the fields, most significant bit 4 |
| sideband | lower sideband, to the SIDEBAND pin of the top level |

## The 20-bit register

SIDEBAND was added as the last bit shifted in, so the other fields kept their order and each moved up one place. It is loaded on the same edge as every other field and, like the trims, acts in normal operation and in test mode alike. A word that changes only SIDEBAND leaves the returns and the mux where they were in normal operation and in observe, and in stepping test mode it restarts state 0, as every load does. The register's width is declared once, as the localparam width in the RTL, and the testmode bench reads it from there to set its SEN window and its reading times.

A tester that still shifts 19 bits loads its word one place low. TEST_EN then lands in MUX, the top bit keeps the last bit of the word before (zero after reset), and the IP stays in normal operation with the mux open, so TEST carries no tone. The testmode bench refuses a reading below 1 mV at TEST for that reason, because noise can otherwise agree with the .ac reference. A run of the testmode bench at tt on a copy whose width was forced to 19 read 1.3e-12 V at TEST in state 0 and failed on that floor, while the bench at 20 bits reads about 22 mV in every state (`signoff sim signoff/sulharmix.toml testmode --corner tt --samples 0`, schematic with the core extracted).

With SIDEBAND set the Q path's sign changes ahead of its amplifier, so every Q reading at TEST in test mode and in observe has the opposite sign. The tester takes the sign from the register it loaded.

| check (sequencer bench) | result |
|---|---|
| SIDEBAND after reset and after the asynchronous reset | 0 |
| load and readback with SDO recirculated into SDI, SIDEBAND 1 and 0 | word and fields unchanged |
| reload changing SIDEBAND alone | other fields, returns and mux unchanged |
| model, wanted over image with the LO running (50 MHz LO, 16 MHz IF) | 34.03 dB upper, 33.97 dB lower |
| model, test-mode and observe Q readings with SIDEBAND set | sign reversed, I readings unchanged |

The figures are from `signoff sim signoff/sulharmix.toml sequencer`, which runs in Icarus at no corner.

