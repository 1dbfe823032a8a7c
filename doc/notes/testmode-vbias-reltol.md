# Test-mode VBIAS check and the operating-point tolerance

The testmode bench runs its transient and its .ac reference as two decks of one run, and fails when VBIAS in any state's operating point differs from the transient's by more than 0.1 mV. With the DC-decoupled Rin in place, sample 12 at tt failed in the CI run: the operating point of state 7 read 1.13363 V, where states 0 to 6 and the transient read 1.13347 V.

The 0.16 mV lies inside ngspice's default convergence tolerance (reltol 1e-3 of 1.13 V). The mixer nodes now reach their DC level through 20 kohm and the 30 pF input capacitors block the path through Rin, so Newton's iteration took a different path in that state and stopped early. It was not a second mismatch sample.

The .ac deck (benches/testmode_ac.sp) now runs with reltol 1e-5. All 12 samples then agreed within the 0.1 mV (a scratch run of the testmode bench on the 12 samples at tt).
