# IF amplifier loop break

The differential and common-mode loops of sulharmix_ifamp close entirely inside the cell, because Rin, Rf and the common-mode sense sit between internal nets and the pins are fixed (`INP INN OUTP OUTN VCM IBIAS VDD VSS`). A Tian probe needs a series voltage injection at the break point, and a testbench cannot cut an internal net from outside the subcircuit.
ngspice does accept a top-level element on an internal net written as `xamp.net` (a current source into `x1.mid` of a two-resistor test subcircuit moved that node by the expected 0.5 V), so the shunt current injection of the method can reach the loop.
The series injection is still open. One way is a break at a pin, which would need the pin list to change. The other is an equivalent injection across the feedback resistor, which depends on its corner value.
