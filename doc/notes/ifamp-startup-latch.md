# IF amplifier held at VDD at ss_cold

The first loop run at ss_cold found an operating point with both outputs at 1.57 V, the input pair cut off and no unity crossing in either loop. With the outputs high, Rf lifts both inputs to near VDD, so the pfet input pair carries no current and nothing pulls the first-stage outputs up, while the CMFB has already turned the loads off. The state is a valid DC solution, so a supply ramp could settle there too. No transient was run on it here.

A keeper (MKEEPP and MKEEPN, 5 uA each from the bias diode) now feeds each first-stage output. When the pair is cut off, the keeper lifts the driver gates, the outputs fall, and the input pair turns on again. The loads are sized to sink the pair current and the keeper current together. The loop bench finds the normal operating point at all four corners since.

A later trial split each load into a fixed part and a CMFB-controlled part. The fixed part sank more than the keeper supplied, so the same state came back at tt, and that split was dropped.
