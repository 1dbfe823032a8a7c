Design review
=============

Findings on the plan, with the fix taken into the architecture and the test or run that covers each. "Met on the schematic" means met by the named bench in signoff run on the schematic netlists with estimated wire loads. "Met with the core extracted" means the same run with the drawn core's extracted netlist in place of its schematic.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
   * - R1. Gain budget could not close with VBIAS above threshold
     - serious
     - VBIAS about 100 mV below the replica threshold, Rin at least four times the mixer source, block gain budget. Since the DC-decoupled input, Rin is 1 kohm behind 30 pF and the offset no longer bounds it
     - chain gain_db at every corner, with mixer_db, ifamp_db and combiner_loss_db beside it (met with the core extracted)
   * - R2. Test-mode reference taken at the reset state
     - serious
     - eight .ac analyses, one per state, each with one gate at VDD and seven at VSS, read differentially at the amplifier outputs
     - testmode agreement_db on 12 samples, with each state's return voltages printed (met with the core extracted)
   * - R3. IF amplifier input pair had no headroom at ss
     - serious
     - pfet_01v8_lvt input and CMFB pairs
     - loop tail_margin_mv at every corner, and chain gain_db at ss_cold (loop met on the schematic, chain met with the core extracted)
   * - R4. A chain stuck at a rail passes every row
     - serious
     - idle prints startup_mv, held to 50 mV
     - idle startup_mv at every corner (met with the core extracted)
   * - R5. High-impedance octature network and no layout term in the IRR budget
     - serious
     - 0.38 V at the gates from about 700 ohm, phase nets matched within 1 fF, taps and midpoints drawn alike
     - core_irr (core irr_db on the extracted core at every corner, with phase_spread_deg beside it), chain irr_db at every corner with the core extracted, and the phase and gate net capacitance of the extraction printed by meas/netcap.tcl (see the README for the figures and their runs)
   * - R6. CI did not fit two cores
     - serious
     - short settling from the operating point, 170 CPU-minute budget
     - CPU time of each bench and of the whole run, recorded in the README from the CI run, and one chain run at tt with 0.5 us of settling before each window (IRR within 0.005 dB, gain within 0.001 dB)
   * - R7. Output stage compressed into the combiner
     - minor
     - class AB or 0.5 mA a branch, combiner stages near 1 and 2 kohm; since the quieter amplifiers, 310 uA a branch into a combiner of 2 and 4 kohm
     - model iip3_dbm at every corner in the CI run of commit 6be0258, with each amplifier's compression from its own level sweep (0.73 V differential at 1 dB at tt) and the mixer's from the core bench at -15 dBm. The stretch +5 dBm is not met (-3.3 to -2.7 dBm). One transistor two-tone run of the chain outside CI (`make twotone`, tt, extracted core, -20 dBm a tone, the cells of commit 18900e8) read IM3 of -35.3 dBc at IFP/IFN, -35.3 dBc at the amplifier outputs and -36.2 dBc at MIP/MIN, an IIP3 of -2.36 dBm, so the output stage adds less than 1 dB to the switches' products
   * - R8. Even and odd phases had unequal source resistance
     - minor
     - odd arms of 120/17 units
     - core phase_spread_deg, printed beside core_irr on the extracted core at every corner
   * - R9. Test mux not gated by TEST_EN, code 7 undefined
     - minor
     - mux enabled only with TEST_EN, code 7 open
     - sequencer bench cases (met), chain bench with the tester load on TEST (met with the core extracted)
   * - R10. Crossings of the ranges not planned
     - minor
     - make targets for each block's shortest bench at the crossings
     - `make crossings` at ss_cold_low, ff_hot_high and ff_hot_low, on the schematic, recorded in the crossings table (doc/crossings.md)
   * - R11. IRR expression blind to the I/Q order
     - minor
     - phase error signed against the upper-sideband sequence
     - IRR measurement tests with I and Q swapped (pass)
   * - R12. Combiner IRR share overstated
     - minor
     - budget carries 38.8 dB
     - combiner bench (signoff sim, tt, schematic): 38.8 dB, and the combiner's network fitted arm by arm from its four single-input responses in the model bench at every corner of the CI run, which the model's IRR carries
   * - R13. Test mux on the mixer nodes cannot see the IF path
     - serious
     - the mixer outputs are MIP to MQN and the amplifier outputs IFIP to IFQN, the mux taps IFIP to IFQN, and the .ac reference is read differentially there
     - testmode agreement_db on 12 samples (met with the core extracted), and one run outside CI with the Q-path Rf pair 5% low, where TEST and the reference both read -0.436 dB
   * - R14. Tester cannot know the active state
     - serious
     - bit order fixed, all fields update together on the first CLK edge after SEN falls, which clears the dwell counter and restarts state 0, readings timed from the pins
     - sequencer bench restart cases (met), testmode bench timing its readings from CLK edges after the load (met with the core extracted)
   * - R15. Loops inside the amplifier would not cross the break
     - serious
     - CMFB acts on the first-stage loads, the output stage has no bias loop, Rin and Rf sit in their own cell so every loop passes through OUTP and OUTN
     - loop dm_margin_deg and cm_margin_deg at every corner, broken at OUTP and OUTN (met on the schematic), and the schematic split into sulharmix_ifamp and sulharmix_iffb
   * - R16. A reset might draw a new mismatch sample
     - serious if so
     - the transient and the .ac reference run as two decks of one testmode run, with the same corner and seed, because Icarus cannot restart within one ngspice process. VBIAS is printed in the transient and in each .ac, and the run fails when they differ by more than 0.1 mV
     - testmode bench on 12 samples, with the .ac operating points held to reltol 1e-5 since the DC-decoupled input (doc/notes/testmode-vbias-reltol.md)
   * - R17. A reload with a smaller DWELL could leave state 0 running
     - minor
     - the load edge clears the dwell counter
     - sequencer bench case reloading from DWELL 15 after 30000 cycles to DWELL 3, checked on each of the next 80 edges (met)

Beyond the specification
------------------------

Findings on the plan's work beyond the specification (noise, linearity, the model across the channel and the trim). R27 and R28 were found while the trim was built.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
   * - R18. A reading with the LO off cannot see the phase error that the trim must remove
     - serious
     - readings in test mode with the LO running (OBSERVE), mux gates widened to a 150 MHz pole, the combiner's residue as a fixed offset from a named tt run
     - the trim search (benches/trim.tcl), which prints the observe readings, the codes, the untrimmed and trimmed IRR and the observe error beside the differential error, without mismatch in the CI run (row trimmed_irr) and on 24 mismatch samples outside CI (doc/records/trim_montecarlo.txt); the mux taps at 115 ohm, a pole near 137 MHz with the tester load (testmode bench at tt, doc/notes/testmode-mux-pole.md)
   * - R19. A trim whose reset code is mid-scale would be set to full scale by every bench
     - serious
     - signed trim steps about mid-scale, so all zeros means no trim, and readback recirculates SDO into SDI
     - the sequencer bench's cases for the reset value, readback with SDO fed back to SDI and a reload of the trims alone (tests/seq), and every locked row of the CI run with the trim pins tied low
   * - R20. Two more chain runs a corner broke the CPU budget
     - serious
     - one transient carries both wanted tones in one 500 ns window and both images in the next, with the model bench budgeted at 7 CPU-minutes a corner
     - benches/channel.sp in the model bench at every corner of the CI run, and the CPU time of the model bench and of the whole run in the README
   * - R21. A symmetric combiner in the model would hide the planted combiner fault
     - serious
     - each arm's R and C fitted on its own from the four single-input .ac responses
     - the planted combiner fault (tests/faults/combiner_stage_length.patch) failing irr_model at every corner of the CI run
   * - R22. A current-mode interface cannot be had at this power
     - serious
     - the lever is dropped, and the attempts are a quieter amplifier, a lower-impedance interface and a DC-decoupled Rin
     - the noise budget and the three attempt notes (doc/notes/noise-linearity-budget.md and noise-linearity-attempt-1.md to -3.md), with their tt runs on the extracted core
   * - R23. The model's image rejection is right at 16 MHz only
     - serious
     - each amplifier's poles and zeros and each combiner arm in the model, checked against the transistors at 14 and 18 MHz
     - the project's rows model_channel_irr (at most 2 dB) and model_channel_gain (at most 0.5 dB) at every corner of the CI run
   * - R24. The Monte Carlo records hold totals at the amplifier outputs only
     - minor
     - each sample's phase at the mixer nodes is recorded beside the amplifier outputs
     - the trim Monte Carlo record (doc/records/trim_montecarlo.txt, 24 of the 200 samples, R28), with each sample's I/Q phase at the mixer nodes beside the amplifier outputs
   * - R25. A gain step moves the Q path's phase through its loop gain
     - minor
     - the trim algorithm includes the phase that a gain step brings
     - the trim_steps bench, which prints the phase that the gain range moves at every corner of the CI run, and the cross terms b and c in meas/trim.tcl with their tests (tests/trim.test)
   * - R26. More coupling capacitance gains little swing and slows VBIAS
     - minor
     - the coupling capacitors stay at their size
     - the factor-2 interface of attempt 2 (doc/notes/noise-linearity-attempt-2.md), whose idle run failed its VBIAS settling check with the coupling capacitors doubled, and the core bench's gate_amplitude_v held to 0.30 V at every corner of the CI run in the core's configuration
   * - R27. The trim circuits and the trim search broke the CPU budget
     - serious
     - the search runs as one transient that stops for each of the tester's changes, and CI runs it without mismatch, with the samples run outside CI and recorded (doc/notes/trim-cpu-budget.md)
     - the CPU time of the whole CI run in the README, and the trim Monte Carlo record, whose seeds 1 to 12 are those of irr_mismatch
   * - R28. Readings of the wanted tone assume that the random phase error lies in the LO path
     - serious
     - the tester reads the image tone, whose Q-to-I ratio is the one that the trim nulls, so the correction opposes the reading wherever the error lies (doc/notes/trim-phase-sign.md)
     - the trim Monte Carlo record, in which the mixer-node phase holds the mean error and the amplifiers hold the spread, and the trimmed IRR on every sample of it
   * - R29. One set of trim codes cannot serve both sidebands
     - serious
     - the tester trims in each sideband on its own image tone and keeps a phase code and a combiner offset for each; meas/trim.tcl turns the inverted Q back in the lower sideband and can hold the upper sideband's gain code
     - the trim search in each sideband at tt in CI (rows trimmed_irr and trimmed_irr_lower, 54.69 and 44.22 dB with codes -4, +6 and -11, -5 in the CI run of commit 447f09a), and tests/trim.test, where the upper sideband's phase code leaves twice the LO-path error in the lower; the samples of the trim record have not been run in both sidebands (signoff/pending)
   * - R30. Power-down would still draw the reference current
     - serious
     - a series switch opens IREF, the bench's reference is a pfet mirror with its compliance limit, and the power-down row counts every current from VDD; the sequencer's leakage comes from the flow's power report
     - the powerdown bench's pd_current_ua at every corner of the CI run (at most 0.023 uA), 0.616 uA at the ff 85 C crossing outside CI, and the flow bench's leakage figures (2.41 and 0.17 uW) in the datasheet
   * - R31. The IF network floats in power-down, and checks would pass an IP that stays off
     - serious
     - the amplifier outputs are pulled to VSS in power-down, the wake-up end values must show the IP running, the wake-up also starts from the outputs held high, and the idle bench holds VCM
     - the powerdown bench's wakeup_us (met, 1.62 to 2.07 us) and wakeup_high_us (3.83 us at tt, 5.16 and 5.42 us at ss_cold and ss_hot, unmet and in signoff/pending) at every corner of the CI run, and idle vcm_error_pct at every corner and on 12 samples (within -1.38%)
   * - R32. The CPU plan dropped the circuit fault that moves a model figure
     - serious
     - the combiner fault stays on irr_model. The split of the model bench is not made, because the locked rows irr_model, iip3 and model_agreement all name figures of the one bench "model"
     - the README's CPU table by bench, and the planted combiner fault on irr_model in the CI run
   * - R33. The rule for widening the combiner's resistors could never be met
     - serious
     - each sample's residue, its unwanted-sequence response less the nominal one, is judged against 46 dB below the wanted response; at W 1 the worst of 12 samples read 45.98 dB, so the resistors were widened to W 2.85
     - `make combiner-residue`, recorded in doc/records/combiner_residue.txt
   * - R34. A register of the wrong width could pass the testmode bench on noise
     - minor
     - the testmode bench shifts the register's width, read from the RTL, and its readings fail below 1 mV
     - testmode agreement_db on 12 samples, and tests/testmode.test
   * - R35. The top-level nets keep estimated wire loads until the top level is drawn
     - minor
     - the estimated loads stay in spice/sulharmix.spice
     - every transistor run of the chain
   * - R36. SIDEBAND changes the sign of every Q reading and needs settling
     - minor
     - the tester takes the sign from the register, meas/trim.tcl turns it back, and the settling after a change of SIDEBAND is measured
     - tests/trim.test and the settling run recorded in doc/notes/sideband-select.md
   * - Differential loop margin of 35 to 47 degrees with no mixer switch conducting
     - serious
     - Miller nulling resistor raised to 2.4 kohm, zero near 80 MHz
     - loop bench with its source open and driven, the lower margin judged (doc/notes/ifamp-open-source-margin.md)
