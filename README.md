# sulharmix

sulharmix is a 2.44 GHz sub-harmonic Hartley image-reject downconverter in SKY130 (sky130A) for the 16 MHz low-IF receiver of a 2.4 GHz radio. The LO runs at 1.22 GHz, half the RF, and two double-balanced resistive mixers of gate-pumped nfet_01v8_lvt switch pairs are driven from an eight-phase octature network. Fully differential IF amplifiers with common-mode feedback follow the mixers, and an RC polyphase combiner takes the upper sideband and rejects the image.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> IFIP..IFQN -> combiner -> IFP,IFN
IREF -> bias: VBIAS (replica), VCM, amplifier bias        sequencer -> return selectors RET0..RET7, test mux (IFIP..IFQN, VBIAS) -> TEST
```

The whole analog chain exists as transistor schematics and runs in ngspice at every corner. The drawn core, the real-number model and the sequencer's pass through the stock flow are not built yet, and each stands in signoff/pending, which CI prints.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| LOP, LON | input | LO, 1.22 GHz, +10 dBm available from a 100 ohm differential source |
| RFP, RFN | input | RF from the balun's differential output, AC-coupled outside the core |
| IFP, IFN | output | IF, 16 MHz, into 10 kohm and 1 pF differential |
| IREF | input | 20 uA reference current, sunk by the IP |
| TEST | analog output | test mux output, loaded by 10 pF and 1 Mohm |
| RET_ON0..7, RET_OFF0..7, MUX_SEL0..4 | input | sequencer outputs ret_on, ret_off and mux_sel (rtl/sulharmix_seq.sv), low in normal operation |

The sequencer's own pins (CLK, RST_N, SEN, SDI, SDO) and its register are described in doc/notes/seq-register.md.

## Results

Every figure below is from the schematic netlists with estimated wire loads, from one run of `signoff run signoff/sulharmix.toml` (the CI run) unless the run column says otherwise. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt. No figure is from an extracted layout or from the model yet.

| row | limit | tt | ss_cold | ss_hot | ff_cold | 12 samples at tt (worst) | status |
|---|---|---|---|---|---|---|---|
| IRR at IFP/IFN (chain irr_db) | at least 25 dB | 33.50 | 33.15 | 33.43 | 36.42 | 30.19 | met on the schematic, extraction pending |
| conversion gain, balun output to IF output (chain gain_db) | at least 0 dB | 7.67 | 7.97 | 7.50 | 7.85 | | met on the schematic, extraction pending |
| IF output offset (idle offset_mv) | at most 40 mV | | | | | 6.38 | met on the schematic |
| LO leakage at the RF port, below +10 dBm (idle lo_leakage_db) | at least 25 dB | 121.9 | 136.6 | 125.8 | 123.3 | | met on the schematic, extraction pending |
| amplifier output common mode from VCM after the ramp (idle startup_mv) | at most 50 mV | 3.64 | 1.38 | 2.49 | 3.62 | | met on the schematic |
| supply power (idle power_mw) | at most 5 mW | 4.30 | | | | | met on the schematic |
| test-pin mismatch against the small-signal reference (testmode agreement_db) | at most 0.2 dB | | | | | 0.0038 | met on the schematic |
| differential loop phase margin (loop dm_margin_deg) | at least 45 degrees | 61.2 | 62.5 | 62.0 | 60.2 | | met on the schematic |
| common-mode loop phase margin (loop cm_margin_deg) | at least 45 degrees | 60.4 | 66.4 | 62.8 | 58.0 | | met on the schematic |
| sequencer bench failures, unknown outputs after reset | 0 | 0 | | | | | met (RTL, Icarus) |
| DSB noise figure, estimate (noise nf_dsb_db) | stretch, at most 15 dB | 26.2 | 26.0 | 26.4 | 26.1 | | unmet, stretch |
| model rows, in-band IIP3, stock flow rows | | | | | | | not built, pending |

The LO leakage figures come from a perfectly symmetric schematic, where the octature phases cancel at the RF port. On the 12 mismatch samples at tt, which the same run makes for the offset row, the same bench read 90.4 to 100.2 dB. Power at the other corners, which the specification does not bound, read 3.92 mW (ss_cold), 4.00 mW (ss_hot) and 4.62 mW (ff_cold).

The figures printed beside the rows show where the gain and the image rejection come from.

| figure (chain, tt) | value | meaning |
|---|---|---|
| mixer_db | -6.71 dB | MIP-MIN over RFP-RFN, with the mixer loaded by Rin into the virtual ground |
| ifamp_db | 15.24 dB | IFIP-IFIN over MIP-MIN |
| combiner_loss_db | -0.86 dB | IFP-IFN over IFIP-IFIN, wanted sequence |
| irr_iq_db | 35.56 dB | IRR expression of the amplifier outputs |
| mismatch_db, phase_error_deg | 0.029 dB, -1.90 degrees | I/Q amplitude and phase error at the amplifier outputs |

| figure (loop, tt) | value |
|---|---|
| differential and common-mode unity-gain frequency | 34.0 and 36.7 MHz |
| differential loop gain at 10 kHz | 38.5 dB |
| closed-loop IF gain at 16 MHz, and its change from 100 kHz | 14.18 dB, +0.29 dB |
| tail source margin (ss_cold, the lowest) | 331 mV |
| amplifier supply current from the operating point | 1.06 mA |

The combiner alone passes the wanted sequence at -0.85 dB and the unwanted sequence 38.8 dB below it at 16 MHz (`signoff sim signoff/sulharmix.toml combiner --corner tt --samples 0`, schematic). `signoff run` skips the core, combiner and loop_check benches because no locked row uses them, and `signoff sim signoff/sulharmix.toml BENCH --corner tt --samples 0` runs each of them. The core bench still loads the mixer with 2 kohm resistors in place of the amplifiers, and gives 35.7 dB from the IRR expression, 1.34 degrees of gate phase spread and 0.394 to 0.403 V at the gates at tt on the schematic.

The planted fault (tests/faults/ifamp_miller.patch, Miller capacitors cut tenfold) is caught by the differential margin row, which falls to 27.8 to 29.8 degrees at the four corners.

## Set-up and use

The project needs the EDA tools of the machine on PATH: xschem, ngspice with XSPICE d_cosim, Icarus Verilog (iverilog, vvp) and the sign-off command `signoff`. The kit is sky130A under $PDK_ROOT. `signoff` judges the design, and only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make chain` | netlists the schematics and runs the chain, idle, loop, testmode and noise benches at tt on the schematic, each printing its figures |
| `make check` | the test command: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending, then runs the measurement tests |

CI calls `make all` and `make check` through .ci/run.

## Benches

| bench | deck | what it runs |
|---|---|---|
| chain | benches/chain.sp, meas/chain_post.tcl | LO on, wanted tone (2.456 GHz, -30 dBm) from the operating point with 0.2 us settling, then the image (2.424 GHz) with 0.1 us, each read over a 250 ns window |
| idle | benches/idle.sp, meas/idle_post.tcl | supply ramp in 100 ns with the LO on and RF terminated, read over 600 to 850 ns |
| loop | benches/loop.sp | Tian probes at OUTP and OUTN of the I amplifier, with the Q amplifier, the combiner and its load (doc/notes/ifamp-loop-method.md) |
| loop_check | benches/loop_check.sp | the loop bench's probes on a two-pole loop of controlled sources and kit passives, against its exact return ratio |
| testmode | benches/testmode.tcl with testmode_tran.sp, testmode_ac.sp, testmode_circuit.spice and meas/testmode.tcl | the sequencer in d_cosim loads test mode, mux code 6 and 16 clocks a state at 8 MHz, TEST is read in each state, then eight .ac analyses give the reference (doc/notes/testmode-cosim-restart.md) |
| noise | benches/noise.sp, meas/noise_post.tcl | .noise at 16 static LO states, an estimate (doc/notes/noise-estimate.md) |
| core | benches/core.sp, meas/core_post.tcl | octature network and switch array alone |
| combiner | benches/combiner.sp | the combiner's response to both sequences |
| sequencer | mk/seq.mk, tests/seq | self-checking bench and reset test in Icarus |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the sources of their netlists |
| spice/ | hand-written SPICE above the leaf cells (sulharmix_core, sulharmix) |
| benches/ | ngspice decks and the bench sources (LO, balun) |
| meas/ | measurement code in Tcl (IRR, idle, noise, testmode) |
| rtl/ | the sequencer in SystemVerilog |
| tests/ | measurement tests (tcltest), sequencer benches, planted faults in tests/faults, test inputs in tests/cases written by tests/make_cases.tcl |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table and design notes |

## CPU time

Each ngspice run uses one thread. The times below are the wall time of each run in one run of .ci/run on a clean clone on an eight-core machine, where every run takes one core, so they stand for CPU time.

| bench | runs | time a run |
|---|---|---|
| chain | 4 corners and 12 samples | 103 s |
| idle | 4 corners and 12 samples | 72 s |
| testmode | 12 samples | 26 s |
| noise | 4 corners | 19 s |
| loop | 4 corners, and 4 more for the planted fault | 1 s |

The whole .ci/run took 6.8 minutes of wall time and 53 CPU-minutes, almost all of it in `signoff run`, so a two-core machine needs about 27 minutes. The chain settles for 0.2 us before the wanted window and 0.1 us before the image window. A run at tt outside CI with 0.5 us before each window (the chain deck with its tone switch and windows moved, in a scratch folder) gave 33.502 dB and 7.6688 dB against 33.497 dB and 7.6689 dB. The chain transient runs with a 10 ps step limit. At tt it gave the same IRR (33.487 dB) with a 5 ps limit and a gain 0.009 dB lower, at twice the time. The idle transient runs with a 20 ps limit, which at tt gave the same power and common mode as 10 ps and LO leakage within 0.1 dB.
