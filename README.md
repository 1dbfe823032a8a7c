# sulharmix

sulharmix is a 2.44 GHz sub-harmonic Hartley image-reject downconverter in SKY130 (sky130A) for the 16 MHz low-IF receiver of a 2.4 GHz radio. The LO runs at 1.22 GHz, half the RF, and two double-balanced resistive mixers of gate-pumped nfet_01v8_lvt switch pairs are driven from an eight-phase octature network. Fully differential IF amplifiers with common-mode feedback follow the mixers through DC-blocked input resistors, and an RC polyphase combiner takes the upper sideband and rejects the image.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> IFIP..IFQN -> combiner -> IFP,IFN
IREF -> bias: VBIAS (replica), VCM, amplifier bias        sequencer -> return selectors RET0..RET7, test mux (IFIP..IFQN, VBIAS) -> TEST
```

The whole analog chain runs on transistors in ngspice at every corner. The core (octature network, gate-coupling capacitors, bias resistors, switch array and IF shunt capacitors) is drawn in Magic, and every chain, idle, noise, testmode and model run simulates its extracted netlist. The other analog cells are simulated as schematics with estimated wire loads. A real-number SystemVerilog model of the whole IP (rtl/sulharmix_model.sv) serves the chip's simulations, with its parameters taken from block benches at each corner, and the sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd. doc/datasheet.md describes the IP as a reference manual.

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
| CLK, RST_N, SEN, SDI | input | sequencer clock (at most 50 MHz), asynchronous reset, serial enable and data |
| SDO | output | serial readback |

The SPICE netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7, MUX_SEL0..4, GAIN_TRIM0..4, PHASE_TRIM0..4 and SIDEBAND take the outputs ret_on, ret_off, mux_sel, gain_trim, phase_trim and sideband of rtl/sulharmix_seq.sv, which the testmode bench runs in ngspice's d_cosim, and are low in normal operation after reset. EN follows them and runs the IP when high. Every bench ties EN high but for the power-down bench, and SIDEBAND low but for the lower-sideband benches. The model has the pins of the table. The register and test mode are described in doc/datasheet.md.

## Results

Every figure below is from one run of .ci/run on a clean clone of commit 447f09a with an empty HOME (the CI run), unless the text names another run. The commits after it write the documents and the plots and change no circuit, bench or limit. In that run the configuration sulharmix met 34 of its 35 rows and ended in SIGNOFF OPEN, because wakeup_outputs_high, which misses 5 us at ss_cold and ss_hot, stands in signoff/pending. The core's configuration ended in SIGNOFF PASS. "Extracted core" means the core's extracted netlist (capacitance only) with the other cells as schematics, "schematic" means schematic netlists with estimated wire loads, and "model" means the real-number model with its parameters from block benches at the same corner. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt. Every row is run with EN high, the trims at reset and the upper sideband, but for the power-down and lower-sideband rows. doc/datasheet.md gives the same table with each row's worst corner, and its plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold | 12 samples at tt (worst) | view | status |
|---|---|---|---|---|---|---|---|---|
| IRR at IFP/IFN (chain irr_db) | at least 25 dB | 33.73 | 33.69 | 33.77 | 36.38 | 32.51 | extracted core | met |
| IRR of the drawn core alone (core irr_db) | at least 25 dB | 36.35 | 34.01 | 34.10 | 38.77 | | extracted core | met |
| LO amplitude at the gates of the drawn core, smallest of eight (core gate_amplitude_v) | at least 0.30 V | 0.360 | 0.355 | 0.354 | 0.357 | | extracted core | met |
| conversion gain, balun output to IF output (chain gain_db) | at least 0 dB | 5.96 | 6.64 | 4.92 | 6.83 | | extracted core | met |
| IF output offset (idle offset_mv) | at most 40 mV | | | | | 1.18 | extracted core | met |
| LO leakage at the RF port, below +10 dBm (idle lo_leakage_db) | at least 25 dB | 101.6 | 101.0 | 100.1 | 102.3 | | extracted core | met |
| amplifier output common mode from VCM after the ramp (idle startup_mv) | at most 50 mV | 4.66 | 5.64 | 3.76 | 4.46 | | extracted core | met |
| supply power (idle power_mw) | at most 5 mW | 4.15 | | | | | extracted core | met |
| test-pin mismatch against the small-signal reference (testmode agreement_db) | at most 0.2 dB | | | | | 0.087 | extracted core | met |
| differential loop phase margin (loop dm_margin_deg) | at least 45 degrees | 63.5 | 79.1 | 68.6 | 59.6 | | schematic | met |
| common-mode loop phase margin (loop cm_margin_deg) | at least 45 degrees | 86.4 | 99.3 | 89.6 | 83.0 | | schematic | met |
| IRR on the model (model irr_db) | at least 25 dB | 34.14 | 33.99 | 33.70 | 36.16 | | model | met |
| model IRR against the transistor chain (model irr_error_db) | at most 2 dB | 0.41 | 0.30 | 0.07 | 0.21 | | model, extracted core | met |
| model IRR against the transistor chain at 14 and 18 MHz (model channel_irr_error_db, the project's own row) | at most 2 dB | 0.30 | 0.37 | 0.65 | 0.48 | | model, extracted core | met |
| model gain against the transistor chain at 14 and 18 MHz (model channel_gain_error_db, the project's own row) | at most 0.5 dB | 0.15 | 0.14 | 0.19 | 0.09 | | model, extracted core | met |
| trim gain range, code +15 against -16 (trim_steps gain_range_db, the project's own row) | at least 1.0 dB | 1.10 | 1.13 | 1.04 | 1.12 | | schematic | met |
| trim phase range, code +15 against -16 (trim_steps phase_range_deg, the project's own row) | at least 6 degrees | 9.25 | 12.2 | 11.8 | 6.85 | | schematic | met |
| trim steps over their mean, smallest and largest, gain and phase (trim_steps, four rows of the project's own) || above 0, at most 2 | 0.89 to 1.14, 0.93 to 1.07 | 0.88 to 1.15, 0.90 to 1.09 | 0.87 to 1.16, 0.89 to 1.12 | 0.89 to 1.13, 0.96 to 1.04 | | schematic | met |
| IRR after the two-point trim, mux open (trim trimmed_irr_db, the project's own row) | at least 40 dB | 54.69 | | | | not run in CI | extracted core | met |
| IRR after the two-point trim in the lower sideband, mux open (trim_lower trimmed_irr_db, the project's own row) | at least 40 dB | 44.22 | | | | not run in CI | extracted core | met |
| IRR in the lower sideband (chain_lsb irr_db, the project's own row) | at least 25 dB | 34.31 | 34.30 | 34.30 | 36.10 | | extracted core | met |
| conversion gain in the lower sideband (chain_lsb gain_db, the project's own row) | at least 0 dB | 5.96 | 6.64 | 4.92 | 6.83 | | extracted core | met |
| supply current with EN low (powerdown pd_current_ua, the project's own row) | at most 1 uA | 0.011 | 0.005 | 0.023 | 0.005 | | schematic | met |
| wake-up from a 5 us power-down (powerdown wakeup_us, the project's own row) | at most 5 us | 1.85 | 2.03 | 2.07 | 1.62 | | schematic | met |
| wake-up from the amplifier outputs held high (powerdown wakeup_high_us, the project's own row) | at most 5 us | 3.83 | 5.16 | 5.42 | 2.52 | | schematic | unmet at ss_cold and ss_hot, pending |
| VCM against a third of VDD (idle vcm_error_pct, two rows of the project's own) || within 2% | -0.77 | -1.38 | -0.94 | -0.71 | -1.22 | extracted core | met |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | RTL and model, Icarus | met |
| sequencer routing and DRC violations (flow violations) | 0 | 0 | | | | | stock flow | met |
| sequencer setup and hold slack, slow and fast corners, 5% derate (flow) | at least 0 ns | 11.66, 0.107 | | | | | stock flow | met |
| in-band IIP3 on the model (model iip3_dbm) || stretch, at least +5 dBm | -3.29 | -3.32 | -3.42 | -2.68 | | model | unmet, stretch, out of reach |
| DSB noise figure, estimate (noise nf_dsb_db) | stretch, at most 15 dB | 22.2 | 21.8 | 22.5 | 22.1 | | extracted core | unmet, stretch, out of reach |

signoff labels every analog row of signoff/sulharmix.toml "schematic", because the undrawn cells are still schematics in those runs. The powerdown bench runs the schematic core, since its LO is off. The core rows are judged in their own configuration on the drawn core alone, where signoff runs DRC in KLayout and Magic, LVS and the extraction. The flow rows are one run of the stock flow, whose setup slack is the slow corner's and hold slack the fast corner's. The lock marks both stretch rows out of reach after their three recorded attempts.

The figures printed beside the rows show where the gain and the image rejection come from.

| figure (chain, tt, extracted core) | value | meaning |
|---|---|---|
| mixer_db | -7.71 dB | MIP-MIN over RFP-RFN, with the mixer loaded by Rin and its series capacitor into the virtual ground |
| ifamp_db | 16.58 dB | IFIP-IFIN over MIP-MIN |
| combiner_loss_db | -2.92 dB | IFP-IFN over IFIP-IFIN, wanted sequence |
| irr_iq_db | 36.33 dB | IRR expression of the amplifier outputs |
| mismatch_db, phase_error_deg | 0.024 dB, -1.74 degrees | I/Q amplitude and phase error at the amplifier outputs |

| figure (loop, tt, schematic) | value |
|---|---|
| differential margin and unity-gain frequency, mixer source driven | 96.8 degrees, 39.2 MHz |
| differential margin and unity-gain frequency, no mixer switch conducting | 63.5 degrees, 45.6 MHz |
| common-mode unity-gain frequency | 44.4 MHz |
| differential loop gain at 10 kHz | 46.0 dB |
| closed-loop IF gain at 16 MHz | 14.40 dB |
| tail source margin (ss_cold, the lowest) | 383 mV |
| output common mode from VCM | -9.4 mV |
| amplifier supply current from the operating point | 1.02 mA |

The loop bench runs each loop twice, with the mixer source driven through 300 ohm and with no mixer switch conducting (LO off, or a Q state in test mode), and the rows take the lower margin, which is always the second state's (doc/notes/ifamp-open-source-margin.md). The Miller nulling resistor of 2.4 kohm puts a zero near 80 MHz that holds the margin in the second state. The input capacitors put a high-pass corner near 4 MHz in front of each amplifier, so the loop bench's closed-loop gain at 100 kHz reads 32 dB below its 16 MHz value, and the test-mode tone at 1 MHz reaches the amplifier outputs about 12 dB below the in-band gain. The amplifier's DC noise gain is one, which keeps the offset near 1 mV.

The model follows the transistors across the channel. At 14 and 18 MHz above twice the LO the transistor chain's IRR reads 35.02 and 34.61 dB at tt and is lowest at 28.95 dB (ff_cold, 14 MHz), where the model reads 28.89 dB.

Five planted faults are run in CI, and a sixth by the tests:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ifamp_miller.patch | Miller capacitors cut tenfold | stability_cm, 13.9 to 31.8 degrees (the half-scale trim capacitor across each Rf keeps the differential margin, doc/notes/ifamp-miller-fault-row.md) |
| tests/faults/core_ph2_detour.patch | PH2 taken round the core as a met1 ring, about 141 fF more | core_irr, 19.6 to 20.3 dB |
| tests/faults/combiner_stage_length.patch | combiner R10 drawn at the second stage's length | irr_model, 21.1 to 25.5 dB (below 25 dB at three of the four corners), through the combiner's response in the model bench |
| tests/faults/seq_skip_state.patch | state counter steps from state 2 to state 4 | sequencer_bench, 1213934 failed checks |
| tests/faults/seq_trim_swap.patch | GAIN_TRIM and PHASE_TRIM decoded in each other's place | sequencer_bench, 1378 failed checks |
| tests/faults/trim_phase_sign.patch | the tester's phase correction with the wrong sign | tests/trim.test, which applies it to a copy of meas/trim.tcl and finds every key case's codes wrong |

The combiner alone passes the wanted sequence at -2.90 dB and the unwanted sequence 38.9 dB below it at 16 MHz (`signoff sim signoff/sulharmix.toml combiner --corner tt --samples 0`, schematic, on the widened resistors of doc/notes/combiner-residue.md). `signoff run` skips the core, combiner, loop_check and sideband_settling benches in signoff/sulharmix.toml because no row of that configuration uses them.

## Modes

EN powers the IP down and the register's SIDEBAND bit selects the lower sideband. With EN low a series switch opens IREF, every amplifier bias line is lifted to VDD, the VCM divider is opened, VCM and VBIAS are held at VSS and each amplifier's outputs are pulled to VSS, so the IF network sits at a level set by design (doc/notes/powerdown.md). Every bench feeds IREF from a pfet mirror on VDD with its own compliance limit, so the supply current counts the reference. The sequencer's leakage comes from the stock flow's power report, 2.41 uW at its slow corner and 0.17 uW at its fast corner (flow bench of the CI run), and is added in the datasheet. SIDEBAND crosses the Q path's input branches behind the input capacitors, at the amplifier's virtual ground, with the same switches held straight in the I path (doc/notes/sideband-select.md). The IF output settles within 0.1 dB 117.5 ns after SIDEBAND rises (`signoff sim signoff/sulharmix.toml sideband_settling --corner tt --samples 0`, extracted core).

Runs outside CI (doc/records/powerdown.txt, schematic): at the crossing ff, 85 C, 1.7 V the power-down current reads 0.616 uA, most of it leakage of the test mux drivers and return selectors, which are not switched. With high passives at that crossing the powerdown bench gives no wake-up figure, because the output common modes end 22.5 mV below VCM with the LO off (signoff/pending). With the LO on at tt the gain stands about 0.3 dB below its final value at the 1.9 us wake-up time, and after EN is pulsed low for 200 ns at ss_cold both output common modes are back within 20 mV of VCM in 0.31 us. The model's lower-sideband IRR at tt reads 34.02 dB in the sequencer bench (its tt defaults, `make -f mk/seq.mk seq-test` on commit 447f09a), against 34.31 dB from the transistor chain_lsb bench at tt in the CI run, a difference of 0.29 dB.

## Noise and linearity

The noise bench prints each device group's share of the output noise, and `make twotone` prints IM3 at the RF nodes, the mixer nodes, the amplifier outputs and the IF output. doc/notes/noise-linearity-budget.md holds the budget and the comparison of the attempts. Three levers were tried, each recorded in its own note, and the design now carries the first and the third.

| design (tt, extracted core unless noted) | NF, estimate | IIP3, transistor two-tone at -20 dBm a tone | gain | IRR | power |
|---|---|---|---|---|---|
| before the attempts | 25.94 dB | -3.13 dBm | 7.80 dB | 33.83 dB | 4.30 mW |
| attempt 1, a quieter amplifier (doc/notes/noise-linearity-attempt-1.md) | 23.45 dB | -2.83 dBm | 4.97 dB | 33.79 dB | 4.16 mW |
| attempt 2, a lower-impedance interface at a factor of 2 (schematic, doc/notes/noise-linearity-attempt-2.md) | 25.66 dB | -3.16 dBm | 7.28 dB | 37.02 dB | no figure |
| attempt 3, a DC-decoupled 1 kohm Rin (doc/notes/noise-linearity-attempt-3.md) | 24.96 dB | -5.86 dBm | 12.67 dB | 33.84 dB | 4.30 mW |
| adopted, attempts 1 and 3 with Rf at 8 kohm | 22.07 dB | -2.36 dBm | 6.77 dB | 33.72 dB | 4.16 mW |

With the trim at its reset code, the design's noise at tt (22.2 dB, the CI run) is shared among Rin with its gain trim branches (32.0%), the amplifiers' input pairs with their loads (48.5%), Rf with the phase trim switches (7.6%), the switches and the rest of the core (7.6%), the combiner (2.4%), the output stages (0.9%) and the source (0.6%). Its two-tone run (`make twotone` on the cells of commit 18900e8, tt, extracted core) read IM3 of -55.7 dBc at the RF nodes, -36.2 dBc at the mixer nodes, -35.3 dBc at the amplifier outputs and -35.3 dBc at IFP/IFN, an IIP3 of -2.36 dBm. The model reads -3.29 dBm at tt in the CI run. The two-tone run was not repeated with the trim or mode cells. Both stretch rows stay unmet after the three attempts. The noise is set by an interface whose impedance stays far above the balun's 100 ohm, because a virtual ground at the mixer is out of reach at this power, and the third-order products arise in the switches.

## I/Q trim

The Q path carries a gain trim (binary poly branches beside Rin) and a phase trim (binary MIM groups across Rf), 32 signed codes each, with the I path held at the half-scale setting so both paths load alike. The register's OBSERVE bit keeps the LO on the normal gates in test mode while the mux shows one amplifier output at TEST. In each sideband the tester reads IFIP, IFIN, IFQP and IFQN on that sideband's image tone at the reset codes and with both trims stepped by +8, and meas/trim.tcl subtracts each output pair coherently and turns the eight readings into the codes, turning the inverted Q back in the lower sideband. Each sideband keeps its own codes and combiner offset. doc/datasheet.md gives the steps at each corner and the sequence.

| run (tt, core extracted) | IRR untrimmed | IRR trimmed | codes, gain and phase |
|---|---|---|---|
| upper sideband, without mismatch, the CI run | 33.73 dB (chain bench) | 54.69 dB | -4, +6 |
| lower sideband, without mismatch, the CI run | 34.31 dB (chain_lsb bench) | 44.22 dB | -11, -5 |
| upper and lower sideband with the untrimmed windows (`signoff sim signoff/sulharmix.toml trim` and `trim_lower --corner tt --samples 0`, commit a52c29b, before the 2.4 kohm nulling resistor) | 33.75 and 34.11 dB | 65.72 and 44.48 dB | -3, +6 and -11, -5 |
| 24 mismatch samples outside CI, single-ended readings in the upper sideband (`make trim-montecarlo`, commit 4f371ea), worst | 29.86 dB | 38.33 dB | |
| the same, mean | 34.17 dB | 48.11 dB | |

The trim rows run without mismatch in CI, because one search takes about 48 CPU-minutes on the machine of this release's runs (doc/notes/trim-cpu-budget.md, doc/notes/trim-phase-sign.md). In CI the searches skip the untrimmed windows, which only the combiner offsets and the Monte Carlo record need (TRIM_UNTRIMMED). The differential readings are the trim's third attempt at the mismatch samples that the single-ended readings left below 40 dB (2 of 24). Their Monte Carlo run in both sidebands has not been made, so the row stays in signoff/pending with the second attempt's figures. The phase error of the image reading changes sign between the sidebands, as an LO-path error must, and the gain codes differ too, because the phase trim moves the gain by 0.023 dB a code, so a controller keeps both codes for each sideband.

## Drawn core

layout/sulharmix_core.tcl builds the core in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre (doc/notes/layout-floorplan.md). Every phase net and every gate net is the same drawing shifted by one column pitch. The block is 188.8 by 200.9 um (37930 um2, signoff's sulharmix_core.area_um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.76 to 27.82 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

The capacitances are printed by `tclsh meas/netcap.tcl` from the core's extracted netlist of the CI run. Both spreads are well inside the 1 fF that the phase budget allows. The extraction lowers the gate amplitude from 0.40 V on the schematic to 0.36 V peak at tt, which is below the 0.38 V of the plan's budget, and the core bench holds it to the plan's 0.30 V floor at every corner (gate_swing, a row of the core's configuration). Every resistor's guard ring is tied to the VSS spine by metal: li bridges join the octature resistors' rings across their 0.37 um gaps under an m1 rail, each stage resistor's ring drops to that rail in m1, and a second m1 rail crosses the bias resistors with contacts on both sides of each ring.

![core layout](doc/sulharmix_core.png)

The crossings of the specification's ranges (ss at -40 C and 1.7 V with low passives, ff at 85 C and 1.7 V with either) are recorded in doc/crossings.md, from a run on the schematic at commit 78a9986, where every block met every row. The lowest differential loop margin falls at ff_hot_low (53.0 degrees with no mixer switch conducting) and the lowest gain at ff_hot_high (4.72 dB). A 200-sample mismatch run of the chain at tt (doc/montecarlo.md) was made on the schematic at commit 5945f2c, before the quieter amplifiers and the DC-decoupled Rin, and its per-sample figures are in doc/records/montecarlo.txt. For the present design the trim's Monte Carlo record takes its place (doc/records/trim_montecarlo.txt), with the untrimmed IRR of each sample beside the trimmed.

## Set-up and use

The project needs the EDA tools of the machine on PATH: xschem, ngspice with XSPICE d_cosim, Icarus Verilog (iverilog, vvp), Magic, netgen, KLayout, Yosys, OpenROAD and the sign-off command `signoff`, and OpenROAD-flow-scripts in $FLOW_HOME for the flow bench. The kit is sky130A under $PDK_ROOT. `signoff` judges the design, and only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make all` | netlists the schematics, builds the sequencer and draws the core (build/layout/sulharmix_core.gds) |
| `make chain` | runs the chain, idle, loop, testmode and noise benches at tt, each printing its figures |
| `make core` | runs the core bench at tt |
| `make check` | the test command: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending, then runs the measurement tests |
| `make crossings` | each block's shortest bench at the three crossings, on the schematic (about 9 CPU-minutes) |
| `make montecarlo` | the chain at tt on 200 mismatch samples, on the schematic (about 5 CPU-hours) |
| `make trim-montecarlo` | the trim search in each sideband at tt on mismatch samples with the core extracted and the untrimmed windows, summarised by `tclsh meas/montecarlo.tcl -bench trim` and `-bench trim_lower` (about 48 CPU-minutes a sample and sideband on the machine of the last CI run; TRIM_SAMPLES sets the count) |
| `make trim-temperature` | the trim search on two samples at 27 C, then its codes on the same samples at -40 and 85 C |
| `make combiner-residue` | the combiner alone without mismatch and on 12 samples at tt, each sample's residue below its wanted response (doc/records/combiner_residue.txt) |
| `make plot` | renders doc/sulharmix_core.png from the GDS with KLayout's Python module |
| `make model` | runs the model bench at tt (about 6.5 CPU-minutes) |
| `make twotone` | the transistor two-tone run of the chain at tt, -20 dBm a tone, against which the model's IM3 is recorded (about 4 CPU-minutes) |
| `make datasheet` | the datasheet's plots (doc/*.png), from the sign-off run of `make check` in build/signoff, the committed records and fresh loop, testmode and model runs at tt |

CI calls `make all` and `make check` through .ci/run. `make datasheet` plots with matplotlib from Debian's package python3-matplotlib for /usr/bin/python3, and installs that package when it is missing.

## Benches

| bench | deck | what it runs |
|---|---|---|
| chain | benches/chain.sp, meas/chain_post.tcl | LO on, wanted tone (2.456 GHz, -30 dBm) from the operating point with 0.2 us settling, then the image (2.424 GHz) with 0.1 us, each read over a 250 ns window |
| idle | benches/idle.sp, meas/idle_post.tcl | supply ramp in 100 ns with the LO on and RF terminated, read over 0.9 to 1.15 us |
| loop | benches/loop.sp | Tian probes at OUTP and OUTN of the I amplifier, with the Q amplifier, the combiner and its load, each loop with the mixer source driven through 300 ohm and then with a kit switch in series turned off, the lower margin judged (doc/notes/ifamp-loop-method.md, doc/notes/ifamp-open-source-margin.md) |
| loop_check | benches/loop_check.sp | the loop bench's probes on a two-pole loop of controlled sources and kit passives, against its exact return ratio |
| testmode | benches/testmode.tcl with testmode_tran.sp, testmode_ac.sp, testmode_circuit.spice and meas/testmode.tcl | the sequencer in d_cosim loads test mode, mux code 6 and 16 clocks a state at 8 MHz, TEST is read in each state, then eight .ac analyses give the reference (doc/notes/testmode-cosim-restart.md) |
| noise | benches/noise.sp, meas/noise_post.tcl | .noise at 16 static LO states with each device's share, an estimate (doc/notes/noise-estimate.md, doc/notes/noise-linearity-budget.md) |
| core | benches/core.sp, meas/core_post.tcl | the core with its LO source and the balun, loaded by both IF amplifiers, the combiner and the bias block, read over 200 to 450 ns (signoff/sulharmix_core.toml) |
| combiner | benches/combiner.sp, meas/combiner_residue.tcl | one combiner driven by the wanted and then the unwanted sequence at 16 MHz, both responses printed as complex values, and each mismatch sample's residue against the nominal run (`make combiner-residue`) |
| trim_steps | benches/trim_steps.sp | both amplifiers with their feedback cells, the combiner, its load and the open test mux, driven through 300 ohm and the mixer shunts, one .ac at 16 MHz for each gain code and each phase code with the other at 0, Q read against I (doc/notes/trim-circuit.md) |
| sequencer | mk/seq.mk, tests/seq | the model and the sequencer in Icarus: the register loaded through SDI, the eight states with a 1 MHz tone, each state's gates, mux path and TEST amplitude checked, the restart, reload and TEST_EN cases, the reset value, readback with SDO fed back to SDI, trim-only reloads, and the observe state, in which TEST must show the model's own IFIP or IFQP with the LO running and each trim code must move the model's Q path by its steps. The reset test counts unknown outputs of the sequencer and the model. |
| trim, trim_lower | benches/trim.tcl, benches/trim_search.sp, meas/trim.tcl, meas/trim_search.tcl | the tester's trim in the upper or the lower sideband, in one ngspice process driven through a pipe: the eight observe readings at TEST (IFIP, IFIN, IFQP, IFQN) on the sideband's image tone at the reset codes and stepped, the codes from meas/trim.tcl, and the trimmed chain with the mux open, in one transient that stops for each change; with TRIM_UNTRIMMED set the chain also runs untrimmed, for the combiner's residue (doc/notes/trim-cpu-budget.md, doc/notes/trim-phase-sign.md) |
| chain_lsb | benches/chain_lsb.sp, meas/chain_post.tcl -sideband lower | the chain bench with SIDEBAND high, the wanted tone at 2.424 GHz and the image at 2.456 GHz |
| powerdown | benches/powerdown.sp, meas/powerdown_post.tcl | EN low with the amplifier outputs held high by initial conditions, EN rising at 0 (wakeup_high_us), EN falling at 10 us, the supply current over 13 to 15 us (pd_current_ua), and EN rising at 15 us (wakeup_us), LO off (doc/notes/powerdown.md). The wake-up figures are measured with EN rising 5 us after it fell, while the RF port's coupling capacitors (20 pF a side in the benches) still hold their running level. After a longer power-down the mixer nodes must recharge them through the switches, and the wake-up takes longer. |
| sideband_settling | benches/sideband_settling.sp, meas/settling.tcl | SIDEBAND rising mid-transient with the 2.424 GHz tone, the IF amplitude in one-cycle windows; no row, run outside CI (doc/notes/sideband-select.md) |
| model | benches/model.tcl with model_blocks.sp, channel.sp, model_tb.sv and meas/model.tcl | the core bench at -30 and -15 dBm, the amplifiers' .ac response over 1 to 40 MHz and level sweep, the combiner's four single-input responses, the chain with tones at 14 and 18 MHz from twice the LO and then their images with the test-mode switch gain, the trim steps from a four-code .ac of the trim_steps circuit (benches/model_trim.sp), the model in Icarus (IRR, two tones of -20 dBm at 15 and 17 MHz above twice the LO, and the channel tones), and the transistor chain at the same corner (doc/notes/model-channel.md) |
| flow | flow/flow.tcl, config.mk, constraint.sdc | rtl/sulharmix_seq.sv through the stock OpenROAD flow on sky130_fd_sc_hd at 20 ns with a 5% derate, repaired at the slow and fast corners, then the flow's KLayout DRC |
| twotone | benches/twotone.sp, meas/twotone_post.tcl, mk/twotone.toml | the transistor chain with two tones of -20 dBm, IM3 at the RF nodes, mixer nodes, amplifier outputs and IF output, outside CI (`make twotone`) |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the sources of their netlists |
| spice/ | hand-written SPICE above the leaf cells (sulharmix_core, sulharmix) |
| layout/ | the core's Magic Tcl script and its plot script |
| benches/ | ngspice decks and the bench sources (LO, balun) |
| meas/ | measurement code in Tcl (IRR, idle, noise, testmode, model, net capacitance, Monte Carlo summary, crossings table) and the command benches' deck runner |
| mk/ | make fragments for the sequencer, the layout, the crossings, the Monte Carlo run, the two-tone run and the datasheet |
| rtl/ | the sequencer and the real-number model in SystemVerilog |
| flow/ | the sequencer's stock-flow script, its configuration and its SDC |
| tests/ | measurement tests (tcltest), sequencer benches, planted faults in tests/faults, test inputs in tests/cases written by tests/make_cases.tcl |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its plots with their generator (doc/plot.py), design review table, crossings and Monte Carlo records, design notes |

## CPU time

Each ngspice run uses one thread. The CI run (.ci/run on a clean clone of commit 447f09a, with an empty HOME, on an eight-core machine with nothing else running) took 47.3 minutes of wall time and 238.0 CPU-minutes of user and system time (236.5 and 1.5), both configurations, the planted faults, the builds and the measurement tests included. That is over the plan's 30 minutes and 170 CPU-minutes. The planted faults run after the main benches and took 1342 s of the 47 minutes, most of it the planted combiner fault, which reruns the whole model bench at every corner (four runs of about 660 s, 44 CPU-minutes). The two configurations run side by side and the longest benches are queued first, so the core's checks fill cores that the model and trim runs leave idle.

The time of each run below is the time from its first file to its last in the CI run, with up to eight runs sharing eight cores, so it is wall time under load. The last column is from the CI run of commit 9b035f9, on a machine on which every run took two to four times as long.

| bench | runs | time a run | in the CI run of commit 9b035f9 |
|---|---|---|---|
| model | 4 corners, and 4 more for the planted combiner fault | 633 s, 664 s for the fault | 1305 s |
| trim, trim_lower | 1 each (tt, no mismatch, no untrimmed windows) | 506 s, 510 s | 1234 s, 1236 s |
| chain | 4 corners and 12 samples | 254 s | 643 s |
| chain_lsb | 4 corners | 190 s | 437 s |
| idle | 4 corners and 12 samples | 139 s | 282 s |
| flow | 1 | 112 s | 218 s |
| powerdown | 4 corners | 44 s | 102 s |
| testmode | 12 samples | 34 s | 63 s |
| noise | 4 corners | 26 s | 57 s |
| trim_steps | 4 corners | 18 s | 40 s |
| sequencer | 1, and 2 more for the planted faults | 17 s, 27 s and 16 s for the faults | 26 s |
| loop | 4 corners, and 4 more for the planted fault | 4 s | 3 s |
| core configuration | DRC, LVS, extraction, 4 corners and 4 more for the planted fault | 4.4 minutes of wall time beside the other configuration | 4.2 minutes, run on its own |

The loop bench runs each loop in two source states, which doubles its .ac runs and leaves it at a few seconds a corner.

The modes add the lower-sideband chain (4 runs), the second trim search, the power-down bench (4 runs) and 32 MOS devices in every transistor run (the sideband and hold switches and their inverters, and the power-down switches). Against the plain chain point, the sideband and hold switches made a chain run at tt 26% slower (798 s against 633 s, side by side, doc/notes/sideband-select.md). The trim searches dropped their untrimmed windows in CI, which only the combiner offsets and the Monte Carlo record need. A 20 ps step limit for the chain-type transients was measured and not taken, because it moved the gain by 0.043 dB against the 0.02 dB allowed (doc/notes/chain-step-limit.md). The split of the model bench, which would take the planted combiner fault off the full model bench, needs a change to the locked limits (signoff/pending, model_bench_split). The next lever is half the trim's switches, with differential shunts at the midpoint of a split Rin (doc/notes/trim-cpu-budget.md), which would take back most of the 20% that the trim cells cost every transistor run.

Before this release, a lone model run at tt took 389 s of user and system time (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, on the model's own commits before the adopted design), within the plan's 7 CPU-minutes a corner. About 175 s of it is the channel transient, about 141 s the transistor chain, about 70 s the two core runs, and a few seconds the amplifier and combiner deck, the fits and the Icarus runs. The model runs in Icarus at about 0.4 simulated microseconds per CPU second at its 10 ps step. A lone chain run at tt with the extracted core took 141 s with the trim cells against 118 s without, the two decks run side by side (doc/notes/trim-cpu-budget.md), above the 2 CPU-minutes a point that the plan allows the chain, while the whole run stays inside its budget. A lone trim search at tt took 377 s of user and system time on commit 4021b5e, whose transient was 0.1 us shorter than the present one.

The chain settles for 0.2 us before the wanted window and 0.1 us before the image window. A run at tt outside CI with 0.5 us before each window (the chain deck with its tone switch and windows moved, in a scratch configuration, extracted core, on the tree of commit 39d8248, before the adopted design) gave 33.838 dB and 7.7974 dB against 33.829 dB and 7.7973 dB in the CI run of that time. The chain transient runs with a 10 ps step limit. On the adopted design with the core extracted, a run at tt with a 5 ps limit (the chain deck with only its step limit changed, in a scratch copy of commit abf892b, whose circuits and chain bench are those of 6be0258) read 33.722 dB and 6.7654 dB, against 33.722 dB and 6.7681 dB with 10 ps. The idle transient runs with a 20 ps limit, which at tt on the schematic gave the same power and common mode as 10 ps and LO leakage within 0.1 dB. That idle check was not repeated on the adopted design.
