# Core floorplan

The drawn core (layout/sulharmix_core.tcl) is built in eight columns on a 22.2 um pitch, one for each phase, in the order PH0, PH1, PH2, PH3, PH7, PH6, PH5, PH4 from the left. I and Q columns alternate, and each antiphase pair of columns (0 and 4, 2 and 6, 1 and 5, 3 and 7) lies symmetric about the centre. From the top, a column holds one octature capacitor, the track channel of the octature network, three res_high_po_5p73 slots on a 7.4 um pitch, the coupling capacitor, the two switches of its gate between two dummies, the bias resistor and two IF shunt units.

The two resistors that form a phase node (16.4 and 41.1 um for an even phase, two of 23.66 um for an odd one) stand side by side with their phase ends aligned. Both heads are joined by the same met1 strap and stacked to met4 at the column centre, and the met4 drop lands on the coupling capacitor's top plate below. The gate leaves the bottom plate on met3 straight down to a met1 H that joins the alternately contacted fingers of both switches and continues to the bias resistor. Every phase net and every gate net is therefore the same drawing shifted by one pitch. The switch sources and drains rise on met2 to met3 buses above the row. The IF buses are tapped at both ends and RF is fed from the middle.

| port | layer | place |
|---|---|---|
| LOP, LON | met2 | left end of the octature channel |
| RET0..RET7 | met1 | bottom edge, below each bias resistor |
| RFP, RFN | met2 | bottom edge, at the centre |
| MIP, MIN, MQP, MQN | met3 | left end of the IF channel |
| PH0..PH7 | met4 | phase drop above each coupling capacitor |
| G0..G7 | met3 | gate riser below each coupling capacitor |
| VSS | met4 | spine at the left edge |

The block is 188.8 by 200.9 um. One run of `signoff run signoff/sulharmix_core.toml --only drc,lvs,pex` passed DRC in both decks and matched 80 devices and 33 ports. From `signoff extract` and `tclsh meas/netcap.tcl build/extracted/sulharmix_core.spice`, the phase nets carry 27.77 to 27.83 fF (spread 0.06 fF) and the gate nets 35.56 to 35.68 fF (spread 0.12 fF), against the 1 fF matching limit.

The resistor and capacitor guard rings reach VSS through the substrate only, and the metal ties to VSS are the switch dummies' rings and the left spine. The rows of resistors and coupling capacitors have no dummies at their ends, since the spreads above did not call for them.
