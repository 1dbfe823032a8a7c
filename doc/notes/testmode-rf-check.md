# Test mode against a Q-path gain error

Test mode must see the IF path and not only the switches, so the testmode bench was run once outside CI with the Q amplifier's feedback resistance 5% low. In a scratch copy of the project, the Q instance of sulharmix_iffb was replaced by a copy whose two Rf resistors (OUTN to INP and OUTP to INN) are 46.265 um long instead of 48.7 um. Both resistors of the pair were shortened, because shortening one alone moves the differential gain by half as much.

| reading at tt, nominal sample, schematic | value |
|---|---|
| mismatch at TEST | -0.436 dB |
| reference mismatch from the eight .ac analyses | -0.436 dB |
| agreement | 0.0007 dB |

The run was `signoff sim signoff/sulharmix.toml testmode --corner tt --samples 0` in that copy, with the two-deck testmode bench. Both readings move by the expected amount (a 5% gain step is 0.45 dB, and the resistor ends make the change in resistance slightly less than 5%), and they agree. With the unchanged cells the same run reads 0.0005 dB at TEST.
