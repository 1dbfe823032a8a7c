# Miller fault read on the common-mode loop

With the trim circuits in the feedback cells, the planted Miller fault (tests/faults/ifamp_miller.patch, the Miller capacitors cut tenfold) no longer failed the differential margin. A scratch copy of commit cf37351 with the patch applied read 66.2 degrees differential and 4.3 degrees common mode at tt, and 64.1 and -1.1 degrees at ff_cold (`signoff sim signoff/sulharmix.toml loop`, schematic).

The cause is the half-scale phase trim. Its 122 fF across each 8 kohm Rf puts a zero in the differential feedback factor near 160 MHz, which gives back the phase that the smaller Miller capacitor takes away. The common-mode loop does not pass through Rf and loses its margin as before.

The fault entry now expects stability_cm. The design is unchanged, and the patch's first lines say which loop fails.
