# sulharmix datasheet

sulharmix is a sub-harmonic Hartley image-reject downconverter for the 16 MHz low-IF receiver of a 2.4 GHz radio, in SKY130 (sky130A). The LO runs at 1.22 GHz, half the RF, so the switches of its two double-balanced resistive mixers commutate at 2.44 GHz while LO leakage at the RF port is not converted to DC. The wanted channel is the upper sideband at 2.456 GHz and the image is the lower sideband at 2.424 GHz, or, with the register's SIDEBAND bit set, the other way round. The pin EN powers the IP down.

An octature network turns the differential LO into eight phases 45 degrees apart. Each phase drives one switch gate through a coupling capacitor, and each gate is biased from its own return node. The I mixer takes the phases 0, 90, 180 and 270 degrees and the Q mixer takes the odd ones, so the two mixers are in quadrature at 2.44 GHz. Fully differential IF amplifiers with resistive feedback and common-mode feedback follow the mixers through DC-blocked input resistors, and a two-stage RC polyphase combiner passes the upper sideband to IFP and IFN and rejects the image. A serially loaded sequencer steps the gates through the eight octature states in test mode, and a transmission-gate mux brings an amplifier output or the switch bias to the TEST pin.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> IFIP..IFQN -> combiner -> IFP,IFN
                                         bias resistors <- RET0..RET7 <- return selectors <- sequencer <- CLK, RST_N, SEN, SDI (SDO)
IREF -> bias: VBIAS (replica), VCM, amplifier bias            test mux (IFIP, IFIN, IFQP, IFQN, VBIAS) -> TEST
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| LOP, LON | input | LO, 1.22 GHz, +10 dBm available from a 100 ohm differential source |
| RFP, RFN | input | RF from the balun's differential output, AC-coupled outside the core |
| IFP, IFN | output | IF, 16 MHz, into 10 kohm and 1 pF differential |
| IREF | input | 20 uA reference current, sunk by the IP |
| EN | input | high runs the IP, low powers it down |
| TEST | analog output | test mux output, loaded by 10 pF and 1 Mohm |
| CLK | input | sequencer clock, at most 50 MHz, free to stop in normal operation |
| RST_N | input | asynchronous reset, low active, which selects normal operation |
| SEN, SDI | input | serial enable and data |
| SDO | output | serial readback |

The transistor netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7, MUX_SEL0..4, GAIN_TRIM0..4, PHASE_TRIM0..4 and SIDEBAND take the sequencer's outputs (rtl/sulharmix_seq.sv), which the testmode bench runs in ngspice's d_cosim, and are low in normal operation after reset. The other benches tie them low, but for the lower-sideband benches, which set SIDEBAND, and they tie EN high, but for the power-down bench. The real-number model rtl/sulharmix_model.sv has the pins of the table.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss and ff, with resistors and capacitors at either extreme |
| LO | 1.22 GHz, +10 dBm available from 100 ohm differential (1.41 V peak open circuit a side) |
| RF | 2.456 GHz wanted, 2.424 GHz image, through a 50 to 100 ohm balun with a DC-blocked output |
| IF load | 10 kohm and 1 pF differential |
| TEST load | 10 pF and 1 Mohm to VSS |
| IREF | 20 uA |

## Register and test mode

The register is 20 bits. Bits are shifted in on the rising CLK edge while SEN is high, TEST_EN first and SIDEBAND last, and SDO is the bit shifted out. All fields update together on the first rising CLK edge with SEN low after SEN was high. That edge clears the dwell counter and starts state 0, so a tester knows the state from the number of clock edges after the load. RST_N clears the register and every field, which is normal operation in the upper sideband with both trims at zero.

| field | bits | meaning |
|---|---|---|
| TEST_EN | 19 | 0 normal operation, 1 test mode |
| MUX | 18:16 | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 the path of the active gate, 7 open |
| DWELL | 15:12 | CLK cycles in each state, as a power of two |
| OBSERVE | 11 | with TEST_EN, the gates on the LO at their normal bias and the mux held on its code |
| GAIN_TRIM | 10:6 | Q path gain, signed steps from -16 to +15 about mid-scale |
| PHASE_TRIM | 5:1 | Q path phase at 16 MHz, signed steps from -16 to +15 about mid-scale |
| SIDEBAND | 0 | 0 upper sideband (2.456 GHz wanted), 1 lower sideband (2.424 GHz wanted) |

The trims are two's complement, so zero, the reset value, is no trim. They reach the analog side as loaded (outputs gain_trim and phase_trim, pins GAIN_TRIM0..4 and PHASE_TRIM0..4) and act in normal operation and in test mode alike.

Because SDO is the last bit of the shift register, a 20-bit shift reads out the word that the register held, and the load edge at its end takes whatever was shifted in. A tester that reads back feeds SDO to SDI, which leaves the register and every field as they were. The load still restarts state 0, as every load does.

In test mode the LO is off. State k holds return k at VDD, so gate k is fully on, and the other seven returns at VSS. Gates 0 and 4 connect RF straight to the I amplifier and gates 2 and 6 crossed, and gates 1, 5 and 3, 7 do the same for the Q amplifier. With MUX = 6 the mux follows the active gate (states 0 and 4 IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN), so every state reads the same polarity at TEST. A 1 MHz tone at RFP and RFN then gives the gain of each switch and its IF path, and the ratio of the mean Q reading to the mean I reading is the I/Q amplitude mismatch. The 1 MHz tone lies below the amplifiers' input high-pass corner near 4 MHz, so it reaches the amplifier outputs about 12 dB below the in-band gain, which leaves the I/Q ratio as it is. The mux conducts only while TEST_EN is set, so clearing TEST_EN alone returns the IF nodes to their normal load. The reset state is normal operation, with every return at VBIAS and the mux open.

With TEST_EN and OBSERVE set, every return stays at VBIAS, so the LO drives the gates as in normal operation, and the mux stays on the path that MUX names. The tester applies its RF tone and reads TEST coherently with it at each amplifier output in turn. The state counter is held at state 0 in this mode, so MUX = 6 selects IFIP. OBSERVE without TEST_EN has no effect.

| output | pins | bit k high |
|---|---|---|
| ret_on[7:0] | RET_ON0..7 | return k at VDD |
| ret_off[7:0] | RET_OFF0..7 | return k at VSS |
| mux_sel[4:0] | MUX_SEL0..4 | bit 0 IFIP, 1 IFIN, 2 IFQP, 3 IFQN, 4 VBIAS to TEST |
| gain_trim[4:0], phase_trim[4:0] | GAIN_TRIM0..4, PHASE_TRIM0..4 | the fields as loaded |
| sideband | SIDEBAND | lower sideband |

## Power-down

With EN low every static current of the analog cells stops. A series switch opens the IREF input and the mirror gates are held at VSS, so the chip's reference draws nothing through the IP. The amplifiers' bias lines are lifted to VDD, which turns off their tails, CMFB tails and output stages. The VCM divider is opened at its top and VCM held at VSS, and VBIAS is held at VSS, so every mixer switch stays off under the LO swing and the RF port is isolated. Each amplifier's outputs are pulled to VSS, and through Rf, the common-mode sense resistors and the 20 kohm bias resistors the amplifier inputs, input capacitors and mixer nodes follow, so the IF network sits at a level set by design. The RF port's coupling capacitors are not held by it. They keep their running level for microseconds and discharge over a long power-down. The register keeps its contents, and the sequencer draws only leakage once its clock stops. doc/notes/powerdown.md gives each switch with its size.

| figure (powerdown bench, CI run, schematic) | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| supply current with EN low, every current from VDD (uA) | 0.011 | 0.005 | 0.023 | 0.005 | at most 1 |
| wake-up from a 5 us power-down (us) | 1.85 | 2.03 | 2.07 | 1.62 | at most 5 |
| wake-up from the amplifier outputs held high (us) | 3.83 | 5.16 | 5.42 | 2.52 | at most 5 |
| VBIAS, VCM and output common mode settled, from a 5 us power-down (us) | 0.59, 0.51, 0.47 | 0.71, 0.62, 0.57 | 0.68, 0.58, 0.53 | 0.51, 0.44, 0.41 | |

The wake-up from the outputs held high misses its 5 us at both slow corners and stands in signoff/pending (doc/notes/powerdown-wakeup-high.md). The figures above do not cover a wake-up after a long power-down, such as between packets.

The wake-up time runs from EN rising until VBIAS, VCM, both amplifiers' output common modes and the four mixer nodes lie within 5 mV of their final values, with the LO off. It counts only if the final values show the IP running, VCM within 2% of a third of VDD and each output common mode within 20 mV of VCM. The wake-up figures are measured with EN rising 5 us after it fell, while the RF port's coupling capacitors (20 pF a side in the benches) still hold their running level. After a longer power-down the mixer nodes must recharge them through the switches, and the wake-up takes longer. The slowest path is each mixer node returning through 20 kohm against its 30 pF input capacitor and, after a long power-down, against those coupling capacitors. With the LO on at tt the conversion gain stands about 0.3 dB below its final value at the 1.9 us wake-up time, and after EN is pulsed low for 200 ns at ss_cold both output common modes are back within 20 mV of VCM 0.31 us after EN rises (doc/records/powerdown.txt, schematic cells with the core extracted).

The sequencer's leakage is not in any transient of the IP. The stock flow's power report gives 2.41 uW at its slow corner (sky130_fd_sc_hd ss, 100 C, 1.60 V), which is 1.5 uA, and 0.17 uW at its fast corner (ff, -40 C, 1.95 V), on the 20-bit register (`signoff sim signoff/sulharmix.toml flow`, doc/notes/seq-leakage.md). A powered-down IP with its sequencer therefore draws up to about 1.6 uA from VDD in the hot slow case. At the crossing ff, 85 C, 1.7 V the analog cells alone draw 0.62 uA, most of it leakage of the test mux drivers and the return selectors, which are not switched (doc/records/powerdown.txt).

## Sideband select

SIDEBAND changes the sign of the Q path in its feedback cell, behind the input capacitors at the amplifier's virtual ground, where two pairs of nfet switches cross the two input branches. The Hartley combiner then passes the lower sideband, 2.424 GHz, and rejects 2.456 GHz. The I path's feedback cell carries the same switches held straight, so both paths see the same resistance and capacitance. Each switch is 21 ohm at ss_hot, 1.8% of Rin. The LO path is not touched, so an I/Q phase error of the LO path reads with opposite signs in the two sidebands, and the trim keeps its codes for each (below).

| figure (chain_lsb bench, CI run, extracted core) | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| IRR at IFP/IFN, 2.424 GHz wanted against 2.456 GHz (dB) | 34.31 | 34.30 | 34.30 | 36.10 | at least 25 |
| conversion gain (dB) | 5.96 | 6.64 | 4.92 | 6.83 | at least 0 |
| I/Q phase error at the amplifier outputs (degrees) | +1.74 | +2.36 | +2.35 | +1.37 | |

After SIDEBAND rises, the IF output's amplitude at the wanted tone is within 0.1 dB of its final value 117.5 ns after the edge, measured in windows of one IF cycle (`signoff sim signoff/sulharmix.toml sideband_settling --corner tt --samples 0`, extracted core, doc/notes/sideband-select.md). In test mode and in the observe state with SIDEBAND set, every Q reading at TEST changes sign.

## I/Q trim

The trim corrects the I/Q error of the whole path up to the combiner on the Q path alone. Both IF feedback cells (sulharmix_iffb) carry the same trim network, and the I cell's trim pins are tied to VSS, so it holds the half-scale setting and both paths load alike. An inverter on each sign bit turns the two's-complement code into offset binary, so code 0 switches on the half-scale element.

The gain trim is five binary branches in parallel with each Rin, each a poly segment of W 0.35 (162, 80.8, 40.4, 20.2 and 10.1 kohm) in series with an nfet switch of about 1% of its resistance. The main Rin is 1.11 kohm, which gives 1 kohm with the half-scale branch on. The phase trim is five binary groups of 7.6 fF MIM units across each Rf, from the amplifier output to a switch node that an nfet joins to the amplifier input. The half-scale group of 122 fF delays both paths by about 4.8 degrees at 16 MHz. A positive gain code raises the Q gain and a positive phase code delays Q.

| figure (trim_steps bench, CI run) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain step, mean (dB) | 0.0355 | 0.0363 | 0.0337 | 0.0362 |
| gain step, smallest and largest over the mean | 0.89, 1.14 | 0.88, 1.15 | 0.87, 1.16 | 0.89, 1.12 |
| gain range, code +15 against -16 (dB) | 1.10 | 1.12 | 1.04 | 1.12 |
| phase step, mean (degrees of Q delay) | 0.298 | 0.392 | 0.381 | 0.221 |
| phase step, smallest and largest over the mean | 0.93, 1.07 | 0.90, 1.09 | 0.89, 1.12 | 0.96, 1.04 |
| phase range, code +15 against -16 (degrees) | 9.25 | 12.2 | 11.8 | 6.85 |
| Q delay over the gain range (degrees) | 0.47 | 0.52 | 1.06 | -0.57 |
| Q gain over the phase range (dB) | -0.65 | -0.86 | -1.04 | -0.36 |

The trim_steps bench drives both amplifiers with their feedback cells, the combiner and the open mux through 300 ohm and the mixer shunts, and steps each code with the other at 0 in an .ac at 16 MHz (schematic cells). At ff_cold the poly runs 16% low and the small MIM units 20% low, so the phase range is smallest there.

A capacitor across Rf also lowers the closed-loop gain, because the loop gain at 16 MHz is only a few times unity, so the phase trim moves the gain and the gain trim moves the phase. The tester's algorithm takes both cross terms.

### Trim sequence

The tester trims at room temperature and nominal supply with the LO running and TEST loaded by its 10 pF and 1 Mohm, once in each sideband, with its tone at that sideband's image frequency (-30 dBm available): 2.424 GHz in the upper sideband and 2.456 GHz in the lower. The image's Q-to-I ratio is the one that the trim must null, so its reading needs no assumption about where the error arises (doc/notes/trim-phase-sign.md).

1. Load TEST_EN = 1, OBSERVE = 1, SIDEBAND for the sideband to trim, MUX = 1 (IFIP) and both trims at 0. After the IF path settles, read the 16 MHz component of TEST, amplitude and phase against the tone.
2. Load MUX = 2 (IFIN), 3 (IFQP) and 4 (IFQN) in turn, and read each.
3. Load GAIN_TRIM = +8 and PHASE_TRIM = +8, and read IFQN, IFQP, IFIN and IFIP in turn.
4. Give the eight readings and the sideband to meas/trim.tcl, which returns both codes.
5. Repeat in the other sideband. The controller keeps both codes for each sideband and loads them with SIDEBAND, and TEST_EN = 0 opens the mux.

meas/trim.tcl subtracts the readings of each output pair coherently, so I and Q are differential, and in the lower sideband it turns Q back by 180 degrees. It takes the Q-to-I ratio at each pair of codes as a gain error e_g in dB and a phase error e_p in degrees against 0 dB and the image's nominal phase. The step read back between the two code pairs fixes the scale of each trim against its constants, so the steps' spread over process is measured on the part. The correction is G = o_g - e_g in gain and P = o_p - e_p in phase, and the codes solve the two linear equations of both trims with their cross terms, rounded and held to -16..+15. A step read back at less than half or more than twice its constant, or a missing reading, stops the trim. The algorithm can also hold a given gain code and solve the phase code alone. Single-ended readings of IFIP and IFQP are still accepted, but a common-mode part at an output then reads as I/Q error.

| constant | value | run |
|---|---|---|
| a, gain per gain code | 0.037796 dB | trim_steps bench at tt |
| b, gain per phase code | -0.021709 dB | trim_steps bench at tt |
| c, phase per gain code | -0.019576 degrees | trim_steps bench at tt, as Q against I |
| d, phase per phase code | -0.31234 degrees | trim_steps bench at tt, as Q against I |
| o_g, o_p, combiner residue, upper sideband | -0.19589 dB, +0.0164 degrees | trim search at tt with its untrimmed windows, commit a52c29b |
| o_g, o_p, combiner residue, lower sideband | -0.19218 dB, -0.0064 degrees | trim_lower search at tt with its untrimmed windows, commit a52c29b |

The combiner's residue is the correction that nulls the image at tt beyond what the readings ask for. The trim search finds it in place from the untrimmed chain, where the wanted and the image window give the combiner's two input responses with its real loads. The constants were taken before the Miller nulling resistor was raised to 2.4 kohm, which lowered the loop gain's lag at 16 MHz. The trim_steps bench of the CI run reads a, b, c and d at tt as 0.0355 dB, -0.0210 dB, -0.0152 degrees and -0.298 degrees a code, within 0.0023 dB and 0.014 degrees a code of the constants, and the search scales each trim by the step that it reads back on the part.

### Trimmed image rejection

| run (tt, core extracted) | IRR untrimmed | IRR trimmed | codes, gain and phase | gain trimmed |
|---|---|---|---|---|
| upper sideband without mismatch (the CI run) | 33.73 dB (chain) | 54.69 dB | -4, +6 | 5.83 dB |
| lower sideband without mismatch (the CI run) | 34.31 dB (chain_lsb) | 44.22 dB | -11, -5 | 5.81 dB |
| upper sideband with the untrimmed windows (commit a52c29b, before the 2.4 kohm nulling resistor) | 33.75 dB | 65.72 dB | -3, +6 | 6.37 dB |
| lower sideband with the untrimmed windows (commit a52c29b, before the 2.4 kohm nulling resistor) | 34.11 dB | 44.48 dB | -11, -5 | 6.33 dB |
| 24 mismatch samples with single-ended readings, upper sideband, worst (`make trim-montecarlo`, commit 4f371ea) | 29.86 dB (sample 12) | 38.33 dB (sample 11) | -8 to +2, +3 to +10 | 6.19 dB |
| the same 24 samples, mean and standard deviation | 34.17 dB, 1.98 dB | 48.11 dB, 5.44 dB | | 6.32 dB |

The two upper-sideband searches differ by one gain code, because the constants of the combiner offset were taken from the first of them after it ran, and the trimmed IRR moves by 14 dB with that one code, which shows how steep the null is near 50 dB. In the lower sideband the codes are the same in both runs.

With single-ended readings, two of the 24 samples stayed below the 40 dB of the trim row (38.33 and 39.73 dB), because the single-ended I/Q error differs from the differential one by 0.22 degrees and 0.050 dB in standard deviation. The differential readings remove that difference (at tt the P outputs alone read +1.789 degrees where the differential readings read +1.770 and the differential outputs +1.748), but they have not yet been run on mismatch samples (doc/notes/trim-phase-sign.md). Codes found at 27 C and applied at -40 and 85 C on the same sample moved the trimmed IRR by at most 3.3 dB with the single-ended readings (`make trim-temperature`, doc/montecarlo.md).

The I/Q phase error of the untrimmed chain averages -1.72 degrees at the mixer nodes with a spread of 0.15 degrees over the samples, and -1.75 degrees with a spread of 0.45 degrees at the amplifier outputs. The mean error lies in the LO path and most of its spread in the amplifiers. Because the mean lies in the LO path, it reads +1.77 degrees in the upper sideband's image reading and -1.75 degrees in the lower's, and each sideband needs its own phase code. The gain codes differ too, by 7 codes, because the phase trim moves the gain by 0.023 dB a code.

## Performance

Every figure in this section comes from one run of .ci/run on a clean clone of commit 447f09a with an empty HOME (the CI run), unless the text names another run. In that run the configuration sulharmix met 34 of its 35 rows and ended in SIGNOFF OPEN, with wakeup_outputs_high unmet and listed in signoff/pending, and the core's configuration ended in SIGNOFF PASS. The plots of the corners, the loop, the test mode and the model's two tones were drawn by `make datasheet` in the clone of that run. "Extracted core" means the drawn core's extracted netlist (capacitance only) with the other analog cells as schematics with estimated wire loads, "schematic" means schematic netlists alone, and "model" means the real-number model with its parameters from block benches at the same corner, the core extracted. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt. Every row runs with EN high, the trims at reset and the upper sideband, but for the power-down and lower-sideband rows.

| row | limit | worst | where | view | bench |
|---|---|---|---|---|---|
| IRR at IFP/IFN, tt (function_tt) | at least 25 dB | 33.73 dB | tt | extracted core | chain |
| IRR at IFP/IFN (irr) | at least 25 dB | 33.69 dB | ss_cold | extracted core | chain |
| IRR on a mismatch sample (irr_mismatch) | at least 22 dB | 32.51 dB | tt, sample 6 | extracted core | chain |
| IRR of the drawn core alone (core_irr) | at least 25 dB | 34.01 dB | ss_cold | extracted core | core, in the core's own configuration |
| LO amplitude at the gates, smallest of eight (gate_swing) | at least 0.30 V | 0.354 V | ss_hot | extracted core | core, in the core's own configuration |
| conversion gain, balun output to IFP/IFN (gain) | at least 0 dB | 4.92 dB | ss_hot | extracted core | chain |
| IF output offset (offset) | at most 40 mV | 1.18 mV | tt, sample 10 | extracted core | idle |
| LO leakage at the RF port, below +10 dBm (lo_leakage) | at least 25 dB | 100.1 dB | ss_hot | extracted core | idle |
| amplifier output common mode from VCM after the supply ramp (startup) | at most 50 mV | 5.64 mV | ss_cold | extracted core | idle |
| supply power (power) | at most 5 mW | 4.15 mW | tt | extracted core | idle |
| test-pin mismatch against the small-signal reference (test_agreement) | at most 0.2 dB | 0.087 dB | tt, sample 5 | extracted core | testmode |
| differential loop phase margin, the lower of the two source states (stability_dm) | at least 45 degrees | 59.6 degrees | ff_cold, no mixer switch conducting | schematic | loop |
| common-mode loop phase margin, the lower of the two source states (stability_cm) | at least 45 degrees | 83.0 degrees | ff_cold | schematic | loop |
| model IRR against the transistor chain (model_agreement) | at most 2 dB | 0.41 dB | tt | model against extracted core | model |
| IRR on the model (irr_model) | at least 25 dB | 33.70 dB | ss_hot | model | model |
| model IRR against the chain at 14 and 18 MHz (model_channel_irr) | at most 2 dB | 0.65 dB | ss_hot | model against extracted core | model |
| model gain against the chain at 14 and 18 MHz (model_channel_gain) | at most 0.5 dB | 0.19 dB | ss_hot | model against extracted core | model |
| sequencer bench failures (sequencer_bench) | 0 | 0 | | RTL and model, Icarus | sequencer |
| unknown outputs after reset (sequencer_reset) | 0 | 0 | | RTL and model, Icarus | sequencer |
| routing and DRC violations of the sequencer (flow_violations) | 0 | 0 | | stock flow layout | flow |
| setup slack, slow and fast corners, 5% derate (flow_setup_slack) | at least 0 ns | 11.66 ns | slow | stock flow layout | flow |
| hold slack, slow and fast corners, 5% derate (flow_hold_slack) | at least 0 ns | 0.107 ns | fast | stock flow layout | flow |
| trim gain range, code +15 against -16 (trim_gain_range) | at least 1.0 dB | 1.04 dB | ss_hot | schematic | trim_steps |
| trim phase range, code +15 against -16 (trim_phase_range) | at least 6 degrees | 6.85 degrees | ff_cold | schematic | trim_steps |
| smallest and largest gain step over the mean (trim_gain_monotonic, trim_gain_no_missing_code) | above 0, at most 2 | 0.87, 1.16 | ss_hot | schematic | trim_steps |
| smallest and largest phase step over the mean (trim_phase_monotonic, trim_phase_no_missing_code) | above 0, at most 2 | 0.89, 1.12 | ss_hot | schematic | trim_steps |
| IRR after the two-point trim, mux open (trimmed_irr) | at least 40 dB | 54.69 dB | tt, no mismatch | extracted core | trim |
| IRR after the two-point trim in the lower sideband (trimmed_irr_lower) | at least 40 dB | 44.22 dB | tt, no mismatch | extracted core | trim_lower |
| IRR in the lower sideband (irr_lower_sideband) | at least 25 dB | 34.30 dB | ss_cold | extracted core | chain_lsb |
| conversion gain in the lower sideband (gain_lower_sideband) | at least 0 dB | 4.92 dB | ss_hot | extracted core | chain_lsb |
| supply current with EN low (powerdown_current) | at most 1 uA | 0.023 uA | ss_hot | schematic | powerdown |
| wake-up from a 5 us power-down (wakeup) | at most 5 us | 2.07 us | ss_hot | schematic | powerdown |
| wake-up from the outputs held high (wakeup_outputs_high) | at most 5 us | 5.42 us, unmet and listed in signoff/pending | ss_hot | schematic | powerdown |
| VCM against a third of VDD (vcm, vcm_mismatch) | within 2% | -1.38% | ss_cold | extracted core | idle |

The rows gate_swing, model_channel_irr, model_channel_gain, the trim rows, the lower-sideband rows, the power-down rows and the VCM rows are the project's own, beyond the specification.

| figure | tt | ss_cold | ss_hot | ff_cold | view |
|---|---|---|---|---|---|
| IRR at IFP/IFN (dB) | 33.73 | 33.69 | 33.77 | 36.38 | extracted core |
| IRR in the lower sideband (dB) | 34.31 | 34.30 | 34.30 | 36.10 | extracted core |
| IRR of the core alone (dB) | 36.35 | 34.01 | 34.10 | 38.77 | extracted core |
| IRR on the model (dB) | 34.14 | 33.99 | 33.70 | 36.16 | model |
| model against the chain (dB) | 0.41 | 0.30 | 0.07 | 0.21 | model |
| conversion gain (dB) | 5.96 | 6.64 | 4.92 | 6.83 | extracted core |
| conversion gain in the lower sideband (dB) | 5.96 | 6.64 | 4.92 | 6.83 | extracted core |
| LO leakage (dB) | 101.6 | 101.0 | 100.1 | 102.3 | extracted core |
| startup (mV) | 4.66 | 5.64 | 3.76 | 4.46 | extracted core |
| VCM against a third of VDD (%) | -0.77 | -1.38 | -0.94 | -0.71 | extracted core |
| supply power (mW) | 4.15 | 3.77 | 3.86 | 4.46 | extracted core |
| differential loop margin, mixer source driven and no mixer switch conducting (degrees) | 96.8, 63.5 | 109.0, 79.1 | 100.9, 68.6 | 93.6, 59.6 | schematic |
| common-mode loop margin, the lower state (degrees) | 86.4 | 99.3 | 89.6 | 83.0 | schematic |
| supply current with EN low (uA) | 0.011 | 0.005 | 0.023 | 0.005 | schematic |
| wake-up from a 5 us power-down, from outputs high (us) | 1.85, 3.83 | 2.03, 5.16 | 2.07, 5.42 | 1.62, 2.52 | schematic |
| in-band IIP3 on the model (dBm) | -3.29 | -3.32 | -3.42 | -2.68 | model |
| DSB noise figure, estimate (dB) | 22.2 | 21.8 | 22.5 | 22.1 | extracted core |

![IRR and gain at the corners and crossings](corners.png)

The conversion gain comes from the mixer, the amplifiers and the combiner in turn. At tt in the chain bench, MIP - MIN reads -7.71 dB against RFP - RFN with the mixer loaded by the amplifier's input resistor and its series capacitor, the amplifier adds 16.58 dB, and the combiner passes the wanted sequence at -2.92 dB. The I/Q error at the amplifier outputs is 0.023 dB and -1.74 degrees (IRR expression 36.33 dB), and the combiner rejects the unwanted sequence by 38.9 dB at 16 MHz.

The image rejection holds across the channel. At 14 and 18 MHz above twice the LO the transistor chain reads 35.02 and 34.61 dB at tt, 32.56 and 32.55 dB at ss_cold, 33.10 and 30.64 dB at ss_hot, and 28.95 and 38.18 dB at ff_cold (the model bench's channel run, extracted core).

The loop bench takes each amplifier's loops with the mixer source driven through 300 ohm and with no mixer switch conducting, as with the LO off or on a Q state in test mode, where the feedback factor is highest. At tt the differential loop crosses unity at 39.2 MHz with 96.8 degrees of margin in the first state and at 45.6 MHz with 63.5 degrees in the second, with the half-scale trim capacitor across each Rf and the sideband switches at its inputs. The Miller nulling resistor of 2.4 kohm puts a zero near 80 MHz, which gives the second state its margin (doc/notes/ifamp-open-source-margin.md). Its tail source keeps at least 383 mV above its saturation voltage (ss_cold), and the amplifier draws 1.02 mA at tt. A 30 pF capacitor in series with each 1 kohm input resistor sets a high-pass corner near 4 MHz and takes the amplifier's DC noise gain to one.

![loop gain of the I amplifier](loop.png)

### Mismatch

A run of the chain on 200 mismatch samples at tt (`make montecarlo`, schematic, commit 5945f2c, seeds 1 to 200) read an IRR of 32.93 dB mean with a standard deviation of 2.01 dB and 28.38 dB at worst (sample 93), and a gain of 7.36 dB at worst. That run was made on the design before the quieter amplifiers and the DC-decoupled Rin. On the present design the 12 samples of the CI run read 32.51 to 37.94 dB, and the trim's Monte Carlo record (doc/records/trim_montecarlo.txt) gives each sample's untrimmed IRR beside its trimmed one. The per-sample figures of the 200-sample run are in doc/records/montecarlo.txt, and doc/montecarlo.md describes the run.

![IRR over 200 mismatch samples](montecarlo.png)

### Corners beyond the locked ones

The supply and temperature ranges also allow ss at -40 C and 1.7 V with low resistors and capacitors, and ff at 85 C and 1.7 V with either. Each block's shortest bench was run there on the schematic (`make crossings`, commit 78a9986) and met every row. The lowest figures were a differential loop margin of 53.0 degrees with no mixer switch conducting at ff_hot_low, a gain of 4.72 dB at ff_hot_high, and a tail margin of 379 mV at ss_cold_low. doc/crossings.md holds the table.

### Test mode

![test mode readings of one sample](testmode.png)

The plot shows TEST through the eight states of one mismatch sample at tt (`signoff sim signoff/sulharmix.toml testmode --corner tt --samples 2`, sample 1, extracted core, commit 447f09a with only the plots changed), with the sequencer in d_cosim at 8 MHz, mux code 6 and 16 clocks a state, and a 40 mV differential tone at 1 MHz. The I/Q mismatch read at TEST agrees with the .ac reference of the same sample within 0.003 dB.

### Noise and linearity

| row | limit | figure | where | view |
|---|---|---|---|---|
| in-band IIP3, available power at the balun input (iip3) | at least +5 dBm | -3.42 to -2.68 dBm | ss_hot to ff_cold | model |
| DSB noise figure, an estimate from .noise at static LO states (noise_figure) | at most 15 dB | 21.8 to 22.5 dB | ss_cold to ss_hot | extracted core |

Both stretch rows are unmet, marked out of reach by the lock after their three recorded attempts, and stand in signoff/pending. The noise figure is an estimate, because ngspice has no periodic noise analysis (doc/notes/noise-estimate.md). At tt the noise bench puts 32.0% of the output noise in Rin, 48.5% in the amplifiers' input pairs with their loads, 7.6% in Rf and 7.6% in the switches and the rest of the core. A transistor two-tone run of the chain at tt (`make twotone`, -20 dBm a tone at 15 and 17 MHz above twice the LO, extracted core, the cells of commit 18900e8) read third-order products of -55.7 dBc at the RF nodes, -36.2 dBc at the mixer nodes and -35.3 dBc at IFP/IFN, an IIP3 of -2.36 dBm, so the products arise in the switches. Three levers were tried and two were taken into this design, which is 3.9 dB quieter and 0.8 dB more linear than the one before them (doc/notes/noise-linearity-budget.md). Every binding row is met.

Five planted faults are run in CI. A tenfold cut of the Miller capacitors fails the common-mode margin (13.9 to 31.8 degrees), while the half-scale trim capacitor across each Rf keeps the differential margin (doc/notes/ifamp-miller-fault-row.md). PH2 taken round the core as a met1 ring drops the core's IRR to 19.6 to 20.3 dB. A first-stage combiner resistor drawn at the second stage's length drops the model's IRR to 21.1 to 25.5 dB, below 25 dB at three of the four corners, through the combiner's own bench. A state counter that skips state 3 gives 1213934 failed checks in the sequencer bench, and a register that decodes GAIN_TRIM and PHASE_TRIM in each other's place gives 1378. A sixth, the tester's phase correction with the wrong sign (tests/faults/trim_phase_sign.patch), is applied by tests/trim.test to a copy of meas/trim.tcl, where every key case returns wrong codes.

## Real-number model

rtl/sulharmix_model.sv is a real-number SystemVerilog model of the whole IP for the chip's simulations. It runs in Icarus Verilog with the sequencer's RTL, its pins are those of the table above, and RF, IF, LO and TEST are real voltages. It is valid over the IF channel from 1 to 40 MHz, with the LO at 1.22 GHz and the supply in range, and it steps at 10 ps (parameter step_s), which resolves the sum product near 4.9 GHz. At that step Icarus runs about 0.4 simulated microseconds per CPU second.

The model tracks the LO phase from the rising zero crossings of LOP - LON. With every return at VBIAS it multiplies RFP - RFN by the second harmonic of that phase for the I path, and by the same harmonic shifted by the core's measured Q phase for the Q path, with the core's I and Q conversion gain. Two poles at 100 MHz stand for the IF shunt capacitors, and a tanh at each mixer output sets the switches' compression. Each amplifier is its response from the mixer node fitted over 1 to 40 MHz as two zeros over two real poles and a pole pair, followed by a tanh for its compression. The combiner is the nodal network of its schematic with each arm's R and C fitted on its own from its four single-input responses, loaded as in the chip. Every section is stepped by the trapezoidal rule. The core's IF offset and common mode are added at IFP and IFN. In test mode each gate is fully on or off from the sequencer's returns, the RF passes to the I or Q amplifier with the sign of the active gate, and the mux puts IFIP, IFIN, IFQP, IFQN, VBIAS or VSS on TEST. With EN low IFP, IFN and TEST sit at VSS, and when EN rises they return with one pole of 0.6 us, the time constant of the mixer nodes behind their input capacitors. SIDEBAND, from the model's own register, negates the Q path ahead of its amplifier, so the model passes the lower sideband and every Q reading at TEST changes sign.

The Q amplifier's output then passes a trim section before its tanh. It stands for the switched capacitor across the Q amplifier's Rf, whose pole moves with the code, and for the gain segments, and it is the ratio of the feedback at the loaded codes to that at code zero, where the amplifier is fitted. At 16 MHz it moves the Q path by trim_gain_step_db per gain code and trim_phase_gain_db per phase code in gain, and by trim_phase_step_deg per phase code and trim_gain_phase_deg per gain code in phase. At code zero the section is passed by, so the Q path is exactly the fitted amplifier's.

Each parameter is named after the block bench that gives it. The model bench (benches/model.tcl) runs those benches through signoff's header and netlist at each corner, so every corner gets its own models and the drawn core's extraction, writes the parameters into model_parameters.svh, runs the model, and runs the transistor chain at the same corner. The defaults in the model are the bench's figures at tt on this design. A chip simulation at another corner passes the model the define line that the bench writes for that corner (model_parameters.svh in the bench's run folder), as benches/model_tb.sv does.

| parameter | block bench | tt |
|---|---|---|
| core_i_gain, core_q_gain | core bench (benches/core.sp, the drawn core loaded by both amplifiers, the combiner and the bias block), MIP - MIN and MQP - MQN over RFP - RFN at 16 MHz, wanted tone at -30 dBm | 0.4114, 0.4126 |
| core_q_phase_deg | the same run, phase of Q against I at 16 MHz | 88.26 degrees |
| core_i_op1db_v, core_q_op1db_v | the core bench again at -15 dBm, mixer output where a tanh that loses the same gain there is 1 dB compressed | 0.0690 V, 0.0694 V |
| core_offset_v, core_output_cm_v, core_vbias_v | the first core run, mean of IFP - IFN, (IFP + IFN) / 2 and VBIAS over the window | -6 uV, 0.586 V, 1.128 V |
| ifamp_i_dc_gain, _zero1_hz, _zero2_hz, _pole1_hz, _pole2_hz, _pair_hz, _pair_q, and the same for Q | benches/model_blocks.sp, both amplifiers with their feedback cells, the combiner and the IF load, driven through 300 ohm and the IF shunts, .ac from the mixer node over 1 to 40 MHz, fitted within 0.028 dB and 0.15 degrees at tt | zeros at 4.3 kHz in the right half plane and 135 MHz, poles at 6.0 and 21 MHz and a pair at 219 MHz of Q 0.76 |
| ifamp_i_op1db_v, ifamp_q_op1db_v | the same deck, differential output at 1 dB compression from an eleven-step level sweep at 16 MHz | 0.705 V, 0.707 V |
| combiner_r10_ohm to combiner_cd_f | the same deck, the combiner alone with its load, driven from one input at a time, fitted arm by arm | 2.02 kohm and 4.02 pF in the first stage, 3.99 kohm and 3.05 pF in the second |
| testmode_switch_gain | benches/channel.sp, mixer node over the RF pins at 1 MHz with one gate fully on, the mean over the eight test states | 0.990 |
| trim_gain_step_db, trim_phase_gain_db, trim_phase_step_deg, trim_gain_phase_deg | the trim_steps circuit at the bench's corner, four .ac runs at 16 MHz with each trim at +15 and -16 (benches/model_trim.sp), Q against I per gain code and per phase code | 0.0355 dB, -0.0210 dB, -0.298 degrees, -0.0152 degrees |

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IRR on the model at 14, 16 and 18 MHz (dB) | 35.20, 34.14, 34.91 | 32.81, 33.99, 32.18 | 33.45, 33.70, 29.98 | 28.89, 36.16, 37.70 |
| IRR of the transistor chain at 14, 16 and 18 MHz (dB) | 35.02, 33.73, 34.61 | 32.56, 33.69, 32.55 | 33.10, 33.77, 30.64 | 28.95, 36.38, 38.18 |
| gain on the model at 14, 16 and 18 MHz (dB) | 6.15, 5.93, 5.56 | 6.86, 6.61, 6.21 | 5.26, 4.89, 4.39 | 6.81, 6.81, 6.62 |
| gain of the transistor chain at 14, 16 and 18 MHz (dB) | 6.04, 5.96, 5.71 | 6.78, 6.64, 6.35 | 5.10, 4.92, 4.58 | 6.78, 6.83, 6.71 |
| model IM3 at -20 dBm a tone (dBc) | -33.4 | -33.4 | -33.2 | -34.6 |
| model IIP3 (dBm) | -3.29 | -3.32 | -3.42 | -2.68 |
| mixer output at 1 dB compression, I (V) | 0.0690 | 0.0730 | 0.0693 | 0.0707 |
| amplifier output at 1 dB compression, I (V) | 0.705 | 0.695 | 0.738 | 0.669 |
| trim steps, gain per gain code (dB) and phase per phase code (degrees) | 0.0355, -0.298 | 0.0363, -0.392 | 0.0337, -0.381 | 0.0362, -0.221 |

These figures are from the model bench in the CI run. A lone run at tt took 389 s of user and system time before the trim cells (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, the model's own commits), within the plan's 7 CPU-minutes a corner. In the CI run a model run took about 633 s from its first file to its last, with eight runs sharing eight cores, so the plan's 7 CPU-minutes a corner is not met on this design.

Before the trim cells, the model's IM3 at tt of -33.6 dBc at -20 dBm a tone lay 1.7 dB above the transistor chain's -35.3 dBc at the same level (`make twotone` on the cells of commit 18900e8, extracted core), so the model's IIP3 of -3.22 dBm was 0.9 dB below the transistors' -2.36 dBm. The CI run reads -33.4 dBc and -3.29 dBm on the model with the trim and mode cells, and the two-tone run of the transistors was not repeated. The model takes its compression from single-tone level runs of the core and of each amplifier, and on this design that puts its products 1.7 dB above the transistors'. The earlier design's model was 0.5 dB above.

![two-tone output of the model](twotone.png)

The spectrum is IFP - IFN of the model at tt with two tones of -20 dBm at 15 and 17 MHz above twice the LO (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, commit 447f09a with only the plots changed).

## Drawn core

The core (sulharmix_core) holds the octature network, the gate-coupling capacitors, the bias resistors, the switch array and the IF shunt capacitors. layout/sulharmix_core.tcl draws it in Magic in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre. Every phase net and gate net is the same drawing shifted by one column pitch, and the even taps and odd midpoints of the phase stage are the same two-resistor structure. The block is 188.8 by 200.9 um (37930 um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.76 to 27.82 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

Both spreads are inside the 1 fF that the phase budget allows (meas/netcap.tcl on the core's extracted netlist of the CI run). Every resistor's guard ring is tied to VSS by metal as well as through the substrate. The amplifiers, combiner, bias block, return selectors and test mux are not drawn in this release, and the sequencer's layout is the stock flow's result (flow/), which is not merged with the analog cells.

![core layout](sulharmix_core.png)
