# Switch gate contacts

Magic's nfet procedure takes w as the width of one finger, so a switch of W 10 and nf 2 in the schematic is drawn with w 5 and nf 2. The first trial placement was drawn with w 10, which gives twice the width. LVS would have caught it, but the switch row had been planned around 10 um fingers and was replanned before it was drawn.

At L 0.15 there is no room for a full row of poly contacts, so the procedure contacts the fingers alternately, the first at the bottom and the second at the top. Each finger then has one met1 pad of 0.29 by 0.23 um, which is below the met1.6 minimum area of 0.083 um2, and Magic's DRC of a bare device reports both pads. In the core the pads are joined by the gate's met1 H (a strap over the top pads of both switches, one under the bottom pads and a bar between them), which connects both fingers and clears the area rule. The dummies cover their pads with the met1 bars that tie them to VSS.
