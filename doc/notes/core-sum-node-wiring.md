# Sum node wiring of the drawn core

The first drawing of ammvec_core that passed DRC and LVS carried 142 fF of wiring on
each sum node, where the schematic had estimated 15 fF. The I channel gain of the core
alone (core_gain, code 0) came out 2.4 dB below the schematic at tt: 1.18 dB against
3.56 dB.

Cause: the extraction showed where the capacitance sat. About 40 fF went to the
cascode source nodes beside the sum fingers, 26 fF to the supply bus that ran next to
each sum bus, 24 fF to the cascode gates, most of it where their straps crossed the sum
buses on their way to the middle of the channel, and 23 fF to the other sum net: where
the edge units of neighbouring columns faced each other with sum_p against sum_n, where
the columns to the far bus crossed the near one, and in the load.

Fix, in the order it was made:

| Change | Sum node wiring |
|---|---|
| first drawing | 142 fF |
| m1 on the cascode fingers cut to 0.8 um at the channel end of the sum columns and at the input end of the drain columns, odd columns mirrored so that neighbours face each other with the same sum net, 1 um gaps around the sum buses | 107 fF |
| sum and supply buses moved to m4, cascode gate and tail straps passed under them on m2 | 97 fF |
| gaps between the m4 buses 1.2 um, the two sum collectors of the load 2 um apart | 95 fF |

The drawn core now gives 2.09 dB at tt, 1.5 dB under the schematic without wiring.
The two sum nodes carry 94.9 and 94.4 fF, spread over the substrate (24 fF), the supply
(19 fF), the contact columns beside the cascode drains and gates (34 fF) and the other sum
net (11 fF).
