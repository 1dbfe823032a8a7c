# Bias start-up after the supply ramp

The first idle runs read their window from 600 to 850 ns, 500 ns after the end of the 100 ns supply ramp. Split into halves, that window showed the supply power still rising from 3.38 to 3.97 mW at tt, so offset, leakage and power were taken from a chain that had not come up. A run with the LO off and a 30 us transient found two slow nodes. VBIAS took about 6 us to settle, because it charges the eight 0.49 pF gate-coupling capacitors and its own 2 pF through the 19 kohm bias resistors with only the replica's 2 uA, and each amplifier's IBIAS line, which holds about 15 pF of pfet gate, took about 0.9 us at 9.5 uA.

The bias block now runs the replica and the drop resistor at 20 uA each (replica nfet_01v8_lvt W 20 in four 5 um fingers, the same current density as before, and 3.9 kohm for the same 77 mV drop), and a matched 20 uA sink returns the replica current from VCM so the divider does not carry it. Each amplifier's bias current is 19 uA into a diode of twice the width, so every branch current is unchanged and the IBIAS line charges twice as fast. VBIAS now settles within 0.5 mV by 0.9 us after the start of the ramp at tt and ss_cold, and the supply power by 0.5 us. The cost is about 70 uW, and VCM sits 4 mV lower at tt (0.597 V) because the sink and the replica do not match exactly.

The idle bench now reads 0.9 to 1.15 us and fails its run when the supply power moves by more than 1% or VBIAS by more than 1 mV between the two halves of the window, so an unsettled window can no longer give figures. The step limit of the idle transient was raised from 10 to 20 ps, which gave the same figures at tt (power 4.3005 mW in both, startup 3.643 mV, leakage 121.9 and 122.0 dB) in half the time.
