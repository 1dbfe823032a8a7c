# Drift in the test-mode reading windows

In the 12-sample testmode run at tt on commit f141abc, sample 8 read a test-pin mismatch of -0.122 dB against -0.035 dB from the .ac reference, so its agreement was 0.088 dB. The other samples read 0.001 to 0.058 dB. The mux is not the cause, because the same draws with the W 4 taps read 0.087 dB.

The TEST record of sample 8 drifts in every reading window, by about +0.55 mV/us in the I states and -0.73 mV/us in the Q states. The outputs of the two amplifiers also sit about 30 mV apart in test mode in this sample (0.576 V for I, 0.605 V for Q). Each state change moves the DC of the mixer nodes, which return to the output common mode through the 20 kohm bias resistors into CMS, and that settling takes several microseconds against the 2 us of a state. The tone fit of meas/testmode.tcl has no slope term, so part of the drift is read as tone amplitude, with opposite signs in the I and Q states. A least-squares fit with an offset, a slope and the 1 MHz tone reads the same windows as -0.025 dB, within 0.01 dB of the reference (a scratch script on testmode.txt of that sample).

The row holds (0.2 dB at most), and nothing was changed. A slope term in the fit, or a longer settling before each window, would remove most of the spread. The first is in meas/testmode.tcl with its tests in tests/testmode.test, and the second in benches/testmode_tran.sp, which belongs to the sequencer work.
