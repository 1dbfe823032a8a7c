# IF amplifier loop break

The IF amplifier is split into two cells so that every loop can be broken from the testbench. sulharmix_ifamp holds the transistors, the Miller capacitors and the CMFB error amplifier, and sulharmix_iffb holds Rin, Rf and the common-mode sense resistors. The CMFB acts on the first-stage loads and the class-A output stage is biased from a fixed mirror, so the differential loop and the common-mode loop both leave the amplifier at OUTP and OUTN and return through sulharmix_iffb.

The loop bench therefore breaks both loops at the output pins. A 0 V source in series with each output and a current source at the far side of each break form the Tian probe, and the product netlist carries no probe element. An earlier plan placed Rin and Rf inside the amplifier, where the loops closed within the cell and no series injection could reach them from outside.

A capacitor or resistor added inside sulharmix_ifamp between an output and CMS, or between the two outputs, would close a path that does not cross the break and that the bench would not see. Parts of the sense network therefore belong in sulharmix_iffb.
